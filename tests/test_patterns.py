"""Unit pattern tests"""
import collections

import pytest

from rufmatch import patterns

ROWS = [
    {"MP0": 5, "MP1": 12, "MP2": 5, "MP3": 2},
    {"MP0": 5, "MP1": 24, "MP2": 5, "MP3": 2},
    {"MN0": 5, "MN1": 1, "MN2": 2},
    {"MN0": 5, "MN1": 6, "MN2": 2},
    {"A": 4, "B": 4},
    {"A": 1},
]


@pytest.mark.parametrize("counts", ROWS)
def test_row_keeps_counts(counts):
    order = patterns.common_centroid(counts)
    print(f"row {counts}: {order}")
    assert collections.Counter(order) == collections.Counter(counts)


@pytest.mark.parametrize("counts", ROWS)
def test_row_balances_centroids(counts):
    order = patterns.common_centroid(counts)

    # allow an odd unit half a slot per unit of shift
    for name, n in counts.items():
        limit = 0.0 if n % 2 == 0 and sum(counts.values()) % 2 == 0 else 0.5
        assert patterns.centroid_error(order, name) <= limit + 1e-9, (name, order)


def test_even_counts_mirror():
    order = patterns.common_centroid({"A": 2, "B": 4})
    assert order == order[::-1]


def test_interdigitated_alternates():
    assert patterns.interdigitated({"A": 3, "B": 3}) == ["A", "B"] * 3


def test_dummies_at_ends():
    assert patterns.with_dummies(["A", "B"]) == [None, "A", "B", None]
    assert patterns.with_dummies(["A"], ends=2, dummy="D") == ["D", "D", "A", "D", "D"]


@pytest.mark.parametrize("c1,c2", [(10, 40), (12, 48), (3, 5)])
def test_array_centroid(c1, c2):
    rows, columns = patterns.array_shape(c1 + c2, aspect=1.5)
    grid = patterns.common_centroid_2d({"C1": c1, "C2": c2}, rows, columns)
    print(f"array {c1}+{c2} in {rows} x {columns}")
    flat = collections.Counter(item for row in grid for item in row)
    assert flat["C1"] == c1 and flat["C2"] == c2
    assert rows * columns - c1 - c2 == flat[None]

    # hold even counts on the centre, odd ones within one unit
    for name, n in (("C1", c1), ("C2", c2)):
        limit = 0.0 if n % 2 == 0 and (rows * columns) % 2 == 0 else 1.0
        assert patterns.centroid_error_2d(grid, name) <= limit + 1e-9


@pytest.mark.parametrize("c1,c2,columns", [(10, 40, 5), (10, 40, 7), (12, 48, 6), (12, 48, 7), (3, 5, 3)])
def test_bands_keep_counts_and_centroids(c1, c2, columns):
    grid = patterns.banded({"C1": c1, "C2": c2}, columns)
    print(f"bands {c1}+{c2} in {len(grid)} x {columns}")
    flat = collections.Counter(item for row in grid for item in row)
    assert flat["C1"] == c1 and flat["C2"] == c2

    # hold point-symmetric bands on the centre, an odd spare within a unit
    for name in ("C1", "C2"):
        assert patterns.centroid_error_2d(grid, name) <= (0.0 if flat[None] % 2 == 0 else 1.0) + 1e-9


def test_bands_hold_one_name_per_row():
    grid = patterns.banded({"C1": 10, "C2": 40, "C3": 7}, 6)
    names = [{item for item in row if item is not None} for row in grid]
    assert all(len(row) == 1 for row in names)

    # expect the smallest count in the middle, the largest outermost
    order = [row.pop() for row in names]
    assert order[0] == order[-1] == "C2"
    assert "C3" in order[len(order) // 2 - 1:len(order) // 2 + 1]


def test_spares_sit_at_row_ends():
    grid = patterns.banded({"A": 8}, 5)
    assert grid == [[None, "A", "A", "A", "A"], ["A", "A", "A", "A", None]]


def test_array_shape_holds_all():
    for total in (1, 7, 50, 60):
        rows, columns = patterns.array_shape(total)
        assert rows * columns >= total


def centroid(grid, name):
    spots = [(r, c) for r, row in enumerate(grid) for c, item in enumerate(row) if item == name]
    return sum(r for r, _ in spots) / len(spots), sum(c for _, c in spots) / len(spots)


@pytest.mark.parametrize("c1,c2", [(10, 40), (12, 48), (8, 32)])
def test_ring_encloses_signal_units_and_keeps_centroids(c1, c2):
    tried = 0
    for columns in range(1, c2 + 1):
        grid = patterns.ringed(patterns.banded({"C1": c1, "C2": c2}, columns))
        if patterns.untied(grid):
            continue
        tried += 1
        rows, width = len(grid), len(grid[0])
        flat = collections.Counter(item for row in grid for item in row)
        assert flat["C1"] == c1 and flat["C2"] == c2

        # expect a unit on all four sides of every signal place
        for r, row in enumerate(grid):
            for c, name in enumerate(row):
                if name is patterns.DUMMY:
                    continue
                sides = [(r - 1, c), (r + 1, c), (r, c - 1), (r, c + 1)]
                assert all(0 <= i < rows and 0 <= j < width for i, j in sides), (columns, r, c, name)

        # hold both centroids on one point
        assert centroid(grid, "C1") == pytest.approx(centroid(grid, "C2"), abs=1e-9), columns
    print(f"ring {c1}+{c2}: {tried} column counts enclosed and centred")
    assert tried


def test_ring_surrounds_the_grid():
    grid = patterns.ringed([["A", None], ["A", "A"]])
    assert grid == [[None] * 4, [None, "A", None, None], [None, "A", "A", None], [None] * 4]


def test_lone_dummy_inside_is_untied():
    grid = patterns.ringed(patterns.banded({"A": 8}, 3))
    print(f"grid: {grid}")
    assert patterns.untied(grid) == [(2, 2)]
    assert patterns.untied(patterns.ringed(patterns.banded({"A": 7}, 3))) == []


MIRROR = {"MP0": 10, "MP1": 23, "MP2": 4, "MP3": 5}
EXACT = [
    (MIRROR, 5, 9),
    (MIRROR, 3, 15),
    (MIRROR, 7, 7),
    (MIRROR, 9, 5),
    (MIRROR, 1, 43),
    ({"MN0": 18, "MN1": 9}, 3, 9),
    ({"A": 8, "B": 16}, 4, 6),
    ({"A": 8, "B": 16}, 5, 5),
    ({"A": 6, "B": 12}, 3, 7),
    ({"A": 3, "B": 5, "C": 7}, 5, 5),
    ({"A": 7, "B": 7, "C": 7, "D": 7}, 5, 7),
    ({"A": 1, "B": 4}, 1, 5),
]


def sums(grid, name):
    """Row and column sums of a name's places in doubled offsets from the array centre."""
    rows, columns = len(grid), len(grid[0])
    spots = [(r, c) for r, row in enumerate(grid) for c, item in enumerate(row) if item == name]
    return sum(2 * r - (rows - 1) for r, _ in spots), sum(2 * c - (columns - 1) for _, c in spots)


@pytest.mark.parametrize("counts,rows,columns", EXACT)
def test_exact_centroid_keeps_counts_and_sums(counts, rows, columns):
    grid = patterns.exact_centroid_2d(counts, rows, columns)
    print(f"exact {counts} in {rows} x {columns}:")
    for row in grid:
        print("  " + " ".join(item or "--" for item in row))
    assert len(grid) == rows and all(len(row) == columns for row in grid)
    flat = collections.Counter(item for row in grid for item in row)
    assert {name: flat[name] for name in counts} == counts
    assert flat[None] == rows * columns - sum(counts.values())

    # hold every row and column sum on the centre, in integers
    for name in counts:
        assert sums(grid, name) == (0, 0), name


@pytest.mark.parametrize("counts,rows,columns", [case for case in EXACT if case[0] is MIRROR] + [
    ({"MN0": 18, "MN1": 9}, 3, 9), ({"A": 8, "B": 16}, 4, 6), ({"A": 7, "B": 7, "C": 7, "D": 7}, 5, 7)])
def test_exact_centroid_spreads_each_name(counts, rows, columns):
    grid = patterns.exact_centroid_2d(counts, rows, columns)
    used = [(r, c) for r, row in enumerate(grid) for c, item in enumerate(row) if item is not None]

    def rms(spots):
        return (sum((r - (rows - 1) / 2) ** 2 + (c - (columns - 1) / 2) ** 2 for r, c in spots) / len(spots)) ** 0.5

    # expect units of a name over most rows and columns, not in a clump at the centre
    for name, n in counts.items():
        spots = [(r, c) for r, c in used if grid[r][c] == name]
        touched = len({r for r, _ in spots}), len({c for _, c in spots})
        print(f"  {name}: {n} units over {touched[0]} rows, {touched[1]} columns, "
              f"rms {rms(spots) / rms(used):.2f} of the array's")
        if n < 4:
            continue
        assert touched[0] >= min(n, rows) // 2 + 1, name
        assert touched[1] >= min(n, columns) // 2 + 1, name
        assert rms(spots) >= 0.6 * rms(used), name


@pytest.mark.parametrize("counts,rows,columns", [
    (MIRROR, 6, 7),
    (MIRROR, 5, 8),
    (MIRROR, 4, 11),
    ({"A": 1, "B": 1, "C": 7}, 3, 3),
    ({"A": 3, "B": 1}, 1, 5),
    (MIRROR, 3, 13),
    ({"A": 1, "B": 2}, 2, 2),
])
def test_exact_centroid_fails_where_it_cannot_hold(counts, rows, columns):
    print(f"exact {counts} in {rows} x {columns} must fail")
    with pytest.raises(ValueError):
        patterns.exact_centroid_2d(counts, rows, columns)


def test_exact_centroid_refuses_the_dummy_as_a_name():
    with pytest.raises(ValueError):
        patterns.exact_centroid_2d({"A": 4, "D": 2}, 3, 3, dummy="D")


@pytest.mark.parametrize("rows,columns", [(1, 43), (3, 15), (5, 9), (7, 7), (9, 5)])
def test_exact_shape_finds_the_narrowest_array(rows, columns):
    found = patterns.exact_shape(MIRROR, rows)
    print(f"exact shape of {sum(MIRROR.values())} units in {rows} rows: {found} columns")
    assert found == columns


def test_exact_shape_fails_for_even_rows_and_odd_counts():
    with pytest.raises(ValueError):
        patterns.exact_shape(MIRROR, 6)
    assert patterns.exact_shape({"A": 8, "B": 16}, 6) == 4
