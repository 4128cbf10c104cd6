import dataclasses
import os
from pathlib import Path

from ..errors import GeometryError
from ..views import gds, spice

# Names written in this run, each with the parameters of the cell written under it
_WRITTEN = {}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    nf: int = 1


class Cell:
    """A drawn cell with its ports, devices and subcells; subclasses fill these in."""

    kind = "cell"

    @property
    def cell_name(self):
        return self.name or self.kind

    def ports(self):
        raise NotImplementedError

    def devices(self):
        raise NotImplementedError

    def drawing(self):
        raise NotImplementedError

    def subcells(self):
        return []

    def instances(self):
        """Subcell instances as (name, cell name, nets in port order)."""
        return []

    def foreign_cells(self):
        """GDS cells read from a file, placed as they are."""
        return []

    def foreign_spice(self):
        return []

    def write(self, folder="build/"):
        """Write NAME.spice and NAME.gds into folder and return their paths."""
        folder = Path(folder)
        views = {f"{self.cell_name}.spice": spice.text(self), f"{self.cell_name}.gds": gds.data(self)}
        cells = [self, *self.subcells()]
        for cell in cells:
            known = _WRITTEN.get(cell.cell_name)
            if known is not None and known != cell.fingerprint():
                raise GeometryError("name", cell.cell_name, "a different cell was already written under this name in this run")

        folder.mkdir(parents=True, exist_ok=True)
        for file_name, content in views.items():
            _replace(folder / file_name, content)
        for cell in cells:
            _WRITTEN[cell.cell_name] = cell.fingerprint()
        return [folder / file_name for file_name in views]

    def fingerprint(self):
        return repr(self)


def _replace(path, content):
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "wb") as file:
            file.write(content.encode() if isinstance(content, str) else content)
        os.replace(temporary, path)
    finally:
        if temporary.exists():
            temporary.unlink()
