from dataclasses import dataclass


@dataclass(frozen=True, order=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def contains(self, other):
        return (self.x0 <= other.x0 and other.x1 <= self.x1
                and self.y0 <= other.y0 and other.y1 <= self.y1)


class Region:
    """A set of integer rectangles, kept as a cover that can be merged on demand."""

    def __init__(self, rects=()):
        self.rects = list(rects)

    def add(self, rect):
        self.rects.append(rect)

    def __bool__(self):
        return bool(self.rects)

    def _cells(self):
        xs = sorted({v for r in self.rects for v in (r.x0, r.x1)})
        ys = sorted({v for r in self.rects for v in (r.y0, r.y1)})
        filled = set()
        for r in self.rects:
            i0, i1 = xs.index(r.x0), xs.index(r.x1)
            j0, j1 = ys.index(r.y0), ys.index(r.y1)
            for i in range(i0, i1):
                for j in range(j0, j1):
                    filled.add((i, j))
        return xs, ys, filled

    def merged(self):
        """Non-overlapping rectangles: maximal horizontal runs, then stacked where equal."""
        if not self.rects:
            return []
        xs, ys, filled = self._cells()
        runs = []
        for j in range(len(ys) - 1):
            i = 0
            while i < len(xs) - 1:
                if (i, j) in filled:
                    k = i
                    while (k, j) in filled:
                        k += 1
                    runs.append([xs[i], ys[j], xs[k], ys[j + 1]])
                    i = k
                else:
                    i += 1
        runs.sort(key=lambda r: (r[0], r[2], r[1]))
        out = []
        for r in runs:
            if out and out[-1][0] == r[0] and out[-1][2] == r[2] and out[-1][3] == r[1]:
                out[-1][3] = r[3]
            else:
                out.append(r)
        return sorted(Rect(*r) for r in out)

    def cover(self):
        """Rectangles whose union is the region, each grown as far as it goes, for written views."""
        if not self.rects:
            return []
        xs, ys, filled = self._cells()
        left = set(filled)
        out = []
        while left:
            i, j = min(left, key=lambda cell: (cell[1], cell[0]))
            best = None
            for first in ("right", "up"):
                i1, j1 = i + 1, j + 1
                for step in (first, "up" if first == "right" else "right"):
                    if step == "right":
                        while all((i1, k) in filled for k in range(j, j1)):
                            i1 += 1
                    else:
                        while all((k, j1) in filled for k in range(i, i1)):
                            j1 += 1
                area = (xs[i1] - xs[i]) * (ys[j1] - ys[j])
                if best is None or area > best[0]:
                    best = (area, i1, j1)
            _, i1, j1 = best
            out.append(Rect(xs[i], ys[j], xs[i1], ys[j1]))
            left -= {(a, b) for a in range(i, i1) for b in range(j, j1)}
        return sorted(out)

    def minus(self, other):
        if not self.rects:
            return Region()
        both = Region(self.rects + other.rects)
        xs, ys, _ = both._cells()
        mine = set()
        for r in self.rects:
            for i in range(xs.index(r.x0), xs.index(r.x1)):
                for j in range(ys.index(r.y0), ys.index(r.y1)):
                    mine.add((i, j))
        for r in other.rects:
            for i in range(xs.index(r.x0), xs.index(r.x1)):
                for j in range(ys.index(r.y0), ys.index(r.y1)):
                    mine.discard((i, j))
        return Region(Rect(xs[i], ys[j], xs[i + 1], ys[j + 1]) for i, j in mine).merge()

    def merge(self):
        return Region(self.merged())

    def closed(self, gap):
        """Fill every gap narrower than 2 * gap, as a designer merges close shapes of one layer."""
        if not self.rects:
            return Region()
        grown = Region(r.grown(gap) for r in self.rects).merge()
        box = self.bbox().grown(4 * gap)
        outside = Region([box]).minus(grown)
        outside = Region(r.grown(gap) for r in outside.rects)
        return Region([self.bbox().grown(gap)]).minus(outside).merge()

    def bbox(self):
        return Rect(min(r.x0 for r in self.rects), min(r.y0 for r in self.rects),
                    max(r.x1 for r in self.rects), max(r.y1 for r in self.rects))

    def components(self):
        """Groups of rectangles that touch, each as a Region."""
        groups = []
        for r in self.rects:
            hit = [g for g in groups if any(r.touches(s) for s in g)]
            joined = [r]
            for g in hit:
                joined.extend(g)
                groups.remove(g)
            groups.append(joined)
        return [Region(g) for g in groups]
