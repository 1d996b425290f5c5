# Geometry on the 5 nm grid

from dataclasses import dataclass

from .technology import GRID_NM


class GridError(ValueError):
    pass


def to_nm(micrometres, what="value"):
    nanometres = round(micrometres * 1000)
    if abs(nanometres - micrometres * 1000) > 1e-6 or nanometres % GRID_NM:
        raise GridError(f"{what} of {micrometres} um is off the {GRID_NM} nm grid")
    return nanometres


def to_um(nanometres):
    return nanometres / 1000


def snap_up(nanometres):
    return -(-nanometres // GRID_NM) * GRID_NM


@dataclass(frozen=True)
class Rect:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        for value in (self.left, self.bottom, self.right, self.top):
            if not isinstance(value, int) or value % GRID_NM:
                raise GridError(f"coordinate {value} nm is off the {GRID_NM} nm grid")
        if self.right <= self.left or self.top <= self.bottom:
            raise GridError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def moved(self, dx, dy):
        return Rect(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def grown(self, amount):
        return Rect(self.left - amount, self.bottom - amount, self.right + amount, self.top + amount)

    def union(self, other):
        return Rect(min(self.left, other.left), min(self.bottom, other.bottom),
                    max(self.right, other.right), max(self.top, other.top))

    def overlaps(self, other):
        return (self.left < other.right and other.left < self.right
                and self.bottom < other.top and other.bottom < self.top)
