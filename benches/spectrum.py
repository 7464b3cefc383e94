#!/usr/bin/env python3
"""spectrum: SFDR of the model's 0 dBFS tone, with this corner's mismatch, output resistance
and MSB and LSB switching waveforms.

Block runs at the run's corner and seed:
- the linearity bench's 255 unit cells on a real bias core give this die's unit currents;
- model_fs's block run gives the unit current, its output resistance and the termination;
- one switching run holds the whole array on the real bias core and VOFF buffer. Every MSB cell
  and one LSB unit has its own pin buffer, input buffer, level shifter, driver and gate line, the
  clock comes through its input buffer, level shifter and the clock buffer, and the other LSB
  units are held at their code. The run writes a sequence of codes that moves the LSB unit alone
  and then 1, 8 and 15 MSB cells together, and each Vdiff step, normalised to its own settled
  size, is the model's transition for that many moving cells.
The model builds 4096 updates of a 409-cycle tone at 20 points a period and prints sfdr_db,
and own_spur_db, the largest spur of the record less the ideal staircase of its codes.
The record carries no noise.
"""
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import linearity, model_fs  # noqa: E402
from benches.netlist import STDCELLS, check_enabled, defined_subckts, inline, run_ngspice, trim_pins, write_spiceinit  # noqa: E402
from benches.post import window_mean  # noqa: E402
from benches.write_decks import OPAMP_NODES, SLICE_IN, VOFF_V  # noqa: E402
from model.dac import Params  # noqa: E402
from model.dies import LSB_UNITS, MSB_CELLS, UNITS_PER_MSB  # noqa: E402
from model.measure import crossings, read_wrdata  # noqa: E402
from model.spectrum import OVERSAMPLE, own_spur_db, record, sfdr_db, tone_codes  # noqa: E402
from model.trim import DEFAULT_CODE  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# cell files the switching run includes where signoff's netlist lacks them; msb_cell is a parent,
# so it always comes from here
CELL_FILES = ("level_shifter", "input_buffer", "clock_buffer", "msb_cell")

PERIOD_NS = 10.0
EDGE_NS = 0.1
FIRST_FALL_NS = 2.0
# data pins change 1 ns after the rising clock edge, as a register would launch them
DATA_LEAD_NS = 4.0
# Codes written in turn, each with the clock periods it is held: the LSB unit on and off, one MSB
# cell on and off about mid-scale, then 8, 15, 15 and 8 MSB cells together. The first code is
# the operating point's and is written once more before the first move. The one-cell rise is
# held two periods, the length of the model's transitions; a transition that is held one period
# is taken as settled after it.
SEQUENCE = ((119, 1), (120, 1), (119, 1), (135, 2), (119, 1), (247, 1), (7, 1), (247, 1), (119, 1))
DRIVEN_LSB = 7
SHAPE_PERIODS = 2
STOP_NS = FIRST_FALL_NS + PERIOD_NS * sum(hold for _, hold in SEQUENCE) + 1.5
# settled levels are read over the last part of a held code's period, so that both ends of a
# step see the clock at the same phase
SETTLED_NS = (2.0, 0.2)
# A step this far off its cell count is a line that did not switch: one MSB cell in fifteen is
# 6.7%, and an LSB unit may sit a few sigma of mismatch off a sixteenth of an MSB cell.
STEP_SIZE_TOLERANCE = {"msb": 0.03, "lsb": 0.1}
COMPARED = (8, 15)
RELTOL = 2e-3
MAX_STEP_NS = 0.1
RELEASED_V = 0.1


def level(bit):
    return "{vddd}" if bit else "0"


def codes():
    return [code for code, _ in SEQUENCE]


def capture_ns(index):
    """Clock pin's falling edge that writes SEQUENCE[index]."""
    return FIRST_FALL_NS + PERIOD_NS * sum(hold for _, hold in SEQUENCE[:index])


def clock_pwl():
    points = ["0 {vddd}"]
    fall = FIRST_FALL_NS
    while fall < STOP_NS:
        rise = fall + PERIOD_NS / 2
        points += [f"{fall:g}n {{vddd}}", f"{fall + EDGE_NS:g}n 0", f"{rise:g}n 0", f"{rise + EDGE_NS:g}n {{vddd}}"]
        fall += PERIOD_NS
    return f"PWL({' '.join(points)})"


def data_pwl(bits):
    points = [f"0 {level(bits[0])}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = capture_ns(index) - DATA_LEAD_NS
            points += [f"{start:g}n {level(bits[index - 1])}", f"{start + EDGE_NS:g}n {level(bits[index])}"]
    return f"PWL({' '.join(points)})"


def msb_bits(cell):
    return [int(code // UNITS_PER_MSB > cell) for code in codes()]


def lsb_bits(unit):
    return [int(code % UNITS_PER_MSB > unit) for code in codes()]


def held_lsb_units():
    """LSB units other than the driven one, each with its one state over the whole sequence."""
    held = {}
    for unit in range(LSB_UNITS):
        if unit == DRIVEN_LSB:
            continue
        bits = set(lsb_bits(unit))
        if len(bits) != 1:
            raise ValueError(f"LSB unit {unit} moves in the sequence but has no driver")
        held[unit] = bits.pop()
    return held


def driver_nodes(driver, bit):
    """Driver latches, output stage and clock gates at the level its data gives, the clock high at
    the operating point and the slave already holding the same code."""
    def rail(high):
        return "{vdd}" if high else "0"
    values = {"master_q": rail(bit), "master_qb": rail(not bit), "clock_b": 0, "clock_late": "{vdd}",
              "master_tail": 0, "slave_p_mid": "{vdd}", "slave_pb_mid": "{vdd}", "slave_n_mid": 0,
              "slave_nb_mid": 0, "clock_late_mid": "{vdd}", "slave_q": rail(bit), "slave_qb": rail(not bit),
              "drive_p": rail(bit), "drive_p_b": rail(not bit), "drive_n": rail(not bit), "drive_n_b": rail(bit)}
    return ".nodeset " + " ".join(f"v({driver}.{node})={value}" for node, value in values.items())


def input_nodes(buffer, pin, bit):
    high, low = ("{vddd}", "0") if bit else ("0", "{vddd}")
    return f".nodeset v({pin})={high} v({pin}_buf)={high} v({buffer}.mid)={low}"


def line(kind, index, bits, cell, wire):
    """Pin buffer, input buffer, level shifter, driver, gate line wire and cell of one driven line."""
    name = f"{kind.upper()}{index:02d}"
    pin, data, data_b = f"th{kind}{index}", f"d{kind}{index}", f"db{kind}{index}"
    swp, swn = f"swp{kind}{index}", f"swn{kind}{index}"
    first = bits[0]
    return [f"V{pin} {pin}_src 0 {data_pwl(bits)}",
            f"XB{name} {pin} {pin}_src vddb 0 sg13g2_buf_2",
            f"XIB{name} vddd vssa {pin} {pin}_buf input_buffer",
            f"XLS{name} vddd vdda vssa {pin}_buf {data} {data_b} level_shifter",
            f"XDR{name} vdda vssa voff cka rsta {data} {data_b} {swp} {swn} switch_driver",
            f"XC{name} vdda vbp vbc {swp} {swn} outp outn {cell}",
            f"CWP{name} {swp} vssa {wire}", f"CWN{name} {swn} vssa {wire}",
            driver_nodes(f"xdr{name.lower()}", first), input_nodes(f"xib{name.lower()}", pin, first),
            f".nodeset v({data})={'{vdd}' if first else 0} v({data_b})={0 if first else '{vdd}'} "
            f"v({swp})={0 if first else VOFF_V} v({swn})={VOFF_V if first else 0}"]


def slice_nodes(trim):
    """Trim slices at the levels their bits give: a slice is switched in while its bit is low."""
    nodes = []
    for bit in range(5):
        for net, value in SLICE_IN.items():
            nodes.append(f"v(xbias.{net}{bit})={'{vdd}' if (trim >> bit) & 1 else value}")
    return nodes


def unit_nodesets(cell, units):
    names = [f"{cell}.xu{unit:02d}" for unit in range(units)] if units > 1 else [cell]
    return ".nodeset " + " ".join(f"v({name}.com)=1.05 v({name}.src)={{vdd-0.8}}" for name in names)


def opamp_nodes(vdd):
    """The op-amp's inner nodes near the balanced point, by the drawn core's names. They are numbers,
    so that a core without these nodes (the schematic) leaves them out."""
    values = dict(OPAMP_NODES, pbias=vdd - 1.1)
    return ".nodeset " + " ".join(f"v(xbias.xoa_{net})={value:g}" for net, value in values.items())


def switching_deck(header, cells, vdd):
    lines = ["spectrum: switching run of the whole array", header, cells, f".include {STDCELLS}", "",
             "* supplies through 0.2 ohm, reference through 1 kohm",
             "VVDDA vdda_src 0 {vdd}", "RVDDA vdda_src vdda 0.2",
             "VVDDD vddd_src 0 {vddd}", "RVDDD vddd_src vddd 0.2",
             "RVSSA vssa 0 0.2", "VVDDB vddb 0 {vddd}",
             "VREF vref_src 0 1.2", "RREF vref_src vref 1k", "",
             "* EN pin high and its shifter",
             "VEN en_src 0 {vddd}", "XBEN en en_src vddb 0 sg13g2_buf_2",
             "XIBEN vddd vssa en en_buf input_buffer", "XLSEN vddd vdda vssa en_buf ens ensb level_shifter",
             "* The power-on reset is left out and its outputs held at their released levels: RSTA at",
             "* VSSA, and ENA following EN's shifter, as the reset passes it once released. With the reset",
             "* in, the operating point went to gmin stepping and then failed at tt.",
             "VRSTA rsta vssa 0", "VENA ens ena 0", "",
             "* bias core and VOFF buffer",
             "* The trim inputs are tied to the levels their shifters hold for the default code. With the",
             "* five static pin, input buffer and shifter chains in, the solve at tt went to gmin",
             "* stepping (800 iterations against 17).",
             f"XBIAS vdda vssa vref ena {trim_pins(DEFAULT_CODE)} drive drive vbp vbc outp outn bias_core",
             "XVOFF vdda vssa vbp ena voff voff_buffer",
             "CWBP vbp vssa 200f", "CWBC vbc vssa 200f", "",
             "* clock path",
             f"VCLK clk_src 0 {clock_pwl()}", "XBCLK clk clk_src vddb 0 sg13g2_buf_2",
             "XIBCK vddd vssa clk clk_buf input_buffer", "XLSCK vddd vdda vssa clk_buf ckl cklb level_shifter",
             "XCKBUF vdda vssa ckl ena cka clock_buffer", "",
             "* MSB lines, each with its own pin, input buffer, shifter, driver and routed gate lines"]
    for cell in range(MSB_CELLS):
        lines += line("m", cell, msb_bits(cell), "msb_cell", "300f")
    lines += ["", "* the driven LSB line"]
    lines += line("l", DRIVEN_LSB, lsb_bits(DRIVEN_LSB), "unit_cell", "30f")
    lines += ["", "* the other LSB units held at their code; an off line's wire hangs on VOFF, which holds it"]
    for unit, bit in held_lsb_units().items():
        gates = "vssa voff" if bit else "voff vssa"
        lines.append(f"XCL{unit:02d} vdda vbp vbc {gates} outp outn unit_cell")
        lines.append(f"CWL{unit:02d} voff vssa 30f")
    lines += ["", "* output capacitors, wire and next stage",
              "XCOUTP outp vssa cap_cmim w=36.5u l=36.5u", "XCOUTN outn vssa cap_cmim w=36.5u l=36.5u",
              "CWOUTP outp vssa 700f", "CWOUTN outn vssa 700f", "CNP outp 0 0.5p", "CNN outn 0 0.5p", "",
              "* operating point with the clock high, every master following its data",
              f".nodeset v(drive)=2.35 v(xbias.rbtop)=1.2 v(voff)={VOFF_V} v(xvoff.enable_b)=0 "
              "v(vbp)={vdd-1.1} v(vbc)={vdd-1.7}",
              ".nodeset v(ens)={vdd} v(ensb)=0 v(ena)={vdd} v(ckl)={vdd} v(cklb)=0 v(cka)={vdd} "
              "v(xckbuf.clock_1)=0 v(xckbuf.clock_2)={vdd} v(xckbuf.clock_3)=0",
              input_nodes("xiben", "en", 1), input_nodes("xibck", "clk", 1),
              ".nodeset v(xbias.mid)={vdd-0.6} v(xbias.nbn)=1.0 v(xvoff.ref)={vdd-1.3} v(xvoff.level)=0.97 "
              "v(xvoff.sink_ref)=1.14",
              ".nodeset " + " ".join(f"v(xbias.rb{k:02d})={1.2 * (17 - k) / 17:.4f}" for k in range(1, 17)),
              ".nodeset " + " ".join(slice_nodes(DEFAULT_CODE)), opamp_nodes(vdd)]
    # Every driver node is guessed, slaves and output stage too: with the slaves left free the
    # solve at tt went to gmin stepping and failed for one of the two mismatch samples.
    lines += [unit_nodesets(f"xcm{cell:02d}", UNITS_PER_MSB) for cell in range(MSB_CELLS)]
    lines += [unit_nodesets(f"xcl{unit:02d}", 1) for unit in range(LSB_UNITS)]
    lines += ["", f".option method=gear klu reltol={RELTOL:g}", ".control", "set num_threads=1",
              "save cka outp outn rsta ena",
              f"tran 0.05n {STOP_NS:g}n 0 {MAX_STEP_NS:g}n", "set wr_singlescale", "set wr_vecnames",
              "wrdata switching.dat v(cka) v(outp) v(outn) v(rsta) v(ena)", ".endc", ".end", ""]
    return "\n".join(lines)


def moves():
    """Each transition of SEQUENCE: the kind of cell that moves, how many, and which way."""
    found = []
    for before, after in zip(codes(), codes()[1:]):
        msb = after // UNITS_PER_MSB - before // UNITS_PER_MSB
        lsb = after % UNITS_PER_MSB - before % UNITS_PER_MSB
        if (msb != 0) == (lsb != 0) or abs(lsb) > 1:
            raise ValueError(f"the move from {before} to {after} is not MSB cells alone or one LSB unit")
        kind, count = ("msb", abs(msb)) if msb else ("lsb", 1)
        found.append((kind, count, "rise" if msb + lsb > 0 else "fall"))
    return found


def steps(path, vdd):
    """Normalised Vdiff step of every transition, on the model's grid from its capturing CKA edge,
    over the periods its code is held.

    Returns {(kind, count, direction): shape}, the settled size of each step in volts and the
    time from the edge to half of each step in ns.
    """
    t, values, names = read_wrdata(path)
    data = dict(zip(names or [], values.T))
    if not {"v(cka)", "v(outp)", "v(outn)", "v(rsta)", "v(ena)"} <= set(data):
        raise ValueError(f"{path} lacks v(cka), v(outp), v(outn), v(rsta) or v(ena)")
    if np.max(data["v(rsta)"]) > RELEASED_V or np.min(data["v(ena)"]) < vdd - RELEASED_V:
        raise ValueError(f"{path}: the drivers' reset is asserted or the bias is not enabled during the run")
    vdiff = data["v(outp)"] - data["v(outn)"]
    edges = crossings(t, data["v(cka)"], vdd / 2, "fall")
    ns = 1e-9
    period = PERIOD_NS * ns
    early, late = (value * ns for value in SETTLED_NS)

    def settled(end):
        return window_mean(t, vdiff, end - early, end - late)

    shapes, sizes, halves = {}, {}, {}
    previous = None
    for index, move in enumerate(moves(), start=1):
        pin = capture_ns(index) * ns
        edge = [e for e in edges if pin < e < pin + 3 * ns]
        if len(edge) != 1:
            raise ValueError(f"{path}: {len(edge)} falling CKA edges within 3 ns of the clock pin at "
                             f"{capture_ns(index):g} ns, not one")
        edge = edge[0]
        # the settled level before a step is the one after the step before it
        before = settled(edge) if previous is None else previous
        hold = SEQUENCE[index][1]
        previous = after = settled(edge + hold * period)
        size = after - before
        if (size > 0) != (move[2] == "rise"):
            raise ValueError(f"{path}: Vdiff moves the wrong way at {capture_ns(index):g} ns")
        grid = np.arange(hold * OVERSAMPLE) * period / OVERSAMPLE
        shapes[move] = (np.interp(edge + grid, t, vdiff) - before) / size
        sizes[move] = size
        within = t < edge + hold * period
        halves[move] = half_time_ns(t[within], (vdiff[within] - before) / size, edge)
    check_sizes(sizes)
    return shapes, sizes, halves


def check_sizes(sizes):
    """Every step must be its cell count times one MSB cell's step, and an LSB step a sixteenth of it."""
    one = np.mean([abs(sizes[("msb", 1, direction)]) for direction in ("rise", "fall")])
    for (kind, count, direction), size in sizes.items():
        expected = one * (count if kind == "msb" else 1 / UNITS_PER_MSB)
        if abs(abs(size) / expected - 1) > STEP_SIZE_TOLERANCE[kind]:
            raise ValueError(f"the {kind} {direction} of {count} cell(s) moves Vdiff by {abs(size):.4g} V "
                             f"against {expected:.4g} V: a line did not switch")


def model_shapes(shapes):
    """The model's transitions, SHAPE_PERIODS long: MSB steps by the number of cells moving, LSB
    steps alone. A step held for fewer periods is settled after them."""
    points = SHAPE_PERIODS * OVERSAMPLE
    found = {"msb_rise": {}, "msb_fall": {}}
    for (kind, count, direction), shape in shapes.items():
        if shape.size > points:
            raise ValueError(f"a step of {shape.size} points is longer than the model's {points}")
        shape = np.concatenate([shape, np.ones(points - shape.size)])
        if kind == "msb":
            found[f"msb_{direction}"][count] = shape
        else:
            found[f"lsb_{direction}"] = shape
    return found


def step_change(shapes, count):
    """Largest difference, over the first period, between the normalised step of `count` MSB
    cells moving together and that of one alone, rising or falling, whichever is larger."""
    return max(float(np.max(np.abs(shapes[("msb", count, direction)][:OVERSAMPLE]
                                   - shapes[("msb", 1, direction)][:OVERSAMPLE])))
               for direction in ("rise", "fall"))


def half_time_ns(t, normalised, edge):
    """Time from the edge to the first crossing of half the step."""
    after = t > edge
    crossed = crossings(t[after], normalised[after], 0.5, "rise")
    if crossed.size == 0:
        raise ValueError("a step that never crosses half its size")
    return (crossed[0] - edge) * 1e9


def lsb_lead_ps(halves):
    """How much earlier an LSB unit's step crosses half its size than one MSB cell's, rise and fall averaged."""
    def mean_half(kind):
        return np.mean([halves[(kind, 1, direction)] for direction in ("rise", "fall")])
    return 1e3 * (mean_half("msb") - mean_half("lsb"))


def own_spur_figure(vdiff, codes):
    """own_spur_db of the model's record; a record with no error of its own is a broken model."""
    value = own_spur_db(vdiff, codes)
    if not np.isfinite(value):
        raise ValueError("the model's record equals the ideal staircase: the block runs reached no transition")
    return value


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    write_spiceinit(workdir)

    # this die's unit currents at mid-swing and, with the outputs 0.2 V higher, their output
    # resistance; the termination from model_fs's block run
    moved = model_fs.HIGH - model_fs.LOW
    check_enabled(run_ngspice(workdir, "mismatch", linearity.deck(header, listed, extra_control=(
        f"alter vmid dc={linearity.MID_SWING + moved:g}", "op",
        f"wrdata currents_high.dat {' '.join(f'i(vo{u:03d})' for u in range(linearity.UNITS))}"))))
    currents = np.array(linearity.unit_currents(workdir / "currents.dat"))
    drop = float(np.mean(currents - np.array(linearity.unit_currents(workdir / "currents_high.dat"))))
    if not drop > 0:
        raise ValueError(f"the units' current rises by {-drop:g} A with their output voltage")
    termination = model_fs.termination_from_log(run_ngspice(workdir, "blocks", model_fs.block_deck(header, listed)))
    params = Params(unit_current_a=float(currents.mean()), reference_v=linearity.MID_SWING,
                    output_resistance_ohm=moved / drop, termination_ohm=termination)
    print(f"unit_rout_mohm = {params.output_resistance_ohm / 1e6:.4f}")
    msb = currents[:MSB_CELLS * UNITS_PER_MSB].reshape(MSB_CELLS, UNITS_PER_MSB).sum(axis=1)
    lsb = currents[MSB_CELLS * UNITS_PER_MSB:MSB_CELLS * UNITS_PER_MSB + LSB_UNITS]

    defined = defined_subckts(listed)
    cells = "\n".join([listed] + [inline(ROOT / f"cells/{name}.spice", defined) for name in CELL_FILES])
    run_ngspice(workdir, "switching", switching_deck(header, cells, vdd))
    shapes, _, halves = steps(workdir / "switching.dat", vdd)
    found = model_shapes(shapes)

    codes = tone_codes()
    vdiff = record(codes, msb, lsb, params, found)
    np.save(workdir / "record.npy", vdiff)
    one = found["msb_rise"][1]
    print(f"msb_rise_at_half_period = {one[OVERSAMPLE // 2]:.5f}")
    print(f"lsb_rise_at_half_period = {found['lsb_rise'][OVERSAMPLE // 2]:.5f}")
    print(f"msb_settled_after_ten_ns = {one[OVERSAMPLE]:.5f}")
    print(f"lsb_lead_ps = {lsb_lead_ps(halves):.1f}")
    for count in COMPARED:
        print(f"msb_step_change_{count}_pct = {100 * step_change(shapes, count):.4f}")
    print(f"sfdr_db = {sfdr_db(vdiff):.3f}")
    print(f"own_spur_db = {own_spur_figure(vdiff, codes):.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
