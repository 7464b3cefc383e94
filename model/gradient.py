"""Systematic errors of the current array: how an order of its units answers three of them.

An order places every unit of the 15 MSB cells and every LSB unit on a site of the 16 by 16
grid (model/array_order.py names the sites). A term gives each site a relative current error
e(x, y), with x and y in site pitches from the grid's centre, and a unit there carries
I (1 + e). MSB cell k carries the sum over its 16 units, and model/dies.py turns the cells and
units into INL against the end-point line. The three terms are

    linear    e = G (x cos a + y sin a) / C            a = 0, 15, ... 165 degrees
    bowl      e = G (x^2 + y^2) / C^2
    VDDA      e = S (V(x, y) - V(centre))

with G = 1% and C = 8 sqrt(2) site pitches, the distance from the grid's centre to its
corner. A direction and its opposite give the same |INL| to first order, so twelve directions
cover all. S is the unit's current sensitivity to its own VDDA, dI/I per volt, and V is VDDA
at the unit's tap on the drawn strap mesh, with every unit drawing its current there.

The master's source ties to VDDA at the grid's centre, so VBP follows the centre's VDDA and
a unit sees only its own VDDA less the centre's.
"""
import importlib
import importlib.util
import math
from dataclasses import dataclass

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from model import array_order
from model import dies
from model.array_order import BLOCK, GRID, LSB_UNITS, MSB_CELLS, RING, SITES

GRADIENT = 0.01
CORNER = math.sqrt(2) * GRID / 2
ANGLES = tuple(range(0, 180, 15))
ARRAY_CURRENT = 4.0e-3
UNIT_CURRENT = ARRAY_CURRENT / 255

# Sheet resistance of the kit's metals in mOhm per square, at the typical, high (res wcs) and
# low (res bcs) corners: the resist lines of the kit's Magic extraction rules, whose metal6 and
# metal7 are TopMetal1 and TopMetal2. For TopMetal2 the rules round 14.5 and 7.5 to integers,
# and we keep the values their comments give.
SHEET_MOHM = {
    "Metal1": {"typ": 110, "wcs": 135, "bcs": 85},
    "Metal2": {"typ": 88, "wcs": 103, "bcs": 73},
    "Metal3": {"typ": 88, "wcs": 103, "bcs": 73},
    "Metal4": {"typ": 88, "wcs": 103, "bcs": 73},
    "Metal5": {"typ": 88, "wcs": 103, "bcs": 73},
    "TopMetal1": {"typ": 18, "wcs": 21, "bcs": 15},
    "TopMetal2": {"typ": 11, "wcs": 14.5, "bcs": 7.5},
}

GEOMETRY_MODULE = "layout.current_array"
GEOMETRY_KEYS = {"site_um", "sites", "straps", "feeds", "tap"}
STRAP_KEYS = {"layer", "direction", "width_um", "every_sites"}
EDGES = ("left", "right", "bottom", "top")


# orders

@dataclass(frozen=True)
class Order:
    """Drawn (row, col) of every unit: msb[k] holds MSB cell k's 16 units, lsb[l] LSB unit l."""
    name: str
    msb: tuple
    lsb: tuple
    dummy: tuple

    def __post_init__(self):
        check_order(self)


def check_order(order):
    """Every grid site holds exactly one MSB unit, LSB unit or the dummy; anything else fails."""
    wanted = {"msb": (MSB_CELLS, dies.UNITS_PER_MSB, 2), "lsb": (LSB_UNITS, 2), "dummy": (2,)}
    parts = {}
    for part, shape in wanted.items():
        try:
            parts[part] = np.array(getattr(order, part))
        except ValueError:
            raise ValueError(f"order {order.name!r}: {part} is not a table of sites") from None
        if parts[part].shape != shape or parts[part].dtype.kind not in "iu":
            raise ValueError(f"order {order.name!r}: {part} must be {shape} whole rows and columns")
    every = np.concatenate([parts["msb"].reshape(-1, 2), parts["lsb"], parts["dummy"][None]])
    if np.any(every < RING) or np.any(every >= RING + GRID):
        raise ValueError(f"order {order.name!r} puts a unit in the dummy ring or off the array")
    if len({tuple(site) for site in every}) != GRID * GRID:
        raise ValueError(f"order {order.name!r} puts two units on one site")


def drawn_order():
    """The order of the drawn array, from model/array_order.py."""
    msb = [[] for _ in range(MSB_CELLS)]
    lsb = [None] * LSB_UNITS
    dummy = None
    for row, col, kind, index in array_order.sites():
        if kind == "msb":
            msb[index].append((row, col))
        elif kind == "lsb":
            lsb[index] = (row, col)
        elif kind == "dummy":
            dummy = (row, col)
    return Order("drawn", tuple(map(tuple, msb)), tuple(lsb), dummy)


def row_order():
    """MSB cell k fills grid row k, the LSB units run along the sixteenth row, the dummy at its end."""
    msb = tuple(tuple((RING + k, RING + col) for col in range(GRID)) for k in range(MSB_CELLS))
    lsb = tuple((RING + GRID - 1, RING + unit) for unit in range(LSB_UNITS))
    return Order("rows", msb, lsb, (RING + GRID - 1, RING + GRID - 1))


def raster_order():
    """The drawn blocks, with MSB cell k at place k, the LSB units and dummy at place 15, blocks in raster order."""
    def site(block, place):
        row = BLOCK * (block // BLOCK) + place // BLOCK
        col = BLOCK * (block % BLOCK) + place % BLOCK
        return RING + row, RING + col

    blocks = range(BLOCK * BLOCK)
    last = BLOCK * BLOCK - 1
    msb = tuple(tuple(site(block, k) for block in blocks) for k in range(MSB_CELLS))
    lsb = tuple(site(unit, last) for unit in range(LSB_UNITS))
    return Order("raster", msb, lsb, site(last, last))


def orders():
    return {order.name: order for order in (drawn_order(), row_order(), raster_order())}


# terms as site maps

def site_positions():
    """x and y of every drawn site in site pitches from the grid's centre, each SITES by SITES."""
    rows, cols = np.indices((SITES, SITES))
    return array_order.position(rows, cols)


def linear_gradient(angle_deg, size=GRADIENT):
    """e at every site for a linear gradient of `size` at the corner along angle_deg."""
    x, y = site_positions()
    angle = math.radians(angle_deg)
    return size * (x * math.cos(angle) + y * math.sin(angle)) / CORNER


def bowl(size=GRADIENT):
    """e at every site for a quadratic bowl, 0 at the centre and `size` at the corner."""
    x, y = site_positions()
    return size * (x ** 2 + y ** 2) / CORNER ** 2


# the order under a term

def segment_currents(order, errors):
    """MSB cell and LSB unit currents, in unit currents, with e taken from a SITES by SITES map."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (SITES, SITES) or not np.all(np.isfinite(errors)):
        raise ValueError(f"a site map must be {SITES} by {SITES} finite numbers")
    msb = np.array(order.msb)
    lsb = np.array(order.lsb)
    cells = (1 + errors[msb[..., 0], msb[..., 1]]).sum(axis=-1)
    units = 1 + errors[lsb[:, 0], lsb[:, 1]]
    return cells, units


def worst_inl(order, errors):
    inl, _ = dies.inl_dnl(*segment_currents(order, errors))
    return float(dies.worst(inl))


def linear_inl(order, angles=ANGLES):
    """Worst |INL| over the directions of a 1% linear gradient."""
    return max(worst_inl(order, linear_gradient(angle)) for angle in angles)


def bowl_inl(order):
    return worst_inl(order, bowl())


# VDDA strap mesh

def drawn_geometry():
    """The drawn array's VDDA straps, from layout.current_array.vdda_grid()."""
    if importlib.util.find_spec(GEOMETRY_MODULE) is None:
        raise FileNotFoundError(f"{GEOMETRY_MODULE.replace('.', '/')}.py is missing, so the drawn "
                                "VDDA grid is unknown")
    module = importlib.import_module(GEOMETRY_MODULE)
    if not hasattr(module, "vdda_grid"):
        raise AttributeError(f"{GEOMETRY_MODULE} has no vdda_grid()")
    return check_geometry(module.vdda_grid())


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{what} must be a whole number of sites, not {value!r}")
    return value


def check_geometry(geometry):
    """The strap geometry, checked key by key; a missing, unknown or garbled entry fails."""
    if not isinstance(geometry, dict):
        raise ValueError(f"the VDDA grid must be a dict, not {type(geometry).__name__}")
    if set(geometry) != GEOMETRY_KEYS:
        missing, unknown = GEOMETRY_KEYS - set(geometry), set(geometry) - GEOMETRY_KEYS
        raise ValueError(f"the VDDA grid lacks {sorted(missing)} and has unknown {sorted(unknown)}")

    pitch = geometry["site_um"]
    if not isinstance(pitch, (list, tuple)) or len(pitch) != 2:
        raise ValueError(f"site_um must be (pitch_x, pitch_y), not {pitch!r}")
    pitch = tuple(_positive(value, "a site pitch") for value in pitch)
    if geometry["sites"] != SITES or isinstance(geometry["sites"], bool):
        raise ValueError(f"the VDDA grid spans {geometry['sites']!r} sites, the drawn array {SITES}")

    straps = geometry["straps"]
    if not isinstance(straps, (list, tuple)) or not straps:
        raise ValueError("the VDDA grid has no straps")
    checked = []
    for strap in straps:
        if not isinstance(strap, dict) or set(strap) != STRAP_KEYS:
            raise ValueError(f"a strap must hold exactly {sorted(STRAP_KEYS)}: {strap!r}")
        if strap["layer"] not in SHEET_MOHM:
            raise ValueError(f"strap layer {strap['layer']!r} is not one of {sorted(SHEET_MOHM)}")
        if strap["direction"] not in ("vertical", "horizontal"):
            raise ValueError(f"strap direction {strap['direction']!r} is neither vertical nor horizontal")
        width = _positive(strap["width_um"], "a strap width")
        every = _count(strap["every_sites"], "a strap's spacing")
        if SITES % every:
            raise ValueError(f"straps every {every} sites do not divide the {SITES} sites evenly")
        across = pitch[0] if strap["direction"] == "vertical" else pitch[1]
        if width > every * across:
            raise ValueError(f"a {width} um strap is wider than its {every * across} um spacing")
        checked.append({**strap, "width_um": width})

    feeds = geometry["feeds"]
    if (not isinstance(feeds, (list, tuple)) or not feeds or len(set(feeds)) != len(feeds)
            or not set(feeds) <= set(EDGES)):
        raise ValueError(f"feeds must be distinct edges of {EDGES}, not {feeds!r}")
    tap = geometry["tap"]
    if not isinstance(tap, str) or not tap.strip():
        raise ValueError(f"tap must say in words how a unit meets the straps, not {tap!r}")
    return {"site_um": pitch, "sites": SITES, "straps": checked, "feeds": list(feeds), "tap": tap}


def _strap_lines(straps, direction):
    """Each strap's place across its direction in half sites, the strap of n sites at their middle."""
    lines = []
    for strap in straps:
        if strap["direction"] == direction:
            every = strap["every_sites"]
            lines += [(2 * every * group + every, strap) for group in range(SITES // every)]
    return lines


def mesh_drop(geometry, load, corner="typ"):
    """VDDA drop below the feed at every site's tap, volts, SITES by SITES.

    load[row, col] is the current that the site draws, A. Each strap is a chain of nodes at its
    sites, its crossings with straps of the other direction and its two ends; a site draws from
    the nearest point of the strap that serves its column or row, and a tie splits its current.
    Nodes meet wherever straps cross, whatever their layers, and the vias are taken as ideal.
    Sites between straps reach them through lower metal that the mesh leaves out.
    """
    geometry = check_geometry(geometry)
    if corner not in SHEET_MOHM["Metal1"]:
        raise ValueError(f"resistor corner {corner!r} is not one of {sorted(SHEET_MOHM['Metal1'])}")
    load = np.asarray(load, dtype=float)
    if load.shape != (SITES, SITES) or not np.all(np.isfinite(load)):
        raise ValueError(f"the load must be {SITES} by {SITES} finite currents")
    pitch_x, pitch_y = geometry["site_um"]
    vertical = _strap_lines(geometry["straps"], "vertical")
    horizontal = _strap_lines(geometry["straps"], "horizontal")
    site_lines = [2 * index + 1 for index in range(SITES)]
    ends = [0, 2 * SITES]

    # nodes and strap segments, in half-site coordinates
    nodes = {}
    segments = []

    def node(point):
        return nodes.setdefault(point, len(nodes))

    for across, strap in vertical + horizontal:
        is_vertical = strap["direction"] == "vertical"
        crossings = [line for line, _ in (horizontal if is_vertical else vertical)]
        along = sorted(set(site_lines + ends + crossings))
        step_um = pitch_y if is_vertical else pitch_x
        sheet = SHEET_MOHM[strap["layer"]][corner] * 1e-3
        for start, end in zip(along, along[1:]):
            first = (across, start) if is_vertical else (start, across)
            second = (across, end) if is_vertical else (end, across)
            length = (end - start) / 2 * step_um
            segments.append((node(first), node(second), strap["width_um"] / (sheet * length)))

    # taps: each site's nearest strap point
    draw = np.zeros(len(nodes))
    taps = {}
    for row in range(SITES):
        for col in range(SITES):
            x, y = 2 * col + 1, 2 * row + 1
            candidates = {}
            for strap in geometry["straps"]:
                every = strap["every_sites"]
                if strap["direction"] == "vertical":
                    across = 2 * every * (col // every) + every
                    candidates[(across, y)] = abs(x - across) / 2 * pitch_x
                else:
                    across = 2 * every * (row // every) + every
                    candidates[(x, across)] = abs(y - across) / 2 * pitch_y
            nearest = min(candidates.values())
            points = [nodes[point] for point, distance in candidates.items() if math.isclose(distance, nearest)]
            taps[row, col] = points
            draw[points] += load[row, col] / len(points)

    # fed nodes at the feed edges
    coordinate = {"left": (0, 0), "right": (0, 2 * SITES), "bottom": (1, 0), "top": (1, 2 * SITES)}
    fed = np.zeros(len(nodes), dtype=bool)
    for edge in geometry["feeds"]:
        axis, value = coordinate[edge]
        hits = [index for point, index in nodes.items() if point[axis] == value]
        if not hits:
            raise ValueError(f"no strap reaches the {edge} feed")
        fed[hits] = True

    first, second, conductance = (np.array(column) for column in zip(*segments))
    count = len(nodes)
    graph = scipy.sparse.coo_matrix((conductance, (first, second)), shape=(count, count)).tocsr()
    graph = graph + graph.T

    # nodal equations on the free nodes, the feeds at 0 V
    laplacian = (scipy.sparse.diags(np.asarray(graph.sum(axis=1)).ravel()) - graph).tocsc()
    free = np.flatnonzero(~fed)
    potential = np.zeros(count)
    if free.size:
        potential[free] = scipy.sparse.linalg.spsolve(laplacian[free][:, free], -draw[free])
    drop = np.zeros((SITES, SITES))
    for (row, col), points in taps.items():
        drop[row, col] = -potential[points].mean()
    return drop


def array_load(order, unit_current=UNIT_CURRENT):
    """Current drawn at every drawn site: a unit's at each MSB and LSB unit, none at the dummies."""
    load = np.zeros((SITES, SITES))
    for site in np.concatenate([np.reshape(order.msb, (-1, 2)), np.array(order.lsb)]):
        load[tuple(site)] = unit_current
    return load


def centre_drop(drop):
    """The drop at the grid's centre, between its four middle sites, whose mean we take."""
    middle = slice(SITES // 2 - 1, SITES // 2 + 1)
    return float(np.mean(drop[middle, middle]))


def vdda_errors(drop, sensitivity):
    """e at every site from its drop: a unit above the centre's VDDA carries more current."""
    drop = np.asarray(drop, dtype=float)
    return sensitivity * (centre_drop(drop) - drop)


def vdda_inl(order, geometry, sensitivity, corner="typ"):
    """Worst |INL| of the VDDA drop, and the drop's largest value across the grid in volts."""
    if isinstance(sensitivity, bool) or not isinstance(sensitivity, (int, float)) or not math.isfinite(sensitivity):
        raise ValueError(f"the unit's VDDA sensitivity must be a number, not {sensitivity!r}")
    drop = mesh_drop(geometry, array_load(order), corner)
    return worst_inl(order, vdda_errors(drop, sensitivity)), float(drop.max())
