"""The current array's sites and its switching order: the one table that the drawing, the
schematic's test and the model read.

The drawn array is 18 by 18 unit sites: a 16 by 16 grid inside a ring of dummy units. A site
is named by its drawn row and column, R00C00 at the bottom left to R17C17 at the top right;
the ring is row 0, row 17, column 0 and column 17, and the grid runs from R01C01 to R16C16.
Rows count upwards (y), columns to the right (x). The gate lines leave the array at its left
edge, column 0's side, towards the driver row; OUTP and OUTN leave at the bottom.

The grid is 16 blocks of 4 by 4 sites. A block's index is 4 * (block row) + (block column),
and a site's place inside its block is 4 * (row in block) + (column in block), both counted
from the bottom left. MSB cell k takes place MSB_PLACES[k] in all 16 blocks, so its centroid
is the array's centre plus that place's offset from its block's centre, and a linear gradient
moves it by the offset alone. The sixteenth place, LSB_PLACE, holds the 15 LSB units, LSB unit
l in block LSB_BLOCKS[l], and one dummy in block DUMMY_BLOCK.

Why these. The place offsets are (+-0.5 or +-1.5, +-0.5 or +-1.5) site pitches. LSB_PLACE is
one of the four inner places, so the 15 MSB places sum to the small offset (-0.5, +0.5) and
the MSB running sum ends near the centre. MSB_PLACES orders the other 15 places so that the
running sum of their offsets stays close to the straight line from zero to that end, along
every direction at once, and so that the outer and inner places alternate for the bowl: the
symmetric switching of the MSB matrix in the reference paper's Section II.3, carried to an
order of places. LSB_BLOCKS takes the blocks in pairs about the centre, so the LSB units'
centroid swings about the centre from one unit to the next. The orders were picked by
exchanging pairs until the worst INL of a 1% linear gradient (twelve directions) and a 1%
bowl stopped falling; benches/gradient.py measures them, against a row-by-row and a raster
order.
"""

GRID = 16            # active sites a side
RING = 1             # dummy sites around the grid, each side
SITES = GRID + 2 * RING
BLOCK = 4            # sites a side of a block
MSB_CELLS = 15
LSB_UNITS = 15

# place of MSB cell k (thermometer line k, the k-th to switch on) in every block
MSB_PLACES = (5, 15, 4, 10, 2, 8, 7, 12, 3, 13, 0, 11, 14, 1, 9)
# the place that holds the LSB units and the grid's one dummy
LSB_PLACE = 6
# block of LSB unit l (thermometer line l of the LSB decoder)
LSB_BLOCKS = (1, 15, 0, 10, 2, 14, 4, 9, 6, 12, 13, 3, 5, 11, 8)
DUMMY_BLOCK = 7


def site_name(row, col):
    """A site's name from its drawn row and column, R05C12."""
    return f"R{row:02d}C{col:02d}"


def block_and_place(row, col):
    """Block and place of a grid site, from its drawn row and column."""
    grid_row, grid_col = row - RING, col - RING
    if not (0 <= grid_row < GRID and 0 <= grid_col < GRID):
        raise ValueError(f"{site_name(row, col)} is in the dummy ring, not the grid")
    block = BLOCK * (grid_row // BLOCK) + grid_col // BLOCK
    place = BLOCK * (grid_row % BLOCK) + grid_col % BLOCK
    return block, place


def role(row, col):
    """What a drawn site holds: ("msb", k), ("lsb", l), ("dummy", None) or ("ring", None)."""
    if not (0 <= row < SITES and 0 <= col < SITES):
        raise ValueError(f"row {row}, column {col} is outside the drawn {SITES} by {SITES} sites")
    if row in (0, SITES - 1) or col in (0, SITES - 1):
        return "ring", None
    block, place = block_and_place(row, col)
    if place == LSB_PLACE:
        if block == DUMMY_BLOCK:
            return "dummy", None
        return "lsb", LSB_BLOCKS.index(block)
    return "msb", MSB_PLACES.index(place)


def sites():
    """Every drawn site as (row, col, kind, index), row by row from the bottom."""
    return [(row, col, *role(row, col)) for row in range(SITES) for col in range(SITES)]


def first_site(kind, index):
    """Name of the first site, row by row from the bottom, that holds MSB cell or LSB unit index."""
    for row, col, found, number in sites():
        if (found, number) == (kind, index):
            return site_name(row, col)
    raise ValueError(f"no site holds {kind} {index}")


def node_name(site, node):
    """An inner node of the unit at a site, as the array's extraction names it (xur02c02_com)."""
    return f"xu{site.lower()}_{node}"


def unit_node(kind, index, node):
    """An inner node of the first unit of a segment."""
    return node_name(first_site(kind, index), node)


def position(row, col):
    """A site's centre in site pitches from the grid's centre, (x, y)."""
    centre = RING + GRID / 2
    return col + 0.5 - centre, row + 0.5 - centre


def _check():
    if sorted(MSB_PLACES + (LSB_PLACE,)) != list(range(BLOCK * BLOCK)):
        raise ValueError("MSB_PLACES and LSB_PLACE must hold each place of a block once")
    if sorted(LSB_BLOCKS + (DUMMY_BLOCK,)) != list(range(BLOCK * BLOCK)):
        raise ValueError("LSB_BLOCKS and DUMMY_BLOCK must hold each block once")


_check()
