#!/usr/bin/env python3
"""Type out the regular benches: retention, read, seu and standby on the whole macro, leakage and word_read on the array."""

import dataclasses
import pathlib

from gen_achquad import ADDRESS, BITS, BRANCHES, HD, WORDS

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 10e-9
HIGH = 5e-9                    # 50% duty
SETUP = 4e-9                   # inputs move 4 ns before the rising edge
# Retention and seu move their inputs with the falling clock edge instead, so the input edges share
# their breakpoints with the clock and a cycle has two clusters of small steps, not three.
SETUP_AT_FALL = PERIOD - HIGH
EDGE = 100e-12
START = 6e-9                   # first rising edge, after the operating point has settled
SAMPLE = 9.5e-9                # Q is read 9.5 ns after the read's rising edge
WL_ON = 0.4                    # NMOS threshold used for the overlap check, volts
# ngspice caps the step at the print step unless told. Breakpoints at the input edges and the error
# control set the step in clocked cycles, so this cap acts only while CLK is parked.
MAX_STEP = 1e-6
# Reads and strikes keep a 50 ps cap. With the error control alone the word line reaches 50% about
# 0.1 ns later at ss_n40C_1v62 and the VG peak of the word under read is missed. Without it the seu
# read strikes, which start at a stop and get no forced time points, are stepped over: at
# tt_27C_1v80 the struck nodes fell to 1.53 V and 1.40 V instead of 1.15 V and 0.53 V.
FINE_STEP = 50e-12
HOLD_STRIKE = 0.5e-9           # before the first input edge, with VG at its operating point
STRIKE_CHARGE = 12e-15
STRIKE_RISE, STRIKE_FALL = 5e-12, 50e-12
STRIKE_PEAK = 12.8e-12         # time of the peak current after the strike starts
MARKS = (0, 5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12)   # forced time points after a strike
# nodes holding 1: A and C of a stored 1, B and D of a stored 0
TARGETS = (("a", 1), ("c", 1), ("b", 0), ("d", 0))


@dataclasses.dataclass
class Cycle:
    kind: str                  # write, read or idle (clocked with CE low)
    address: int = 0
    data: int = 0
    park: float = 0.0          # CLK held low and CE low this long after the cycle
    rise: float = 0.0          # time of the rising edge, filled by schedule()


def schedule(cycles):
    time = START
    for cycle in cycles:
        cycle.rise = time
        time += PERIOD + cycle.park
    return time


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def keep_max(target, value):
    """A control line that raises the vector target to value where value is larger."""
    return f"let {target} = (({value} gt {target}) * {value}) + (({value} le {target}) * {target})"


def keep_min(target, value):
    """A control line that lowers the vector target to value where value is smaller."""
    return f"let {target} = (({value} lt {target}) * {value}) + (({value} ge {target}) * {target})"


def pattern(word):
    """Distinct words that hold both values in every column over the 16 words."""
    rotated = ((0x35A9 << word) | (0x35A9 >> (16 - word))) & 0xFFFF if word else 0x35A9
    return rotated ^ (0xFFFF if word & 1 else 0)


def cell_path(core, word, bit):
    """Hierarchical name of the bit cell at (word, bit) inside the column blocks."""
    quad = f"xslice.xquad" if word < 4 else f"xquad{word // 4}"
    return f"{core}xcol{bit}.{quad}.x{word % 4}"


def pwl(points):
    text, last = [], None
    for time, level in points:
        if last is not None and level != last:
            text.append(f"{ns(time)} {last}")
            text.append(f"{ns(time + EDGE)} {level}")
        last = level
    return text


def stimulus(cycles, setup=SETUP):
    """PWL levels ('0' or 'vdd') for every pin, as (time, level) lists."""
    low, high = "0", "{vdd}"
    pins = {name: [(0.0, low)] for name in ["CLK", "CE", "WE", *(f"A{i}" for i in range(ADDRESS)), *(f"D{i}" for i in range(BITS))]}
    for cycle in cycles:
        change = cycle.rise - setup
        active = cycle.kind in ("write", "read")
        pins["CE"].append((change, high if active else low))
        pins["WE"].append((change, high if cycle.kind == "write" else low))
        if active:
            for i in range(ADDRESS):
                pins[f"A{i}"].append((change, high if cycle.address >> i & 1 else low))
        if cycle.kind == "write":
            for i in range(BITS):
                pins[f"D{i}"].append((change, high if cycle.data >> i & 1 else low))
        pins["CLK"] += [(cycle.rise, high), (cycle.rise + HIGH, low)]
        if cycle.park:
            pins["CE"].append((cycle.rise + HIGH + 1e-9, low))
    return pins


def sources(pins):
    yield "* INPUTS, through kit buffers for real edges and source impedance"
    for name, points in pins.items():
        lines = pwl(points)
        body = " ".join(lines) if lines else ""
        yield f"V{name} {name}_SRC 0 PWL(0 0 {body})"
        yield f"XB{name} {name}_SRC VSS VSS VDD VDD {name}_PIN {HD}buf_2"


def loads():
    yield "* OUTPUT LOADS: one register input and 10 fF on each Q"
    for i in range(BITS):
        yield f"XL{i} VSS Q{i} VSS VSS VDD VDD QL{i} {HD}dfxtp_1"
        yield f"CL{i} Q{i} VSS 10f"


def macro(split=False):
    pins = "CLK_PIN CE_PIN WE_PIN " + " ".join(f"A{i}_PIN" for i in range(ADDRESS)) + " " + \
        " ".join(f"D{i}_PIN" for i in range(BITS)) + " " + " ".join(f"Q{i}" for i in range(BITS))
    if split:
        yield f"XDUT {pins} {' '.join(BRANCHES)} VSS achquad_core"
        for branch in BRANCHES:
            yield f"V{branch} {branch} 0 {{vdd}}"
    else:
        yield f"XDUT {pins} VDD VSS achquad"


def bypass():
    """Device bypass, for the clocked decks whose operating point it does not slow (doc/runtime.md)."""
    yield "* ngspice skips a transistor whose terminal voltages moved less than the tolerances since its"
    yield "* last evaluation. Most cells sit still in a cycle, so this cuts the run by 15 to 25%."
    yield ".option bypass=1"


def header(title, split=False, bypassed=False):
    yield title
    yield "* Generated by scripts/gen_benches.py; edit the script, not this file."
    if bypassed:
        yield from bypass()
    yield ".include ../cells/achquad.spice"
    yield ".include ../cells/control.spice"
    yield ".include ../cells/column.spice"
    yield ".include ../cells/column_slice.spice"
    yield ".include ../cells/cell_quad.spice"
    yield ".include ../cells/quad_wires.spice"
    yield ""
    yield "VDD VDD 0 {vdd}"
    yield "VSS VSS 0 0"
    yield ""
    yield from macro(split)
    yield ""
    yield from loads()
    yield ""


def read_checks(cycles, core, tag="r"):
    """Count, in the vector bit_errors, the read bits that differ from what was written."""
    stored = {}
    yield "let bit_errors = 0"
    for number, cycle in enumerate(cycles):
        if cycle.kind == "write":
            stored[cycle.address] = cycle.data
        if cycle.kind != "read":
            continue
        at = cycle.rise + SAMPLE
        for bit in range(BITS):
            name = f"{tag}{number}_{bit}"
            expected = stored[cycle.address] >> bit & 1
            yield f"meas tran {name} find v(q{bit}) at={ns(at)}"
            yield f"let bit_errors = bit_errors + abs(({name} gt vhalf) - {expected})"


def wl_nodes(core):
    return [f"{core}wl{k}" for k in range(WORDS)]


def overlap_check(core, start, end):
    """Time that any word line is above WL_ON while precharge is on (PRE_N low)."""
    lines = [f"let wl_top = v(xdut.{core}wl0)"]
    for k in range(1, WORDS):
        lines.append(f"let wl_top = (v(xdut.{core}wl{k}) gt wl_top) * v(xdut.{core}wl{k}) + (v(xdut.{core}wl{k}) le wl_top) * wl_top")
    lines.append(f"let overlap = (wl_top gt {WL_ON}) * (v(xdut.{core}pre_n) lt vhalf)")
    lines.append(f"meas tran overlap_time integ overlap from={ns(start)} to={ns(end)}")
    lines.append("let wl_precharge_overlap_ns = overlap_time * 1e9")
    lines.append('echo "wl_precharge_overlap_ns = $&wl_precharge_overlap_ns"')
    return lines


def unselected_check(cycles, core):
    """Highest word line that is not the addressed one, over each active cycle."""
    yield "let unselected_wl = 0"
    for number, cycle in enumerate(cycles):
        if cycle.kind not in ("write", "read"):
            continue
        for k in range(WORDS):
            if k == cycle.address:
                continue
            name = f"u{number}_{k}"
            yield f"meas tran {name} max v(xdut.{core}wl{k}) from={ns(cycle.rise - 1e-9)} to={ns(cycle.rise + PERIOD - 1e-9)}"
            yield keep_max("unselected_wl", name)
    yield "let unselected_wl_mv = unselected_wl * 1000"
    yield 'echo "unselected_wl_mv = $&unselected_wl_mv"'


def retention():
    core = "xcore."
    writes = [Cycle("write", word, pattern(word)) for word in range(WORDS)]
    idle_before = [Cycle("idle", park=10e-6)]
    idle_after = [Cycle("idle")]
    reads = [Cycle("read", word) for word in range(WORDS)]
    cycles = writes + idle_before + idle_after + reads
    end = schedule(cycles)
    standby_end = idle_after[0].rise - 1e-9
    lines = list(header("retention: write 16 words, 10 us standby, read 16 words", bypassed=True))
    lines += list(sources(stimulus(cycles, SETUP_AT_FALL)))
    saves = ["v(q%d)" % bit for bit in range(BITS)] + [f"v(xdut.{n})" for n in wl_nodes(core)]
    saves += [f"v(xdut.{core}vg{k})" for k in range(WORDS)] + [f"v(xdut.{core}pre_n)", "v(vdd)"]
    lines += ["", ".save " + " ".join(saves[:20]), ".save " + " ".join(saves[20:])]
    lines += ["", f".tran 20p {ns(end)} 0 {ns(MAX_STEP)}", "", ".control", "run", "let vhalf = v(vdd)[0] / 2"]
    lines += list(read_checks(cycles, core))
    lines.append('echo "bit_errors = $&bit_errors"')
    # Q must hold through the writes: count outputs that move between the first write and the first read
    write_start, write_end = writes[0].rise + 1e-9, reads[0].rise
    lines.append("let q_write_changes = 0")
    for bit in range(BITS):
        lines.append(f"meas tran qpp{bit} pp v(q{bit}) from={ns(write_start)} to={ns(write_end)}")
        lines.append(f"let q_write_changes = q_write_changes + (qpp{bit} gt vhalf)")
    lines.append('echo "q_write_changes = $&q_write_changes"')
    # standby virtual ground, settled at the end of the parked clock
    lines += list(highest_vg(core, standby_end))
    # clocked cycles with CE low must keep the bitlines precharged
    lines.append("let idle_pre_n = 0")
    for number, cycle in enumerate(idle_before + idle_after):
        lines.append(f"meas tran idle{number} max v(xdut.{core}pre_n) from={ns(cycle.rise - 1e-9)} to={ns(cycle.rise + PERIOD)}")
        lines.append(keep_max("idle_pre_n", f"idle{number}"))
    lines.append("let idle_pre_n_mv = idle_pre_n * 1000")
    lines.append('echo "idle_pre_n_mv = $&idle_pre_n_mv"')
    lines += list(unselected_check(cycles, core))
    lines += overlap_check(core, START, end)
    lines += list(cost())
    lines += [".endc", ".end"]
    return lines


def highest_vg(core, at):
    """The highest VG of the 16 words at one instant, as vg_standby_mv."""
    yield "let vg_standby = -1"
    for k in range(WORDS):
        yield f"meas tran vgs{k} find v(xdut.{core}vg{k}) at={ns(at)}"
        yield keep_max("vg_standby", f"vgs{k}")
    yield "let vg_standby_mv = vg_standby * 1000"
    yield 'echo "vg_standby_mv = $&vg_standby_mv"'


def cost():
    yield "let time_points = length(time)"
    yield 'echo "time_points = $&time_points"'


def crossing(name, signal, edge, start, vh="$vh"):
    return f"meas tran {name} when {signal}={vh} {edge}=1 from={ns(start)}"


def bitline_samples(lines, prefixes, instants):
    """Measure BL and BLB of every column at the reads of ones and of zeros, yielding the two names."""
    for bit in range(BITS):
        for label, at in zip(("one", "zero"), instants):
            names = [f"{prefix}_{label}{bit}" for prefix in prefixes]
            for name, node in zip(names, ("bl", "blb")):
                lines.append(f"meas tran {name} find v(xdut.xcol{bit}.{node}) at=$&{at}")
            yield names


def branch_energy(figure, tag, first, second):
    """Energy of each supply branch, averaged over the clock periods of two cycles."""
    yield f"let {figure} = 0"
    for branch in BRANCHES:
        name = branch.lower()
        yield f"meas tran {tag}{name}_up integ i(v{name}) from={ns(first.rise)} to={ns(first.rise + PERIOD)}"
        yield f"meas tran {tag}{name}_down integ i(v{name}) from={ns(second.rise)} to={ns(second.rise + PERIOD)}"
        yield f"let {figure}_{name[4:]}_pj = -0.5e12 * v(vdd)[0] * ({tag}{name}_up + {tag}{name}_down)"
        yield f'echo "{figure}_{name[4:]}_pj = $&{figure}_{name[4:]}_pj"'
        yield f"let {figure} = {figure} + {figure}_{name[4:]}_pj"
    yield f"let {figure}_pj = {figure}"
    yield f'echo "{figure}_pj = $&{figure}_pj"'


def read():
    core, word, other = "", WORDS - 1, WORDS - 2
    # The dummy address toggle flips every cycle, and its two phases settle at different times, so
    # reads are timed on both: the write-read pairs on one, a read right after a read and a read
    # after an idle cycle on the other. The read word starts at 0x0000 and the other at 0xFFFF, held
    # in the operating point, so the first read sets every Q to 0 and the first timed read moves
    # every Q bit up.
    preset = {word: 0x0000, other: 0xFFFF}
    cycles = [Cycle("read", word), Cycle("write", word, 0xFFFF), Cycle("read", word), Cycle("write", word, 0x0000),
              Cycle("read", word), Cycle("read", other), Cycle("idle"), Cycle("read", word)]
    end = schedule(cycles)
    lines = list(header("read: write and read the slowest word with both data values, on both phases of the dummy toggle",
                        split=True, bypassed=True))
    lines += list(sources(stimulus(cycles)))
    lines.append("* STORED DATA: the read word and the other word, held on their high nodes in the operating point only")
    lines += list(hold_at_op(high_nodes(core, preset, preset.get)))
    lines.append("")
    saves = ["v(q%d)" % bit for bit in range(BITS)] + [f"v(xdut.wl{k})" for k in range(WORDS)]
    saves += ["v(clk_pin)", "v(vdd)", "v(xdut.rwl)", "v(xdut.sae)", "v(xdut.pre_n)", "v(xdut.wlen)", f"v(xdut.vg{word})"]
    saves += [f"v(xdut.xcol{bit}.bl) v(xdut.xcol{bit}.blb)" for bit in range(BITS)]
    saves += [f"i(v{branch.lower()})" for branch in BRANCHES]
    for start in range(0, len(saves), 12):
        lines.append(".save " + " ".join(saves[start:start + 12]))
    lines += ["", f".tran 10p {ns(end)} 0 {ns(FINE_STEP)}", "", ".control", "run", "let vhalf = v(vdd)[0] / 2", 'set vh = "$&vhalf"']
    write_one, ones, write_zero, zeros, up_next, down_next = cycles[1], cycles[2], cycles[3], cycles[4], cycles[5], cycles[7]
    timed = (("up", ones, "rise"), ("down", zeros, "fall"), ("up_next", up_next, "rise"), ("down_next", down_next, "fall"))
    # access: CLK at the pin to the last Q bit through half the supply, the worst of the four reads
    lines.append("let access = 0")
    for label, cycle, edge in timed:
        lines.append(crossing(f"clk_{label}", "v(clk_pin)", "rise", cycle.rise - 1e-9))
        lines.append(f"let last_{label} = 0")
        for bit in range(BITS):
            lines.append(crossing(f"q_{label}{bit}", f"v(q{bit})", edge, cycle.rise))
            lines.append(keep_max(f"last_{label}", f"q_{label}{bit}"))
        lines.append(f"let access_{label} = last_{label} - clk_{label}")
        lines.append(f"let access_{label}_ns = 1e9 * access_{label}")
        lines.append(f'echo "access_{label}_ns = $&access_{label}_ns"')
        lines.append(keep_max("access", f"access_{label}"))
    lines.append("let access_ns = 1e9 * access")
    lines.append('echo "access_ns = $&access_ns"')
    # word line, replica and sense enable in the slower of the two reads of ones
    lines.append("let next_slower = access_up_next gt access_up")
    for tag, cycle in (("", ones), ("_next", up_next)):
        lines.append(crossing(f"wl_on{tag}", f"v(xdut.wl{cycle.address})", "rise", cycle.rise))
        lines.append(crossing(f"wl_off{tag}", f"v(xdut.wl{cycle.address})", "fall", cycle.rise))
        lines.append(crossing(f"rwl_on{tag}", "v(xdut.rwl)", "rise", cycle.rise))
        lines.append(crossing(f"sae_on{tag}", "v(xdut.sae)", "rise", cycle.rise))
    for name in ("clk_up", "wl_on", "wl_off", "rwl_on", "sae_on"):
        lines.append(f"let slow_{name} = next_slower * {name}_next + (1 - next_slower) * {name}")
    lines.append(crossing("wlw_on", f"v(xdut.wl{word})", "rise", write_one.rise))
    lines.append(crossing("wlw_off", f"v(xdut.wl{word})", "fall", write_one.rise))
    for name, expression in (("wl_ns", "slow_wl_on - slow_clk_up"), ("rwl_ns", "slow_rwl_on - slow_clk_up"),
                             ("sae_ns", "slow_sae_on - slow_clk_up"), ("wl_width_ns", "slow_wl_off - slow_wl_on"),
                             ("write_wl_width_ns", "wlw_off - wlw_on")):
        lines.append(f"let {name} = 1e9 * ({expression})")
        lines.append(f'echo "{name} = $&{name}"')
    # smallest bitline split at the 50% point of SAE, over the four reads
    lines.append(crossing("sae_zero", "v(xdut.sae)", "rise", zeros.rise))
    lines.append(crossing("sae_zero_next", "v(xdut.sae)", "rise", down_next.rise))
    lines.append("let split = 10")
    for pair in (("sae_on", "sae_zero"), ("sae_on_next", "sae_zero_next")):
        for bl, blb in bitline_samples(lines, (f"bl_{pair[0]}", f"blb_{pair[0]}"), pair):
            lines.append(f"let gap = abs({bl} - {blb})")
            lines.append("let split = ((gap lt split) * gap) + ((gap ge split) * split)")
    lines.append("let split_mv = split * 1000")
    lines.append('echo "split_mv = $&split_mv"')
    # largest bitline swing at the 50% fall of the word line, over the four reads
    lines.append(crossing("wl_off_zero", f"v(xdut.wl{word})", "fall", zeros.rise))
    lines.append(crossing("wl_off_zero_next", f"v(xdut.wl{word})", "fall", down_next.rise))
    lines.append("let swing = 0")
    for pair in (("wl_off", "wl_off_zero"), ("wl_off_next", "wl_off_zero_next")):
        for bl, blb in bitline_samples(lines, (f"blf_{pair[0]}", f"blbf_{pair[0]}"), pair):
            lines.append(f"let low = ({bl} lt {blb}) * {bl} + ({bl} ge {blb}) * {blb}")
            lines.append(keep_max("swing", "(v(vdd)[0] - low)"))
    lines.append("let bl_swing_mv = swing * 1000")
    lines.append('echo "bl_swing_mv = $&bl_swing_mv"')
    # energy of each supply branch over the two reads, and over the two writes of the complement
    lines += list(branch_energy("energy", "q", ones, zeros))
    lines += list(branch_energy("write_energy", "w", write_one, write_zero))
    # virtual ground rise of the word under read
    lines.append(f"meas tran vg_read max v(xdut.vg{word}) from={ns(ones.rise)} to={ns(ones.rise + HIGH)}")
    lines.append("let vg_read_mv = vg_read * 1000")
    lines.append('echo "vg_read_mv = $&vg_read_mv"')
    lines += overlap_check(core, START, end)
    lines += list(cost())
    lines += [".endc", ".end"]
    return lines


def first_bit(data, value, skip=()):
    return next(bit for bit in range(BITS) if (data >> bit & 1) == value and bit not in skip)


# HELD STATES
# A cell is set by a source on each of its high nodes that pulls the node to its supply through
# 100 Ohm in the operating point and carries nothing once the transient starts. The cell holds
# itself there, so the source carries only the node's leakage, under a microvolt across it. The low
# nodes follow VG through the on pull-downs, and VG is free to find its standby level. ngspice's .ic
# does the same, but forces its nodes at every load of the matrix at a cost that grows with the
# number of nodes set times the size of the circuit: the seu deck's operating point took 781 s of
# CPU with .ic on the high nodes, nearly all of it in matrix loads, and 49 s with these sources, with
# the same VG (127.445 mV; run.sp of seu at tt_27C_1v80 from the clean-clone CI run of 8d6b1d6, cut
# to a 20 ps transient, doc/runtime.md). At 10 kOhm the leakage deck's operating point at
# sf_105C_1v98 put VG at 846 mV, with cells out of their stored state; at 100 Ohm it gives the
# figures of .ic to four digits (doc/runtime.md).
HOLD_CONDUCTANCE = 1e-2
HIGH_NODES = {1: ("a", "c"), 0: ("b", "d")}    # the high nodes of a cell that stores 1 or 0


def hold_at_op(nodes, supply="VDD", prefix="BHOLD"):
    """Sources that hold these nodes at the supply in the operating point alone."""
    for number, node in enumerate(nodes):
        yield f"{prefix}{number} {node} 0 I = (time <= 0) ? {HOLD_CONDUCTANCE:g} * (V({node}) - V({supply})) : 0"


def high_nodes(core, words, stored=pattern):
    """The high nodes of every cell of these words, each word holding stored(word), its pattern unless told."""
    for word in words:
        data = stored(word)
        for bit in range(BITS):
            high = HIGH_NODES[data >> bit & 1]
            # words 0 to 3 are the drawn slice's cells, whose nodes carry the extracted names
            if word < 4:
                cell = f"xdut.{core}xcol{bit}.xslice.xquad_x{word}_"
            else:
                cell = f"xdut.{cell_path(core, word, bit)}."
            yield from (cell + n for n in high)


def seu():
    core = "xcore."
    # A write of the complement of word COMPLEMENT into word WRITTEN collapses the inner supply of
    # every column where COMPLEMENT holds 1. Mid-write, A of COMPLEMENT and C of SAGGED are struck
    # there, and COMPLEMENT is read in the next cycle. That read is the struck read: four columns of
    # the word under read at its word line's rise and four more at SAE, so two cycles hold the bench.
    written, complement, sagged = 12, 7, 14
    read_word = complement
    held = [9, 10, read_word, 6]
    data = ~pattern(complement) & 0xFFFF
    write = Cycle("write", written, data)
    read = Cycle("read", read_word)
    cycles = [write, read]
    end = schedule(cycles)
    assert HOLD_STRIKE < START - SETUP_AT_FALL
    collapsed = [bit for bit in range(BITS) if not data >> bit & 1 and pattern(sagged) >> bit & 1]
    write_strikes = [(complement, collapsed[0], "a"), (sagged, collapsed[1], "c")]
    unwritten = held + [sagged]
    # the drawn slice's cells (words 0 to 3) lose their hierarchical names once extracted
    assert min(unwritten) >= 4

    # the read strikes take eight columns of the word under read, and the hold strikes four more
    used = {word: set() for word in held}
    used[read_word].add(collapsed[0])
    read_strikes = []
    for _ in ("rise", "sae"):
        for name, value in TARGETS:
            bit = first_bit(pattern(read_word), value, used[read_word])
            used[read_word].add(bit)
            read_strikes.append((read_word, bit, name))
    hold_strikes, hold_columns = [], set()
    for word, (name, value) in zip(held, TARGETS):
        bit = first_bit(pattern(word), value, used[word] | hold_columns)
        hold_columns.add(bit)
        hold_strikes.append((word, bit, name))
    strikes = [(word, bit, name, number) for number, (word, bit, name) in enumerate(hold_strikes + read_strikes + write_strikes)]
    groups = {"hold": strikes[:4], "rise": strikes[4:8], "sae": strikes[8:12], "write": strikes[12:]}
    amplitude = STRIKE_CHARGE / (STRIKE_FALL - STRIKE_RISE)

    def exp(scale, at):
        return f"0 {scale * amplitude:.6e} {at} {STRIKE_RISE:.0e} {at} {STRIKE_FALL:.0e}"

    def node(word, bit, name):
        return f"xdut.{cell_path(core, word, bit)}.{name}"

    lines = list(header("seu: 12 fC strikes on the four nodes holding 1, in hold, at the word-line rise and at SAE"))
    lines += list(sources(stimulus(cycles, SETUP_AT_FALL)))
    lines.append("")
    # Every word starts from its pattern: cells left to the operating point land where Newton puts them.
    lines.append("* WORDS: held on their high nodes in the operating point only, so VG settles there")
    lines += list(hold_at_op(high_nodes(core, range(WORDS))))
    lines.append("")
    lines.append("* STRIKES: double exponential, 5 ps rise and 50 ps fall, from the struck node to VSS, each")
    lines.append("* through a 0 V source that gives its delivered charge. The strikes in a write and in the read")
    lines.append("* start at zero amplitude, and the control section places them for the second pass.")
    for group, members in groups.items():
        for word, bit, name, number in members:
            at = ns(HOLD_STRIKE if group == "hold" else end)
            lines.append(f"ISTRIKE{number} {node(word, bit, name)} STRUCK{number} EXP({exp(group == 'hold', at)})")
            lines.append(f"VSTRIKE{number} STRUCK{number} 0 0")
    lines.append("* ngspice sets no breakpoint at the delay of an EXP source, so a long step can pass over a whole")
    lines.append("* strike. The corners of each group's VMARK force time points through its strikes.")
    for group in groups:
        if group == "hold":
            corners = " ".join(f"{ns(HOLD_STRIKE + offset)} 0" for offset in MARKS)
        else:
            corners = f"{ns(end)} 0"
        lines.append(f"VMARK_{group.upper()} MARK_{group.upper()} 0 PWL(0 0 {corners})")
        lines.append(f"RMARK_{group.upper()} MARK_{group.upper()} 0 1k")
    lines.append("")
    saves = ["v(q%d)" % bit for bit in range(BITS)] + ["v(vdd)", f"v(xdut.{core}sae)"]
    saves += [f"v(xdut.{core}vg{word})" for word in held] + [f"v(xdut.{core}wl{read_word})"]
    saves += [f"v({node(word, bit, name)})" for word in unwritten for bit in range(BITS) for name in "abcd"]
    saves += [f"v(xdut.{core}vg{word})" for word in (complement, sagged)] + [f"v(xdut.{core}wep)", f"v(xdut.{core}was)"]
    saves += [f"v(xdut.{core}xcol{bit}.vddc)" for bit in collapsed[:2]]
    saves += [f"i(vstrike{number})" for *_, number in strikes]
    for start in range(0, len(saves), 12):
        lines.append(".save " + " ".join(saves[start:start + 12]))

    # FIRST PASS
    # It runs to the fall of WAS, where the unwritten words' C is lowest, then to the read's word
    # line and SAE at 50%, and keeps the first time point past each. An EXP source switched on at a
    # stop point is stepped over, and ngspice honours an altered PWL only when it is set before a run.
    lines += ["", ".control", "let vhalf = @vdd[dc] / 2", "let high90 = @vdd[dc] * 0.9", 'set vh = "$&vhalf"']
    lines.append(f"stop when time > {ns(write.rise)} when v(xdut.{core}was) > $vh")
    lines.append(f"tran 10p {ns(end)} 0 {ns(FINE_STEP)}")
    stops = (("write", f"v(xdut.{core}was) < $vh"),
             ("rise", f"time > {ns(read.rise)} when v(xdut.{core}wl{read_word}) > $vh"),
             ("sae", f"time > {ns(read.rise)} when v(xdut.{core}sae) > $vh"))
    for group, condition in stops:
        lines.append("delete all")
        lines.append(f"stop when {condition}")
        lines.append("resume")
        lines.append(f"let strike_{group} = time[length(time) - 1]")
        lines.append(f'set strike_{group} = "$&strike_{group}"')
    lines.append("delete all")

    # SECOND PASS, with every strike and its forced time points in place
    for group in ("write", "rise", "sae"):
        marks = []
        for index, offset in enumerate(MARKS):
            lines.append(f"let mark{index} = strike_{group} + {offset:.3e}")
            marks.append(f"$&mark{index} 0")
        lines.append(f"alter @vmark_{group}[pwl] = [ 0 0 {' '.join(marks)} ]")
        for word, bit, name, number in groups[group]:
            lines.append(f"alter @istrike{number}[exp] = [ {exp(1, f'$&strike_{group}')} ]")
    lines.append(f"tran 10p {ns(end)} 0 {ns(FINE_STEP)}")

    # FIGURES
    # the second pass is a plot of its own, so the strike times come back from their strings
    lines.append("")
    lines.append(f"let strike_hold = {HOLD_STRIKE:.4e}")
    for group in ("write", "rise", "sae"):
        lines.append(f"let strike_{group} = $strike_{group}")
    # charge delivered by each strike through its series source, and the least of them
    lines.append("let strike_charge = 1")
    for group, members in groups.items():
        for word, bit, name, number in members:
            lines.append(f"let end{number} = strike_{group} + 1e-9")
            lines.append(f"meas tran charge{number} integ i(vstrike{number}) from=$&strike_{group} to=$&end{number}")
            lines.append(f"let strike{number}_fc = charge{number} * 1e15")
            lines.append(f'echo "strike{number}_fc = $&strike{number}_fc"')
            lines.append(keep_min("strike_charge", f"charge{number}"))
    lines.append("let strike_charge_fc = strike_charge * 1e15")
    lines.append('echo "strike_charge_fc = $&strike_charge_fc"')
    for word, bit, name, number in groups["hold"]:
        lines.append(f"meas tran vg_hold{number} find v(xdut.{core}vg{word}) at={ns(HOLD_STRIKE)}")
        lines.append(f"let vg_hold{number}_mv = vg_hold{number} * 1000")
        lines.append(f'echo "vg_hold{number}_mv = $&vg_hold{number}_mv"')
        lines.append(f"let vg_drift{number}_mv = (vg_hold{number} - v(xdut.{core}vg{word})[0]) * 1000")
        lines.append(f'echo "vg_drift{number}_mv = $&vg_drift{number}_mv"')
    lines.append(crossing("wl_on", f"v(xdut.{core}wl{read_word})", "rise", read.rise))
    lines.append(crossing("sae_on", f"v(xdut.{core}sae)", "rise", read.rise))
    for index, group in enumerate(("rise", "sae")):
        at = f"strike_{group}"
        lines.append(f"let after_wl{index} = ({at} - wl_on) * 1e9")
        lines.append(f"let after_sae{index} = ({at} - sae_on) * 1e9")
        lines.append(f"let peak{index} = {at} + {STRIKE_PEAK:.3e}")
        lines.append(f"meas tran wl_peak{index} find v(xdut.{core}wl{read_word}) at=$&peak{index}")
        for word, bit, name, number in groups[group]:
            lines.append(f'echo "strike_wl{number}_ns = $&after_wl{index}"')
            lines.append(f'echo "strike_sae{number}_ns = $&after_sae{index}"')
            lines.append(f"let wl_strike{number}_mv = wl_peak{index} * 1000")
            lines.append(f'echo "wl_strike{number}_mv = $&wl_strike{number}_mv"')
    # WRITE
    # the unwritten words' low point on C, their VG peak, and the inner supply's return after WAS
    lines.append(crossing("was_on", f"v(xdut.{core}was)", "rise", write.rise))
    lines.append(crossing("was_off", f"v(xdut.{core}was)", "fall", write.rise))
    lines.append(crossing("wep_off", f"v(xdut.{core}wep)", "fall", write.rise))
    lines.append("let strike_was_ns = (strike_write - was_on) * 1e9")
    lines.append('echo "strike_was_ns = $&strike_was_ns"')
    lines.append("let was_width_ns = (was_off - was_on) * 1e9")
    lines.append('echo "was_width_ns = $&was_width_ns"')
    lines.append(f"meas tran vddc_struck find v(xdut.{core}xcol{collapsed[0]}.vddc) at=$&strike_write")
    lines.append("let vddc_at_strike_mv = vddc_struck * 1000")
    lines.append('echo "vddc_at_strike_mv = $&vddc_at_strike_mv"')
    window = f"from={ns(write.rise)} to={ns(read.rise)}"
    lines.append("let unwritten_c = 10")
    lines.append("let unwritten_vg = -1")
    for word in unwritten:
        for bit in collapsed:
            if pattern(word) >> bit & 1 and (word, bit) not in [(w, b) for w, b, _ in write_strikes]:
                lines.append(f"meas tran c_low{word}_{bit} min v({node(word, bit, 'c')}) {window}")
                lines.append(keep_min("unwritten_c", f"c_low{word}_{bit}"))
        lines.append(f"meas tran vg_high{word} max v(xdut.{core}vg{word}) {window}")
        lines.append(keep_max("unwritten_vg", f"vg_high{word}"))
    lines.append("let unwritten_c_mv = unwritten_c * 1000")
    lines.append('echo "unwritten_c_mv = $&unwritten_c_mv"')
    lines.append("let unwritten_vg_mv = unwritten_vg * 1000")
    lines.append('echo "unwritten_vg_mv = $&unwritten_vg_mv"')
    lines.append("let recovery_ns = 0")
    lines.append("let recovery_margin_ns = 10")
    for bit in collapsed[:2]:
        lines.append(f"meas tran vddc_back{bit} when v(xdut.{core}xcol{bit}.vddc)=$&high90 rise=1 from=$&was_on")
        lines.append(f"let back{bit}_ns = (vddc_back{bit} - was_off) * 1e9")
        lines.append(keep_max("recovery_ns", f"back{bit}_ns"))
        lines.append(f"let margin{bit}_ns = (wep_off - vddc_back{bit}) * 1e9")
        lines.append(keep_min("recovery_margin_ns", f"margin{bit}_ns"))
    lines.append('echo "vddc_recovery_ns = $&recovery_ns"')
    lines.append('echo "vddc_back_before_wep_ns = $&recovery_margin_ns"')
    stored = {complement: pattern(complement)}
    lines.append("let after_write_errors = 0")
    for bit in range(BITS):
        lines.append(f"meas tran aw{bit} find v(q{bit}) at={ns(read.rise + SAMPLE)}")
        lines.append(f"let after_write_errors = after_write_errors + abs((aw{bit} gt vhalf) - {stored[complement] >> bit & 1})")
    lines.append('echo "after_write_errors = $&after_write_errors"')

    # lowest level of each struck node, which shows that its strike landed
    for word, bit, name, number in strikes:
        if number < 4:
            window = f"from={ns(HOLD_STRIKE)} to={ns(HOLD_STRIKE + 0.5e-9)}"
        elif number >= 12:
            lines.append(f"let after{number} = strike_write + 0.5e-9")
            window = f"from=$&strike_write to=$&after{number}"
        else:
            at = "strike_rise" if number < 8 else "strike_sae"
            lines.append(f"let after{number} = {at} + 0.5e-9")
            window = f"from=$&{at} to=$&after{number}"
        lines.append(f"meas tran dip{number} min v({node(word, bit, name)}) {window}")
        lines.append(f"let dip{number}_mv = dip{number} * 1000")
        lines.append(f'echo "dip{number}_mv = $&dip{number}_mv"')
    # cells of the struck words whose stored value differs at the end of the run, 7.5 ns or more
    # after the last strike
    lines.append("let last = length(time) - 1")
    lines.append("let flips = 0")
    for word in unwritten:
        stored_word = pattern(word)
        for bit in range(BITS):
            value = stored_word >> bit & 1
            high, low = HIGH_NODES[value], HIGH_NODES[1 - value]
            wrong = " + ".join(f"(v({node(word, bit, lo)})[last] gt v({node(word, bit, hi)})[last])" for hi, lo in zip(high, low))
            lines.append(f"let flips = flips + (({wrong}) gt 0)")
    lines.append('echo "flips = $&flips"')
    lines += list(cost())
    lines += [".endc", ".end"]
    return lines


def leakage(settle=2e-6, window=1e-6):
    lines = ["leakage: the array in standby, footered and with VG tied to VSS",
             "* Generated by scripts/gen_benches.py; edit the script, not this file.",
             ".include ../cells/cell_quad.spice", ""]
    lines += ["VDDF VDDF 0 {vdd}", "VBLF VBLF 0 {vdd}", "VDDU VDDU 0 {vdd}", "VBLU VBLU 0 {vdd}", "VSS VSS 0 0", ""]
    lines.append("* The inner supplies VDDC and VDDD sit at VDD outside writes, so each array's cell supply feeds them.")
    word_lines = " ".join(["VSS"] * 4)
    off_pmos, footers, clamps, states = [], [], [], {"F": [], "U": []}
    for array, tied in (("F", False), ("U", True)):
        lines.append(f"* {'UNFOOTERED: VG of every word tied to VSS' if tied else 'FOOTERED: VG of every word floats on its footer'}")
        for bit in range(BITS):
            lines.append(f"XPRE{array}{bit} BL{array}{bit} BLB{array}{bit} VSS VBL{array} precharge")
            for quad in range(4):
                grounds = " ".join("VSS" if tied else f"VG{array}{quad * 4 + k}" for k in range(4))
                name = f"XQ{array}{bit}_{quad}"
                supply = f"VDD{array}"
                lines.append(f"{name} BL{array}{bit} BLB{array}{bit} {word_lines} {grounds} {supply} {supply} {supply} VSS cell_quad")
                for k in range(4):
                    word = quad * 4 + k
                    value = pattern(word) >> bit & 1
                    cell = f"{name.lower()}.x{k}"
                    states[array].append((cell, value))
                    if not tied:
                        footers.append(f"@m.{name.lower()}.xf{k}.msky130_fd_pr__nfet_01v8[id]")
                        clamps.append(f"@m.{name.lower()}.xc{k}.msky130_fd_pr__nfet_01v8[id]")
                        off_pmos += [f"@m.{cell}.{device}.msky130_fd_pr__pfet_01v8[id]" for device in (("xp2", "xp4") if value else ("xp1", "xp3"))]
        lines.append("")
    lines.append("* STORED DATA: the same words as the retention bench, set on the high nodes only. The low nodes follow")
    lines.append("* VG through the on pull-downs, so the operating point solves VG at its settled standby level, and")
    lines.append("* the transient checks that it stays there.")
    for array, cells in states.items():
        nodes = (f"{cell}.{n}" for cell, value in cells for n in HIGH_NODES[value])
        lines += list(hold_at_op(nodes, supply=f"VDD{array}", prefix=f"BHOLD{array}"))
    lines.append("")
    saves = ["i(vddf)", "i(vblf)", "i(vddu)", "i(vblu)"] + [f"v(vgf{k})" for k in range(WORDS)] + footers + clamps + off_pmos
    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))
    start, end = settle - window, settle - 10e-9
    lines += ["", f".tran 1n {ns(settle)} 0 100n", "", ".control", "run"]
    for source in ("vddf", "vblf", "vddu", "vblu"):
        lines.append(f"meas tran {source}_avg avg i({source}) from={ns(start)} to={ns(end)}")
    lines.append("let array_ua = -1e6 * (vddf_avg + vblf_avg)")
    lines.append("let unfootered_ua = -1e6 * (vddu_avg + vblu_avg)")
    lines.append("let cell_supply_ua = -1e6 * vddf_avg")
    lines.append("let bitline_ua = -1e6 * vblf_avg")
    for name in ("array_ua", "unfootered_ua", "cell_supply_ua", "bitline_ua"):
        lines.append(f'echo "{name} = $&{name}"')
    for label, prefix, devices in (("footer_ua", "f", footers), ("clamp_ua", "c", clamps), ("off_pmos_ua", "p", off_pmos)):
        lines.append(f"let {label} = 0")
        for number, device in enumerate(devices):
            lines.append(f"meas tran {prefix}{number} find {device} at={ns(end)}")
            lines.append(f"let {label} = {label} + 1e6 * abs({prefix}{number})")
        lines.append(f'echo "{label} = $&{label}"')
    lines.append("let vg_standby = -1")
    lines.append("let vg_drift = 0")
    for k in range(WORDS):
        lines.append(f"meas tran vg{k} find v(vgf{k}) at={ns(end)}")
        lines.append(f"meas tran vge{k} find v(vgf{k}) at={ns(start)}")
        lines.append(keep_max("vg_standby", f"vg{k}"))
        lines.append(keep_max("vg_drift", f"abs(vg{k} - vge{k})"))
    lines.append("let vg_standby_mv = vg_standby * 1000")
    lines.append("let vg_drift_mv = vg_drift * 1000")
    lines.append('echo "vg_standby_mv = $&vg_standby_mv"')
    lines.append('echo "vg_drift_mv = $&vg_drift_mv"')
    lines += [".endc", ".end"]
    return lines


def word_read():
    """One word read from its settled standby VG, through the decoder's driver, on 16 column slices."""
    target = 3                 # the slice's last word is read, the other three hold data
    lines = ["word_read: one word read from its settled standby VG, 16 column slices, word line from the decoder's driver",
             "* Generated by scripts/gen_benches.py; edit the script, not this file.",
             ".include ../cells/cell_quad.spice", ".include ../cells/quad_wires.spice", ".include ../cells/column_slice.spice", "",
             "VDD VDD 0 {vdd}", "VSS VSS 0 0", ""]
    lines.append("* DRIVE")
    lines.append("* PRE_N rises just ahead of the word line and falls once it is down, as in a read of the")
    lines.append("* macro. The 1.23 ns source pulse holds the word line about 1.38 ns at 50% at ss_n40C_1v62,")
    lines.append("* the read bench's wl_width_ns there, because the word line falls more slowly than it rises.")
    lines.append("VPRE PREIN 0 PWL(0 0 1.00n 0 1.05n {vdd} 3.23n {vdd} 3.28n 0)")
    lines.append("VWL WLIN 0 PWL(0 0 1.15n 0 1.20n {vdd} 2.38n {vdd} 2.43n 0)")
    lines.append(f"XBPRE PREIN VSS VSS VDD VDD PRE_N {HD}buf_8")
    lines.append(f"XBWL WLIN VSS VSS VDD VDD ROW {HD}buf_2")
    lines += ["", "* WORD LINE: the row NAND with its other input high, then the decoder's driver"]
    lines.append("XNAND ROW VDD WLB VDD VSS row_decoder_nand2")
    lines.append("XDRV WLB WL VDD VSS row_decoder_driver")
    lines += ["", "* COLUMNS", "* WEP, D and SAE are low, so the write drivers hold VDDC and VDDD at VDD."]
    words = " ".join("WL" if k == target else "VSS" for k in range(4))
    for bit in range(BITS):
        lines.append(f"XS{bit} BL{bit} BLB{bit} VDDC{bit} VDDD{bit} {words} VG0 VG1 VG2 VG3 PRE_N VSS VSS VSS VSS Q{bit} VDD VSS column_slice")
    lines += ["", "* REST OF EACH BITLINE",
              "* The other 12 cells of a column add their off access devices, whose far side holds 1 on BL",
              "* and 0 on BLB, and three quads of wire."]
    for bit in range(BITS):
        for cell in range(WORDS - 4):
            lines.append(f"XOBL{bit}_{cell} BL{bit} VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38")
            lines.append(f"XOBB{bit}_{cell} BLB{bit} VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38")
        for quad in range(1, 4):
            lines.append(f"XW{bit}_{quad} BL{bit} BLB{bit} VDDC{bit} VDDD{bit} {' '.join(['VSS'] * 9)} quad_wires")
    lines += ["", "* STORED DATA",
              "* Every cell sends the same read current into VG whatever it holds. The read word holds 0",
              "* and the others hold 1, so their high nodes face the falling bitline. Only high nodes are held,",
              "* in the operating point alone, so the low nodes and every VG settle there at their standby level."]
    cells = [(bit, k) for bit in range(BITS) for k in range(4)]
    def node(bit, k, name):
        return f"xs{bit}.xquad.x{k}.{name}"
    for bit in range(BITS):
        high = [node(bit, k, n) for k in range(4) for n in HIGH_NODES[0 if k == target else 1]]
        lines += list(hold_at_op(high, prefix=f"BHOLD{bit}_"))
    saves = ["v(vdd)", "v(wl)", "v(pre_n)", f"v(vg{target})"] + [f"v({node(bit, k, n)})" for bit, k in cells for n in "abcd"]
    lines.append("")
    for start in range(0, len(saves), 12):
        lines.append(".save " + " ".join(saves[start:start + 12]))
    lines += ["", ".tran 5p 5.5n 0 10p", "", ".control", "run", "let vhalf = v(vdd)[0] / 2", "let last = length(time) - 1"]
    lines.append("* read window: from the release of precharge to its return")
    for name, signal, edge in (("pre_off", "pre_n", "rise"), ("pre_on", "pre_n", "fall"), ("wl_on", "wl", "rise"), ("wl_off", "wl", "fall")):
        lines.append(f"meas tran {name} when v({signal})=$&vhalf {edge}=1")
    lines.append("let wl_width_ns = (wl_off - wl_on) * 1e9")
    lines.append('echo "wl_width_ns = $&wl_width_ns"')
    lines.append(f"meas tran vg_peak max v(vg{target}) from=$&pre_off to=$&pre_on")
    lines.append("let vg_peak_mv = vg_peak * 1000")
    lines.append('echo "vg_peak_mv = $&vg_peak_mv"')
    lines.append("* highest low storage node of the read word")
    lines.append("let low_node_max = 0")
    for bit in range(BITS):
        for n in HIGH_NODES[1]:
            lines.append(f"meas tran low_{n}{bit} max v({node(bit, target, n)}) from=$&pre_off to=$&pre_on")
            lines.append(keep_max("low_node_max", f"low_{n}{bit}"))
    lines.append("let low_node_max_mv = low_node_max * 1000")
    lines.append('echo "low_node_max_mv = $&low_node_max_mv"')
    lines.append("* cells whose stored value differs at the end of the run")
    lines.append("let flips = 0")
    for bit, k in cells:
        value = 0 if k == target else 1
        high, low = HIGH_NODES[value], HIGH_NODES[1 - value]
        wrong = " + ".join(f"(v({node(bit, k, lo)})[last] gt v({node(bit, k, hi)})[last])" for lo, hi in zip(low, high))
        lines.append(f"let flips = flips + (({wrong}) gt 0)")
    lines.append('echo "flips = $&flips"')
    lines += [".endc", ".end"]
    return lines


def standby(settle=2e-6, window=1e-6):
    """The whole macro parked with its data, from its standby operating point, each branch on its own source."""
    core = ""
    lines = list(header("standby: the whole macro parked with CLK and CE low, all 16 words holding data", split=True))
    lines.append("* PARKED INPUTS, through the same kit buffers as the clocked benches")
    for name in ["CLK", "CE", "WE", *(f"A{i}" for i in range(ADDRESS)), *(f"D{i}" for i in range(BITS))]:
        lines.append(f"V{name} {name}_SRC 0 0")
        lines.append(f"XB{name} {name}_SRC VSS VSS VDD VDD {name}_PIN {HD}buf_2")
    lines.append("")
    lines.append("* STORED DATA: every word holds its pattern, held on its high nodes in the operating point only,")
    lines.append("* so the operating point solves each VG at its settled standby level. Words 0 to 3 are the drawn")
    lines.append("* slice's cells, whose nodes carry the extracted names.")
    lines += list(hold_at_op(high_nodes(core, range(WORDS))))
    lines.append("")
    supplies = [f"v{branch.lower()}" for branch in BRANCHES]
    saves = [f"i({source})" for source in supplies] + [f"v(xdut.{core}vg{k})" for k in range(WORDS)]
    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))
    start, middle, end = settle - window, settle - window / 2, settle - 10e-9
    lines += ["", f".tran 1n {ns(settle)} 0 100n", "", ".control", "run"]
    # supply current of each branch over the window, and of the whole macro over each half of it
    lines.append("let standby = 0")
    lines.append("let early = 0")
    lines.append("let late = 0")
    for branch, source in zip(BRANCHES, supplies):
        label = branch.lower().replace("vdd_", "")
        lines.append(f"meas tran {label}_avg avg i({source}) from={ns(start)} to={ns(end)}")
        lines.append(f"meas tran {label}_early avg i({source}) from={ns(start)} to={ns(middle)}")
        lines.append(f"meas tran {label}_late avg i({source}) from={ns(middle)} to={ns(end)}")
        lines.append(f"let {label}_ua = -1e6 * {label}_avg")
        lines.append(f'echo "{label}_ua = $&{label}_ua"')
        lines.append(f"let standby = standby + {label}_ua")
        lines.append(f"let early = early - 1e6 * {label}_early")
        lines.append(f"let late = late - 1e6 * {label}_late")
    lines.append('echo "standby_ua = $&standby"')
    lines.append("let standby_drift_ua = abs(late - early)")
    lines.append('echo "standby_drift_ua = $&standby_drift_ua"')
    lines += list(highest_vg(core, end))
    lines += list(cost())
    lines += [".endc", ".end"]
    return lines


def write_files():
    for name, lines in (("retention", retention()), ("read", read()), ("seu", seu()), ("leakage", leakage()),
                        ("word_read", word_read()), ("standby", standby())):
        (ROOT / f"benches/{name}.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_files()
