"""Rectangles in integer nanometres, and the rules in the same unit."""

from dataclasses import dataclass


def nm(um):
    return int(round(um * 1000))


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @staticmethod
    def centred(x, y, width, height):
        return Rect(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def area(self):
        return self.width * self.height

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def overlaps(self, other):
        """Shares area (touching edges do not count)."""
        return self.x1 < other.x2 and other.x1 < self.x2 and self.y1 < other.y2 and other.y1 < self.y2

    def touches(self, other):
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2

    def contains(self, other):
        return self.x1 <= other.x1 and self.y1 <= other.y1 and other.x2 <= self.x2 and other.y2 <= self.y2

    def gap(self, other):
        """Gaps along x and y (zero where the projections overlap)."""
        dx = max(0, max(self.x1, other.x1) - min(self.x2, other.x2))
        dy = max(0, max(self.y1, other.y1) - min(self.y2, other.y2))
        return dx, dy

    def closer_than(self, other, space):
        """True when the two are nearer than space in the Euclidean sense (and do not overlap)."""
        dx, dy = self.gap(other)
        return dx * dx + dy * dy < space * space

    def intersection(self, other):
        x1, y1 = max(self.x1, other.x1), max(self.y1, other.y1)
        x2, y2 = min(self.x2, other.x2), min(self.y2, other.y2)
        if x2 < x1 or y2 < y1:
            return None
        return Rect(x1, y1, x2, y2)

    def um(self):
        return tuple(value / 1000 for value in (self.x1, self.y1, self.x2, self.y2))


class RulesNm:
    """Rule values in integer nanometres, looked up by manual name."""

    def __init__(self, rules):
        self.rules = rules
        self.cache = {}
        self.grid = nm(rules.grid)

    def __getitem__(self, name):
        if name not in self.cache:
            self.cache[name] = nm(self.rules.value(name))
        return self.cache[name]

    def area(self, name):
        """An area rule in nm2."""
        return int(round(self.rules.value(name) * 1e6))
