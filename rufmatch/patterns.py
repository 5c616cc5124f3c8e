"""Unit patterns for matched devices"""

DUMMY = None


def _spread(counts, length):
    """Deal names over length slots so that each name is spread evenly."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    order = []
    for slot in range(length):
        # pick the name furthest behind its even share
        target = {name: counts[name] * (slot + 1) / total for name in counts}
        name = max(counts, key=lambda n: (target[n] - placed[n], counts[n]) if placed[n] < counts[n] else (-1e9, 0))
        placed[name] += 1
        order.append(name)
    return order


def centroid_error(order, name):
    """Distance of a name's mean position from the row centre, in slots."""
    spots = [i for i, item in enumerate(order) if item == name]
    return abs(sum(spots) / len(spots) - (len(order) - 1) / 2)


def _cost(order, names):
    errors = [centroid_error(order, name) for name in names]
    return (round(max(errors), 9), round(sum(e * e for e in errors), 9))


def common_centroid(counts):
    """One row of unit names, mirror-symmetric where counts allow, each name's centroid near the centre."""
    counts = {name: int(n) for name, n in counts.items() if int(n) > 0}
    if not counts:
        return []

    # deal the pairs over one half and mirror it
    halves = {name: n // 2 for name, n in counts.items() if n // 2}
    half = _spread(halves, sum(halves.values())) if halves else []
    middle = [name for name, n in counts.items() if n % 2]
    order = half + middle + half[::-1]

    # swap units while the worst centroid error falls
    names = list(counts)
    best = _cost(order, names)
    improved = True
    while improved:
        improved = False
        for i in range(len(order)):
            for j in range(i + 1, len(order)):
                if order[i] == order[j]:
                    continue
                order[i], order[j] = order[j], order[i]
                cost = _cost(order, names)
                if cost < best:
                    best, improved = cost, True
                else:
                    order[i], order[j] = order[j], order[i]
    return order


def interdigitated(counts):
    """One row of unit names dealt in turn (ABAB), each spread evenly."""
    counts = {name: int(n) for name, n in counts.items() if int(n) > 0}
    return _spread(counts, sum(counts.values()))


def with_dummies(order, ends=1, dummy=DUMMY):
    """The row with dummies at both ends."""
    return [dummy] * ends + list(order) + [dummy] * ends


def array_shape(total, aspect=1.0):
    """(rows, columns) of the smallest grid that holds total units, close to columns/rows = aspect."""
    best = None
    for rows in range(1, total + 1):
        columns = -(-total // rows)
        waste = rows * columns - total
        skew = abs(columns / rows - aspect) / aspect
        key = (waste > 0 and waste >= min(rows, columns), waste + skew * 2, waste)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def centroid_error_2d(grid, name):
    """Distance of a name's mean position from the array centre, in units."""
    spots = [(r, c) for r, row in enumerate(grid) for c, item in enumerate(row) if item == name]
    rows, columns = len(grid), len(grid[0])
    dr = sum(r for r, _ in spots) / len(spots) - (rows - 1) / 2
    dc = sum(c for _, c in spots) / len(spots) - (columns - 1) / 2
    return (dr * dr + dc * dc) ** 0.5


def common_centroid_2d(counts, rows, columns, dummy=DUMMY):
    """A rows x columns array of names, point-symmetric where counts allow; spare places are dummies."""
    counts = {name: int(n) for name, n in counts.items() if int(n) > 0}
    places = rows * columns
    if sum(counts.values()) > places:
        raise ValueError(f"{sum(counts.values())} units do not fit in {rows} x {columns}")
    grid = [[dummy] * columns for _ in range(rows)]

    # scatter one half's places
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    half = [cell for cell in cells if cell < (rows - 1 - cell[0], columns - 1 - cell[1])]
    centre = [cell for cell in cells if cell == (rows - 1 - cell[0], columns - 1 - cell[1])]
    half.sort(key=lambda cell: ((cell[0] + 2 * cell[1]) % 3, (cell[0] * 3 + cell[1]) % 2, cell))

    # deal pairs, then odd units and spare places
    pairs = {name: n // 2 for name, n in counts.items()}
    spare = places - sum(counts.values())
    if spare // 2:
        pairs[dummy] = spare // 2
    order = _spread({k: v for k, v in pairs.items() if v}, len(half)) if len(half) else []
    leftovers = [name for name, n in counts.items() if n % 2] + [dummy] * (spare % 2)
    free = []
    for (r, c), name in zip(half, order + [None] * len(half)):
        if len(order) and name is not None and pairs.get(name, 0) > 0:
            pairs[name] -= 1
            grid[r][c] = grid[rows - 1 - r][columns - 1 - c] = name
        else:
            free += [(r, c), (rows - 1 - r, columns - 1 - c)]
    free = centre + free
    for (r, c), name in zip(free, leftovers):
        grid[r][c] = name

    # swap places while the worst centroid error falls
    names = list(counts)

    def cost():
        errors = [centroid_error_2d(grid, name) for name in names]
        return (round(max(errors), 9), round(sum(e * e for e in errors), 9))

    best = cost()
    improved = True
    while improved:
        improved = False
        for a in range(places):
            for b in range(a + 1, places):
                (ra, ca), (rb, cb) = divmod(a, columns), divmod(b, columns)
                if grid[ra][ca] == grid[rb][cb]:
                    continue
                grid[ra][ca], grid[rb][cb] = grid[rb][cb], grid[ra][ca]
                value = cost()
                if value < best:
                    best, improved = value, True
                else:
                    grid[ra][ca], grid[rb][cb] = grid[rb][cb], grid[ra][ca]
    return grid


def band_order(counts):
    """Names from the middle band outwards: smallest count first."""
    return sorted((name for name, n in counts.items() if int(n) > 0), key=lambda name: (int(counts[name]), name))


def _band(name, count, columns, empty):
    """Rows that hold count units of one name, spare places at the row ends in point-symmetric pairs."""
    if not count:
        return []
    rows = -(-count // columns)
    band = [[name] * columns for _ in range(rows)]
    spare = rows * columns - count

    # take a lone spare from the centre when there is one
    if spare % 2 and rows % 2 and columns % 2:
        band[rows // 2][columns // 2] = empty
        spare -= 1

    # empty the row ends, each place with its mirror
    cells = []
    for c in range(columns):
        for r in range(rows):
            for cell in ((r, c), (rows - 1 - r, columns - 1 - c)):
                if cell not in cells:
                    cells.append(cell)
    for r, c in cells[:spare]:
        band[r][c] = empty
    return band


def banded(counts, columns, empty=DUMMY):
    """Rows of names top to bottom, one name per row: the smallest count in a middle band, each larger one
    split into a band above and a band below it. Spare places at the row ends are empty."""
    counts = {name: int(n) for name, n in counts.items() if int(n) > 0}
    names = band_order(counts)
    if not names:
        return []
    grid = _band(names[0], counts[names[0]], columns, empty)
    for name in names[1:]:
        n = counts[name]
        grid = _band(name, n - n // 2, columns, empty) + grid + _band(name, n // 2, columns, empty)
    return grid


def ringed(grid, dummy=DUMMY):
    """The grid inside a ring of dummy places, its empty places dummies too."""
    if not grid:
        return []
    inner = [[dummy if item is None else item for item in row] for row in grid]
    edge = [dummy] * (len(grid[0]) + 2)
    return [list(edge)] + [[dummy] + row + [dummy] for row in inner] + [list(edge)]


def untied(grid, dummy=DUMMY):
    """Dummy places that no chain of neighbouring dummy places joins to the grid's edge."""
    rows, columns = len(grid), len(grid[0]) if grid else 0
    places = {(r, c) for r in range(rows) for c in range(columns) if grid[r][c] == dummy}

    # spread from the dummies on the edge
    reached = [(r, c) for r, c in places if r in (0, rows - 1) or c in (0, columns - 1)]
    seen = set(reached)
    while reached:
        r, c = reached.pop()
        for cell in ((r - 1, c), (r + 1, c), (r, c - 1), (r, c + 1)):
            if cell in places and cell not in seen:
                seen.add(cell)
                reached.append(cell)
    return sorted(places - seen)

