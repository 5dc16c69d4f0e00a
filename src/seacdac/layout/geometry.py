"""Rectangles in integer nanometres on Magic's 5 nm internal grid."""

from dataclasses import dataclass

GRID = 5  # nm, one internal unit of the sky130A technology at magscale 1 2


def snap(value):
    """Nearest multiple of the grid, halves away from zero, as Magic rounds a box move."""
    sign = -1 if value < 0 else 1
    return sign * int(abs(value) / GRID + 0.5) * GRID


def nm(microns):
    return snap(round(microns * 1000, 6))


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @classmethod
    def centred(cls, x, y, width, height=None):
        height = width if height is None else height
        x0, y0 = snap(x - width / 2), snap(y - height / 2)
        return cls(x0, y0, x0 + width, y0 + height)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def cy(self):
        return snap((self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, left, bottom=None, right=None, top=None):
        bottom = left if bottom is None else bottom
        right = left if right is None else right
        top = bottom if top is None else top
        return Rect(self.x0 - left, self.y0 - bottom, self.x1 + right, self.y1 + top)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other, margin=0):
        return (self.x0 < other.x1 + margin and other.x0 < self.x1 + margin
                and self.y0 < other.y1 + margin and other.y0 < self.y1 + margin)


def bounding(rects):
    rects = list(rects)
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box
