import dataclasses

from ..errors import GeometryError
from ..tech.legal import on_grid


@dataclasses.dataclass(frozen=True)
class Unit:
    w: float
    l: float
    nf: int = 1

    def __post_init__(self):
        on_grid("w", self.w)
        on_grid("l", self.l)
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise GeometryError("nf", self.nf, "a whole number of fingers, at least 1")
        on_grid("w / nf", self.w / self.nf)

    @property
    def area_um2(self):
        return self.w * self.l
