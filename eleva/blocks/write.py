from pathlib import Path

from ..cells import cell
from ..errors import GeometryError


def write(block, folder):
    """Write a block's SPICE view and its bench parameters, both or neither."""
    folder = Path(folder)
    views = {f"{block.cell_name}.spice": block.spice_text(), f"{block.cell_name}_bench.spice": block.bench_text()}
    if folder.exists() and not folder.is_dir():
        raise GeometryError("out", str(folder), "a folder")
    written = []
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in views.items():
            cell._replace(folder / name, text)
            written.append(folder / name)
    except OSError as error:
        for path in written:
            path.unlink(missing_ok=True)
        raise GeometryError("out", str(folder), f"a folder that can be written ({error.strerror})")
    return written
