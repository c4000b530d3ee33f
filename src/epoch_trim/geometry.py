import math
from dataclasses import dataclass

NM = 1000


def nm(um):
    return int(round(um * NM))


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    @staticmethod
    def around(x, y, hx, hy):
        return Box(x - hx, y - hy, x + hx, y + hy)

    def overlaps(self, other):
        return (self.x1 < other.x2 and other.x1 < self.x2 and
                self.y1 < other.y2 and other.y1 < self.y2)

    def distance(self, other):
        """Euclidean gap between two boxes; 0 when they touch or overlap."""
        dx = max(other.x1 - self.x2, self.x1 - other.x2, 0)
        dy = max(other.y1 - self.y2, self.y1 - other.y2, 0)
        if dx and dy:
            return math.hypot(dx, dy)
        return dx or dy

    def contains(self, other):
        return (self.x1 <= other.x1 and self.y1 <= other.y1 and
                other.x2 <= self.x2 and other.y2 <= self.y2)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    @property
    def area(self):
        return (self.x2 - self.x1) * (self.y2 - self.y1)
