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


def _offsets(rows, columns):
    """Places as doubled offsets from the array centre, so that every centroid sum is an integer."""
    return [(2 * r - (rows - 1), 2 * c - (columns - 1)) for r in range(rows) for c in range(columns)]


def _negated(cell):
    return (-cell[0], -cell[1])


def _triple(free, taken):
    """Three free places off the centre whose offsets add up to zero, their mirror places free too, chosen to lie
    far from each other and from the taken places; None when there is none."""
    pool = sorted(free)
    best = None
    for i, p in enumerate(pool):
        for q in pool[i + 1:]:
            s = (-p[0] - q[0], -p[1] - q[1])
            if s not in free or s in (p, q) or (0, 0) in (p, q, s):
                continue
            points = [p, q, s, _negated(p), _negated(q), _negated(s)]
            if len(set(points)) < 6 or any(point not in free for point in points):
                continue

            # score by the closest two of the new and the taken places
            others = points + list(taken)
            gap = min((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2
                      for k, a in enumerate(points) for b in others[k + 1:])
            if best is None or gap > best[0]:
                best = (gap, [p, q, s])
    return None if best is None else best[1]


def _swap(grid, a, b):
    """Swap the names of two point-symmetric pairs of places."""
    grid[a], grid[b] = grid[b], grid[a]
    grid[_negated(a)], grid[_negated(b)] = grid[a], grid[b]


def _clumping(grid, names, rows, columns):
    """Squared departure of each name's units per row and per column from an even share, plus the number of
    side-by-side neighbours of one name, in units."""
    cost = 0.0
    for name in names:
        spots = [cell for cell, item in grid.items() if item == name]
        share_row, share_column = len(spots) / rows, len(spots) / columns
        per_row, per_column = {}, {}
        for r, c in spots:
            per_row[r] = per_row.get(r, 0) + 1
            per_column[c] = per_column.get(c, 0) + 1
        cost += sum((per_row.get(2 * r - (rows - 1), 0) - share_row) ** 2 for r in range(rows))
        cost += sum((per_column.get(2 * c - (columns - 1), 0) - share_column) ** 2 for c in range(columns))
        spotted = set(spots)
        cost += sum((r + 2, c) in spotted for r, c in spots) + sum((r, c + 2) in spotted for r, c in spots)
    return round(cost, 9)


def exact_centroid_2d(counts, rows, columns, dummy=DUMMY):
    """A rows x columns array of names in which every name's row sum and column sum lie exactly on the array
    centre; spare places are dummies. Pairs of units sit point-symmetric about the centre, one odd name takes
    the centre place and each further two odd names take a triple of places and its mirror image."""
    counts = {name: int(n) for name, n in counts.items() if int(n) > 0}
    if rows < 1 or columns < 1:
        raise ValueError(f"no array of {rows} x {columns}")
    if dummy in counts:
        raise ValueError(f"name {dummy!r} is the dummy")
    places = rows * columns
    if sum(counts.values()) > places:
        raise ValueError(f"{sum(counts.values())} units do not fit in {rows} x {columns}")
    odd = sorted((name for name, n in counts.items() if n % 2), key=lambda name: (-counts[name], name))
    if odd and (rows % 2 == 0 or columns % 2 == 0):
        raise ValueError(f"odd counts of {odd} need an odd number of rows and of columns, not {rows} x {columns}")

    # count the spare places as one more name that needs no balance
    left = dict(counts)
    spare = places - sum(counts.values())
    if spare:
        left[dummy] = spare
        if spare % 2:
            odd.append(dummy)
    free = set(_offsets(rows, columns))
    grid = {}

    # give the centre to a lone unit, else to the largest odd name
    if places % 2:
        lone = [name for name in odd if left[name] == 1]
        if len(lone) > 1:
            raise ValueError(f"single units of {lone} cannot all sit on the centre")
        centre = lone[0] if lone else odd[0]
        odd.remove(centre)
        grid[(0, 0)] = centre
        free.discard((0, 0))
        left[centre] -= 1

    # give each two further odd names a triple and its mirror
    for first, second in zip(odd[::2], odd[1::2]):
        if min(left[first], left[second]) < 3:
            raise ValueError(f"{first} and {second} need three units each for a balanced triple")
        triple = _triple(free, grid)
        if triple is None:
            raise ValueError(f"no balanced triple is free for {first} and {second} in {rows} x {columns}")
        for point in triple:
            grid[point], grid[_negated(point)] = first, second
            free -= {point, _negated(point)}
        left[first] -= 3
        left[second] -= 3

    # deal the dummy pairs to the row ends, then the other pairs in raster order over one half
    half = sorted(cell for cell in free if cell > _negated(cell))
    pairs = {name: n // 2 for name, n in left.items() if n // 2}
    ends = sorted(half, key=lambda cell: (-abs(cell[1]), -abs(cell[0]), cell))[:pairs.pop(dummy, 0)]
    rest = [cell for cell in half if cell not in ends]
    order = [dummy] * len(ends) + (_spread(pairs, len(rest)) if pairs else [])
    for cell, name in zip(ends + rest, order):
        grid[cell] = grid[_negated(cell)] = name

    # swap pairs while the names spread more evenly over rows and columns
    names = [name for name in counts]
    best = _clumping(grid, names, rows, columns)
    improved = True
    while improved:
        improved = False
        for i, a in enumerate(rest):
            for b in rest[i + 1:]:
                if grid[a] == grid[b]:
                    continue
                _swap(grid, a, b)
                cost = _clumping(grid, names, rows, columns)
                if cost < best:
                    best, improved = cost, True
                else:
                    _swap(grid, a, b)

    # check every sum in integers
    array = [[grid[(2 * r - (rows - 1), 2 * c - (columns - 1))] for c in range(columns)] for r in range(rows)]
    for name, n in counts.items():
        spots = [cell for cell, item in grid.items() if item == name]
        if len(spots) != n or sum(r for r, _ in spots) or sum(c for _, c in spots):
            raise ValueError(f"{name}: centroid off the centre of {rows} x {columns}")
    return array


def exact_shape(counts, rows, spare=None):
    """Columns of the narrowest array of rows that exact_centroid_2d can fill with counts, at most spare places
    beyond the units (rows + 1 unless given); raises ValueError where none is found."""
    total = sum(int(n) for n in counts.values())
    spare = rows + 1 if spare is None else spare
    first = max(1, -(-total // rows))
    for columns in range(first, (total + spare) // rows + 1):
        try:
            exact_centroid_2d(counts, rows, columns)
        except ValueError:
            continue
        return columns
    raise ValueError(f"no exact array of {rows} rows holds {dict(counts)} with at most {spare} spare places")
