import dataclasses
import os
from pathlib import Path

from ..errors import GeometryError
from ..views import gds, lef, spice

# Names written in this run, each with a digest of the GDS cell written under it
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

    def draw(self):
        raise NotImplementedError

    def drawing(self):
        """The cell's shapes with the lower-left corner of their extent on the origin."""
        d = self.draw()
        x0, y0, _, _ = d.bbox()
        return d.moved(-x0, -y0)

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
        """Write NAME.spice, NAME.gds and NAME.lef into folder and return their paths."""
        folder = Path(folder)
        made = gds.cells(self)
        held = {name: gds.digest(cell) for name, cell in made.items()}
        for name, fingerprint in held.items():
            if _WRITTEN.get(name, fingerprint) != fingerprint:
                raise GeometryError("name", name, "a different cell was already written under this name in this run")

        views = {f"{self.cell_name}.spice": spice.text(self), f"{self.cell_name}.gds": gds.data(made),
                 f"{self.cell_name}.lef": lef.text(made, self.cell_name)}
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, content in views.items():
            _replace(folder / file_name, content)
        _WRITTEN.update(held)
        return [folder / file_name for file_name in views]


def check_name(name):
    if name is not None and not (isinstance(name, str) and name.isascii() and name.isidentifier()):
        raise GeometryError("name", name, "letters, digits and underscores, not starting with a digit")


def _replace(path, content):
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "wb") as file:
            file.write(content.encode() if isinstance(content, str) else content)
        os.replace(temporary, path)
    finally:
        if temporary.exists():
            temporary.unlink()
