import os
from pathlib import Path


def shown(path):
    """A kit file's path as $PDK_ROOT/..., so generated files name no path of this machine."""
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + path.resolve().relative_to(Path(root).resolve()).as_posix()
        except ValueError:
            pass
    return path.name if path.is_absolute() else path.as_posix()
