import math

# KIT VALUES
# Sheet resistance in Ohm per square and resistance per cut, from the extract section of the kit's Magic
# technology file. Cut size, spacing and border in um, from its GDS output section.
SHEET = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047, "metal5": 0.029}
CUT_OHM = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
CUT_GRID = {"mcon": (0.17, 0.19, 0.0), "via1": (0.15, 0.17, 0.055), "via2": (0.2, 0.2, 0.04),
            "via3": (0.2, 0.2, 0.06), "via4": (0.8, 0.8, 0.19)}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
        "via4": ("metal4", "metal5")}


def cuts(layer, width, height):
    """Number of cuts that the grid of layer places in a contact area of width x height um."""
    size, space, border = CUT_GRID[layer]
    per_axis = []
    for length in (width, height):
        count = math.floor((length - 2 * border + space) / (size + space) + 1e-9)
        per_axis.append(max(count, 0))
    total = per_axis[0] * per_axis[1]
    if total == 0:
        raise ValueError(f"a {width} x {height} um {layer} area holds no cut")
    return total


def contact(layer, width, height):
    return CUT_OHM[layer] / cuts(layer, width, height)


def wire(layer, length, width):
    return SHEET[layer] * abs(length) / width


def reached(resistors, start):
    """The nodes joined to start through the network."""
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    seen, todo = {start}, [start]
    while todo:
        for other in neighbours.get(todo.pop(), ()):
            if other not in seen:
                seen.add(other)
                todo.append(other)
    return seen


def solve(resistors, start, stop):
    """Resistance between two nodes of a network of (node, node, Ohm), by nodal analysis."""
    joined = reached(resistors, start)
    if stop == start or stop not in joined:
        raise ValueError(f"no metal path from {start} to {stop}")
    resistors = [(a, b, ohm) for a, b, ohm in resistors if a in joined]
    nodes = sorted(joined - {stop}, key=str)
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for a, b, ohm in resistors:
        for near, far in ((a, b), (b, a)):
            if near in index:
                matrix[index[near]][index[near]] += 1.0 / ohm
                if far in index:
                    matrix[index[near]][index[far]] -= 1.0 / ohm
    matrix[index[start]][size] = 1.0

    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-12:
            raise ValueError(f"no metal path from {start} to {stop}")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column]:
                factor = matrix[row][column] / matrix[column][column]
                for k in range(column, size + 1):
                    matrix[row][k] -= factor * matrix[column][k]
    return matrix[index[start]][size] / matrix[index[start]][index[start]]
