#!/usr/bin/env python3
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

from gen_benches import FINE_STEP, WL_ON, bypass, high_nodes, hold_at_op, loads, macro  # noqa: E402
from model import Signoff, body, net_capacitance  # noqa: E402
from qcrit import Failure, Pipe, connect  # noqa: E402

HD = "sky130_fd_sc_hd__"
BITS, ADDRESS, WORD = 16, 4, 15
EDGE = 100e-12                  # source edges, shaped by the kit buffers in front of every pin
PUSH_OUT = 1.10                 # a capture may be this much slower than with relaxed data
PRECHARGED = 0.9                # share of VDD on both bitlines when the next word line rises

# INPUT REGISTERS: source edges every CYCLE, relaxed changes half a cycle from an edge
CYCLE = 2.5e-9
FIRST = 1e-9
INPUT_STEPS = 8
SETUP_BRACKET = (-1.0e-9, 0.6e-9)     # data change before the CLK edge: fails, passes
HOLD_BRACKET = (-0.6e-9, 1.0e-9)      # data change after the CLK edge: fails, passes

# WHOLE MACRO: word 15 holds 0xFFFF, then write 0, read, write 1, read, and the edge of an idle cycle
START = 2e-9
RELAXED_PERIOD, RELAXED_HIGH = 8e-9, 4e-9
LOW_PHASE = RELAXED_PERIOD - RELAXED_HIGH       # held while the high phase is bisected
PERIOD_BRACKET = (1.5e-9, RELAXED_PERIOD)
HIGH_BRACKET = (0.5e-9, RELAXED_HIGH)
PERIOD_STEPS, HIGH_STEPS = 7, 6
HOLD_CLEAR = 1e-9               # inputs move at the falling edge, and never sooner than this after the rising one
SHORT_READ = 0.5e-9             # the W6 read's high phase ends this long before CLK to SAE


# SESSIONS

class Session(Pipe):
    def __init__(self, folder, label, deck):
        self.folder, self.runs = folder, 0
        super().__init__(folder, label, folder / f"{label}.sp", deck, ["set wr_singlescale", "set wr_vecnames"])

    def run(self, sources, end, probes):
        """One transient with the given PWL points on each source; returns the probes' waveforms."""
        self.runs += 1
        data = self.folder / f"{self.label}_{self.runs}.txt"
        commands = [f"alter @{name.lower()}[pwl] = [ {' '.join(f'{value:.6e}' for point in points for value in point)} ]"
                    for name, points in sources.items()]
        commands += [f"tran 1p {end:.6e} 0 {FINE_STEP:.1e}", f"wrdata {data.name} " + " ".join(probes), "destroy all"]
        self.ask(commands)
        return waves(data, probes)


def closed(lines, probes):
    """The deck's text, saving only the probes."""
    lines = lines + [".save " + " ".join(probes[start:start + 12]) for start in range(0, len(probes), 12)]
    return "\n".join(lines + [".end"]) + "\n"


def waves(path, probes):
    if not path.exists():
        raise Failure(f"ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    columns = rows[0].split()
    if len(columns) != len(probes) + 1:
        raise Failure(f"{path.name} holds {len(columns) - 1} vectors against {len(probes)} asked")
    table = [[float(value) for value in row.split()] for row in rows[1:] if row.strip()]
    if len(table) < 10 or any(len(row) != len(columns) for row in table):
        raise Failure(f"{path.name} is short or ragged")
    time = [row[0] for row in table]
    return time, {probe.lower(): [row[index + 1] for row in table] for index, probe in enumerate(probes)}


# WAVEFORMS

def crossings(time, values, level, start=float("-inf"), end=float("inf")):
    """(time, +1 rising or -1 falling) at each crossing of level between start and end."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0) or time[index] < start or time[index - 1] > end:
            continue
        at = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        if start <= at <= end:
            found.append((at, 1 if after >= 0 else -1))
    return found


def first_rise(time, values, level, start, end=float("inf")):
    rising = [at for at, direction in crossings(time, values, level, start, end) if direction > 0]
    return rising[0] if rising else None


def value_at(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise Failure(f"no point at {at * 1e9:.3f} ns")


def pwl(changes, vdd):
    """PWL points from (time, level) steps, each edge EDGE long; times must rise."""
    points, level = [(0.0, changes[0][1] * vdd)], changes[0][1]
    for at, new in changes[1:]:
        if new == level:
            continue
        if at <= points[-1][0]:
            raise Failure(f"input edges overlap at {at * 1e9:.3f} ns")
        points += [(at, level * vdd), (at + EDGE, new * vdd)]
        level = new
    return points


class Search:
    """Bisection by a fixed count of steps between a failing and a passing value."""

    def __init__(self, name, bracket, steps):
        self.name, self.failing, self.passing, self.steps = name, bracket[0], bracket[1], steps
        self.passed = None          # what was recorded at the last passing step
        self.failed = False

    def middle(self):
        return (self.failing + self.passing) / 2

    def record(self, passed, detail=None):
        if passed:
            self.passing, self.passed = self.middle(), detail
        else:
            self.failing, self.failed = self.middle(), True

    def result(self):
        if self.passed is None:
            raise Failure(f"{self.name}: no step passed, so {self.passing * 1e9:.3f} ns is not shown to pass")
        if not self.failed:
            raise Failure(f"{self.name}: every step passed, so the bracket's failing end is not shown to fail")
        return self.passing


def report(name, value):
    print(f"{name} = {value:.4f}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench(Signoff):
    def __init__(self):
        super().__init__()
        self.cells = pathlib.Path(self.netlist).read_text()
        _, self.slice_lines = body(self.cells, "column_slice")
        self.extracted = not any(line.split()[-1].lower() == "cell_quad" for line in self.slice_lines)


# INPUT REGISTERS
# Four lanes, each a copy of the macro's input paths behind its own pin buffers: the clock buffer
# and every CLKI load in control, the 22 registers, the data clock gate with its wire, and the
# register outputs' loads (control, the decoder's gates, each column's write driver and D wire).
# Lanes 1 and 2 hold WE high and move CE, A and D, rising in one and falling in the other.
# Lanes 3 and 4 move WE, into a write and into a read. Each source edge is CYCLE apart.
# Edge 0 primes D_Q, edges 1 and 3 set the opposite value, edge 2 is the setup test and edge 4 the hold test.
# In lane 3 a failed write at edge 2 would leave D_Q unknown at edge 4, so the even data bits show
# the write at edge 2 and the odd ones, written with their own value there, show the write at edge 4.

LANES = (1, 2, 3, 4)
GROUPS = {"ce": ["CE"], "a": [f"A{i}" for i in range(ADDRESS)], "d": [f"D{i}" for i in range(BITS)], "we": ["WE"]}
PINS = ["CE", "WE"] + GROUPS["a"] + GROUPS["d"]


def edge(number):
    return FIRST + number * CYCLE


def tested(lane, pin):
    """The value a lane's pin carries at the test edges (1 or 0)."""
    if pin == "WE":
        return 1 if lane in (1, 2, 3) else 0
    if pin == "CE":
        return 1 if lane in (1, 3, 4) else 0
    index = int(pin[1:])
    value = 1 - index % 2
    return value if lane in (1, 3, 4) else 1 - value


def lane_changes(lane, pin, setup, hold):
    """(time, level) steps of one pin; setup and hold are the test offsets of its group in this lane."""
    half = CYCLE / 2
    value = tested(lane, pin)
    if lane in (1, 2) and pin != "WE":
        # 1-V through edges 0 and 1, V at edge 2 (setup test), 1-V at edge 3, V at edge 4 (hold test)
        return [(0.0, 1 - value), (edge(2) - setup, value), (edge(2) + half, 1 - value),
                (edge(3) + half, value), (edge(4) + hold, 1 - value)]
    if lane in (1, 2):
        return [(0.0, 1)]
    if pin == "CE":
        return [(0.0, 1)]
    if pin.startswith("A"):
        return [(0.0, 0)]
    if pin == "WE" and lane == 3:
        # write, read, write (setup test), read, write (hold test)
        return [(0.0, 1), (edge(0) + half, 0), (edge(2) - setup, 1), (edge(2) + half, 0),
                (edge(3) + half, 1), (edge(4) + hold, 0)]
    if pin == "WE":
        # write, write, read (setup test), write, read (hold test)
        return [(0.0, 1), (edge(2) - setup, 0), (edge(2) + half, 1), (edge(3) + half, 0), (edge(4) + hold, 1)]
    # D in the WE lanes: a value that differs from D_Q at the test edges where the bit is judged
    if lane == 3 and int(pin[1:]) % 2 == 0:
        return [(0.0, value), (edge(0) + half, 1 - value)]
    if lane == 3:
        return [(0.0, value), (edge(2) + half, 1 - value)]
    return [(0.0, value), (edge(0) + half, 1 - value), (edge(1) + half, value), (edge(3) + half, 1 - value)]


def d_expected(lane, pin, number):
    """D_Q of a WE lane after edge number, or None where it depends on the test at edge 2."""
    value = tested(lane, pin)
    if lane == 3 and int(pin[1:]) % 2 == 0:
        return {0: value, 1: value, 2: 1 - value}.get(number)
    if lane == 3:
        return {0: value, 1: value, 2: value, 3: value, 4: 1 - value}[number]
    return {0: value, 1: 1 - value, 2: 1 - value, 3: value, 4: value}[number]


class Inputs:
    def __init__(self, bench):
        self.bench = bench
        core_ports, core = body((ROOT / "cells/achquad.spice").read_text(), "achquad_core")
        driver_ports, _ = body(bench.cells, "write_driver")
        wire = net_capacitance(bench.slice_lines, "D") if bench.extracted else 0.0
        kept = []
        for line in core:
            fields = line.split()
            model = fields[-1].lower()
            if fields[0][0] in "cC":
                kept.append(line)
            elif model in (f"{HD}dfxtp_1", f"{HD}dlclkp_2", f"{HD}inv_2", "control", "row_decoder"):
                nets = {"VDD_REG": "VDD", "VDD_CTRL": "VDD", "VDD_ROW": "VDD"}
                if model == "control":
                    nets.update({"SAE": "VSS", "RWL": "VSS"})
                if model == "row_decoder":
                    nets["WLEN"] = "VSS"
                kept.append(" ".join([fields[0]] + [nets.get(field.upper(), field) for field in fields[1:]]))
        if sum(1 for line in kept if line.split()[-1].lower() == f"{HD}dfxtp_1") != 6 + BITS:
            raise Failure("achquad_core does not hold the 22 input registers this bench expects")
        for bit in range(BITS):
            nets = {"BL": "VDD", "BLB": "VDD", "D": f"D{bit}_Q", "WEP": "VSS", "WAS": "VSS",
                    "VDDC": f"VDDC{bit}", "VDDD": f"VDDD{bit}", "VDD": "VDD", "VSS": "VSS"}
            kept.append(f"XWD{bit} {connect(driver_ports, nets, 'write_driver')} write_driver")
            if wire:
                kept.append(f"CWD{bit} D{bit}_Q VSS {wire:.4e}")
        self.wire = wire
        pins = [port for port in core_ports if not port.startswith("Q") and not port.startswith("VDD") and port != "VSS"]
        if sorted(pins) != sorted(["CLK"] + PINS):
            raise Failure(f"achquad_core's inputs are {' '.join(pins)}")
        self.pins = pins
        self.subckt = [f".subckt input_paths {' '.join(pins)} VDD VSS", *kept, ".ends"]

    def deck(self):
        vdd = self.bench.vdd
        lines = ["input registers of achquad, four lanes", f".include {self.bench.header}", f".include {self.bench.netlist}",
                 f".include {ROOT}/cells/control.spice", "VDD VDD 0 {vdd}", "VSS VSS 0 0", "", *self.subckt, ""]
        clock = [(0.0, 0)] + [(edge(number) + offset, level) for number in range(5)
                              for offset, level in ((0.0, 1), (CYCLE / 2, 0))]
        lines.append(f"VCLK CLK_SRC 0 PWL({' '.join(f'{value:.6e}' for point in pwl(clock, vdd) for value in point)})")
        for lane in LANES:
            lines.append(f"XBCLK{lane} CLK_SRC VSS VSS VDD VDD L{lane}_CLK {HD}buf_2")
            for pin in PINS:
                lines.append(f"V{lane}_{pin} L{lane}_{pin}_SRC 0 PWL(0 0 1 0)")
                lines.append(f"XB{lane}_{pin} L{lane}_{pin}_SRC VSS VSS VDD VDD L{lane}_{pin} {HD}buf_2")
            lines.append(f"XL{lane} {' '.join(f'L{lane}_{pin}' for pin in self.pins)} VDD VSS input_paths")
        return closed(lines, self.probes())

    def probes(self):
        probes = []
        for lane in LANES:
            probes += [f"v(l{lane}_clk)", f"v(xl{lane}.clki)", f"v(xl{lane}.clkd)"]
            probes += [f"v(l{lane}_{pin.lower()})" for pin in PINS]
            probes += [f"v(xl{lane}.{pin.lower()}_q)" for pin in PINS]
        return probes

    def sources(self, offsets):
        """offsets[(group, lane)] = (setup, hold) source offsets."""
        sources = {}
        for lane in LANES:
            for pin in PINS:
                group = next(name for name, pins in GROUPS.items() if pin in pins)
                setup, hold = offsets.get((group, lane), (CYCLE / 2, CYCLE / 2))
                sources[f"v{lane}_{pin}"] = pwl(lane_changes(lane, pin, setup, hold), self.bench.vdd)
        return sources

    # JUDGING

    def judge(self, time, wave, group, lane, number, reference=None):
        """Capture delays at edge number, or None where the lane's registers did not capture as meant.

        Delays run from each register's own clock (CLKI, or CLKD for the data registers of lanes 1
        and 2) to its output. Returned with the pin-referred offset of each pin's last change.
        """
        half, vdd = self.bench.half, self.bench.vdd
        window = (edge(number), edge(number) + CYCLE)
        clock = first_rise(time, wave[f"v(l{lane}_clk)"], half, *window)
        clki = first_rise(time, wave[f"v(xl{lane}.clki)"], half, *window)
        if clock is None or clki is None:
            raise Failure(f"lane {lane} has no clock edge {number}")
        registers = [f"{pin.lower()}_q" for pin in GROUPS[group]]
        if group == "we":
            registers += [f"{pin.lower()}_q" for pin in GROUPS["d"]]
        delays = {}
        for register in registers:
            pin = register[:-2].upper()
            values = wave[f"v(xl{lane}.{register})"]
            own = clki
            if pin.startswith("D") and group != "we":
                own = first_rise(time, wave[f"v(xl{lane}.clkd)"], half, *window)
                if own is None:
                    return None
            if group == "we" and pin.startswith("D"):
                expected = d_expected(lane, pin, number)
                if expected is None:
                    continue
                moves = expected != d_expected(lane, pin, number - 1)
            else:
                expected = tested(lane, pin)
                moves = True
            settled = value_at(time, values, window[1] - 10e-12)
            if abs(settled - expected * vdd) > 0.1 * vdd:
                return None
            found = crossings(time, values, half, *window)
            if not moves:
                if found:
                    return None
                continue
            if not found:
                return None
            delays[register] = found[-1][0] - own
            if reference is not None and delays[register] > PUSH_OUT * reference[register]:
                return None
        return delays, clock

    def offset(self, time, wave, group, lane, number, clock):
        """Largest pin-referred offset of the group's pins: setup before edge 2, hold after edge 4."""
        worst = float("-inf")
        for pin in GROUPS[group]:
            values = wave[f"v(l{lane}_{pin.lower()})"]
            if number == 2:
                window = (edge(2) - SETUP_BRACKET[1] - 0.2e-9, edge(2) - SETUP_BRACKET[0] + 0.2e-9)
                found = [at for at, _ in crossings(time, values, self.bench.half, *window)]
                if len(found) != 1:
                    raise Failure(f"lane {lane} pin {pin} crosses {len(found)} times before edge 2")
                worst = max(worst, clock - found[0])
            else:
                window = (edge(4) + HOLD_BRACKET[0] - 0.15e-9, edge(5))
                found = [at for at, _ in crossings(time, values, self.bench.half, *window)]
                if len(found) != 1:
                    raise Failure(f"lane {lane} pin {pin} crosses {len(found)} times after edge 4")
                worst = max(worst, found[0] - clock)
        return worst


def inputs(bench):
    paths = Inputs(bench)
    session = Session(bench.folder, "inputs", paths.deck())
    probes = paths.probes()
    end = edge(5)
    cases = [(group, lane) for group in ("ce", "a", "d") for lane in (1, 2)] + [("we", 3), ("we", 4)]

    # REFERENCE: every change half a cycle from the edges
    time, wave = session.run(paths.sources({}), end, probes)
    reference = {}
    for group, lane in cases:
        for number in (2, 4):
            judged = paths.judge(time, wave, group, lane, number)
            if judged is None:
                raise Failure(f"{group} in lane {lane} fails edge {number} with relaxed data; see inputs.log")
            reference[(group, lane, number)] = judged[0]
    clki = [first_rise(time, wave[f"v(xl1.clki)"], bench.half, edge(2)) - first_rise(time, wave["v(l1_clk)"], bench.half, edge(2))]
    clkd = [first_rise(time, wave[f"v(xl1.clkd)"], bench.half, edge(2)) - first_rise(time, wave["v(l1_clk)"], bench.half, edge(2))]
    own = min(delay for (group, lane, number), delays in reference.items() if group in ("ce", "a") for delay in delays.values())

    # BISECTION: every case moves its own pins in the same run
    searches = {}
    for group, lane in cases:
        searches[(group, lane, "setup")] = Search(f"{group} setup, lane {lane}", SETUP_BRACKET, INPUT_STEPS)
        searches[(group, lane, "hold")] = Search(f"{group} hold, lane {lane}", HOLD_BRACKET, INPUT_STEPS)
    for _ in range(INPUT_STEPS):
        offsets = {(group, lane): (searches[(group, lane, "setup")].middle(), searches[(group, lane, "hold")].middle())
                   for group, lane in cases}
        time, wave = session.run(paths.sources(offsets), end, probes)
        for group, lane in cases:
            for kind, number in (("setup", 2), ("hold", 4)):
                judged = paths.judge(time, wave, group, lane, number, reference[(group, lane, number)])
                detail = paths.offset(time, wave, group, lane, number, judged[1]) if judged else None
                searches[(group, lane, kind)].record(judged is not None, detail)
    session.close()

    figures = {}
    for group in GROUPS:
        for kind, bracket in (("setup", SETUP_BRACKET), ("hold", HOLD_BRACKET)):
            found = [search for (name, _, which), search in searches.items() if name == group and which == kind]
            for search in found:
                search.result()
            figures[f"{kind}_{group}_ns"] = max(search.passed for search in found) * 1e9
    figures["clk_to_clki_ns"] = clki[0] * 1e9
    figures["clk_to_clkd_ns"] = clkd[0] * 1e9
    figures["register_clk_to_q_ns"] = own * 1e9
    figures["d_write_wire_ff"] = paths.wire * 1e15
    return figures


# WHOLE MACRO

class Access:
    def __init__(self, kind, data, period, high):
        self.kind, self.data, self.period, self.high = kind, data, period, high


def sequence(period, high, read_high=None):
    """Write 0, read, write 1, read, twice, with an idle cycle after each pair, the reads at read_high if given.

    The dummy address toggle flips every cycle, so the idle cycle between the pairs puts the second
    pair's reads on the other phase, which settles later in one of the two.
    """
    pair = [("write", 0x0000), ("read", None), ("write", 0xFFFF), ("read", None), ("idle", None)]
    kinds = pair * 2
    return [Access(kind, data, period, read_high if kind == "read" and read_high else high) for kind, data in kinds]


def macro_changes(cycles):
    """(time, level) steps of every pin, and the rising edge of each cycle at the source."""
    rises, time = [], START
    for cycle in cycles:
        rises.append(time)
        time += cycle.period
    steps = {name: [] for name in ["CLK", "CE", "WE", *(f"A{i}" for i in range(ADDRESS)), *(f"D{i}" for i in range(BITS))]}
    steps["CLK"].append((0.0, 0))
    data = 0
    for number, (cycle, rise) in enumerate(zip(cycles, rises)):
        if number == 0:
            change = 0.0
        else:
            before = cycles[number - 1]
            change = rises[number - 1] + max(before.high, HOLD_CLEAR)
            if change > rise - 0.5e-9:
                raise Failure(f"cycle {number} leaves its inputs under 0.5 ns of setup")
        active = cycle.kind != "idle"
        steps["CE"].append((change, int(active)))
        steps["WE"].append((change, int(cycle.kind == "write")))
        for i in range(ADDRESS):
            steps[f"A{i}"].append((change, WORD >> i & 1))
        if cycle.kind == "write":
            data = cycle.data
        for i in range(BITS):
            steps[f"D{i}"].append((change, data >> i & 1))
        steps["CLK"] += [(rise, 1), (rise + cycle.high, 0)]
    return steps, rises, rises[-1] + 0.3e-9


class Macro:
    def __init__(self, bench):
        self.bench = bench
        self.core = "xdut.xcore."

    def deck(self):
        lines = ["achquad: clock period and high phase, whole macro", f".include {self.bench.header}", f".include {self.bench.netlist}"]
        lines += [f".include {ROOT}/cells/{name}.spice" for name in ("achquad", "control", "column", "cell_quad", "quad_wires")]
        lines += ["", *bypass(), "", "VDD VDD 0 {vdd}", "VSS VSS 0 0", "", *macro(), "", *loads(), ""]
        steps, _, _ = macro_changes(sequence(RELAXED_PERIOD, RELAXED_HIGH))
        for name in steps:
            lines.append(f"V{name} {name}_SRC 0 PWL(0 0 1 0)")
            lines.append(f"XB{name} {name}_SRC VSS VSS VDD VDD {name}_PIN {HD}buf_2")
        lines.append("* word 15 holds 0xFFFF, so the first write flips every bit")
        lines += hold_at_op(high_nodes("xcore.", [WORD], lambda word: 0xFFFF))
        lines.append("* Q starts high, so the first read, of 0x0000, shows a change. The output latch is bistable")
        lines.append("* and the operating point may settle it either way, so its Q node is held there.")
        lines += hold_at_op([f"xdut.xcore.qi{bit}" for bit in range(BITS)], prefix="BQHOLD")
        return closed(lines, self.probes())

    def probes(self):
        core = self.core
        probes = ["v(clk_pin)", f"v({core}sae)", f"v({core}pre_n)"] + [f"v(q{bit})" for bit in range(BITS)]
        probes += [f"v({core}wl{word})" for word in range(16)]
        probes += [f"v({core}xcol{bit}.{line})" for bit in range(BITS) for line in ("bl", "blb")]
        return probes

    def run(self, session, cycles):
        steps, rises, end = macro_changes(cycles)
        sources = {f"v{name.lower()}": pwl(changes, self.bench.vdd) for name, changes in steps.items()}
        time, wave = session.run(sources, end, self.probes())
        return self.judge(time, wave, cycles, rises)

    def judge(self, time, wave, cycles, rises):
        """Failures of one run, by kind, and the timing of its reads."""
        core, half, vdd = self.core, self.bench.half, self.bench.vdd
        clock = [first_rise(time, wave["v(clk_pin)"], half, rise, rise + min(cycle.high, 0.3e-9)) for rise, cycle in zip(rises, cycles)]
        if None in clock:
            raise Failure("a CLK edge is missing at the pin")
        falls = [[at for at, direction in crossings(time, wave["v(clk_pin)"], half, rise, rise + cycle.high + 0.5e-9)
                  if direction < 0] for rise, cycle in zip(clock[:-1], cycles[:-1])]
        if not all(falls):
            raise Failure("a falling CLK edge is missing at the pin")
        high = [fall[0] - rise for fall, rise in zip(falls, clock)]
        start = [value_at(time, wave[f"v(q{bit})"], clock[0]) for bit in range(BITS)]
        if min(start) < 0.9 * vdd:
            raise Failure("Q did not power up high, so the first read cannot show a change")
        failures, reads = [], []
        stored = None
        for number, cycle in enumerate(cycles):
            if cycle.kind == "write":
                stored = cycle.data
            if cycle.kind != "read":
                continue
            sample = clock[number + 1]
            wrong = 0
            for bit in range(BITS):
                level = value_at(time, wave[f"v(q{bit})"], sample)
                target = (stored >> bit & 1) * vdd
                wrong += abs(level - target) > 0.1 * vdd
            sae = first_rise(time, wave[f"v({core}sae)"], half, clock[number], sample)
            reads.append({"errors": wrong, "sae": None if sae is None else sae - clock[number]})
            if wrong:
                failures.append(f"read {number}: {wrong} bits of Q wrong at the next edge")

        # PRECHARGE: both bitlines of every column high when the next word line rises
        lowest = vdd
        for number in range(1, len(cycles)):
            if cycles[number].kind == "idle":
                continue
            rise = first_rise(time, wave[f"v({core}wl{WORD})"], WL_ON, clock[number])
            if rise is None or (number + 1 < len(cycles) and rise > clock[number + 1]):
                failures.append(f"cycle {number}: word line {WORD} does not rise")
                continue
            for bit in range(BITS):
                for line in ("bl", "blb"):
                    lowest = min(lowest, value_at(time, wave[f"v({core}xcol{bit}.{line})"], rise))
        if lowest < PRECHARGED * vdd:
            failures.append(f"a bitline at {lowest * 1000:.0f} mV when a word line rises")

        # from the first CLK edge, as the read bench's window starts with its first cycle: before it
        # the operating point at ss_n40C_1v62 can leave the periphery mid-rail for a few tens of ps
        overlap = 0.0
        for index in range(1, len(time)):
            if time[index] <= clock[0]:
                continue
            top = max(wave[f"v({core}wl{word})"][index] for word in range(16))
            if top > WL_ON and wave[f"v({core}pre_n)"][index] < half:
                overlap += time[index] - time[index - 1]
        if overlap > 0:
            failures.append(f"a word line above {WL_ON} V for {overlap * 1e12:.0f} ps while precharge is on")
        return {"failures": failures, "reads": reads, "lowest": lowest, "overlap": overlap,
                "high": min(high), "read_high": min(width for width, cycle in zip(high, cycles) if cycle.kind == "read")}


def period(bench):
    paths = Macro(bench)
    session = Session(bench.folder, "macro", paths.deck())

    relaxed = paths.run(session, sequence(RELAXED_PERIOD, RELAXED_HIGH))
    if relaxed["failures"]:
        raise Failure(f"the relaxed run fails: {'; '.join(relaxed['failures'])}; see macro.log")
    if any(read["sae"] is None for read in relaxed["reads"]):
        raise Failure("SAE does not rise in a relaxed read; see macro.log")
    sae = max(read["sae"] for read in relaxed["reads"])
    report("relaxed_clk_to_sae_ns", sae * 1e9)
    report("relaxed_precharge_low_mv", relaxed["lowest"] * 1000)

    # SHORT HIGH PHASE IN THE READS (W6): writes relaxed, reads high for less than CLK to SAE
    short = sae - SHORT_READ
    judged = paths.run(session, sequence(RELAXED_PERIOD, RELAXED_HIGH, read_high=short))
    for failure in judged["failures"]:
        print(f"note: w6 read high {short * 1e9:.3f} ns: {failure}")
    report("w6_read_high_ns", judged["read_high"] * 1e9)
    report("w6_q_errors", sum(read["errors"] for read in judged["reads"]))
    report("w6_sae_fired", sum(read["sae"] is not None for read in judged["reads"]))
    report("w6_overlap_ns", judged["overlap"] * 1e9)
    report("w6_precharge_low_mv", judged["lowest"] * 1000)

    # SHORTEST HIGH PHASE, low phase held, then SHORTEST PERIOD AT 50% DUTY
    for name, bracket, steps, cycles in (
            ("high", HIGH_BRACKET, HIGH_STEPS, lambda value: sequence(value + LOW_PHASE, value)),
            ("period", PERIOD_BRACKET, PERIOD_STEPS, lambda value: sequence(value, value / 2))):
        search = Search(name, bracket, steps)
        for _ in range(steps):
            value = search.middle()
            judged = paths.run(session, cycles(value))
            search.record(not judged["failures"], judged)
            print(f"note: {name} {value * 1e9:.3f} ns at the source, high phase {judged['high'] * 1e9:.3f} ns at the pin: "
                  f"{'; '.join(judged['failures']) or 'pass'}", flush=True)
        # high phases are taken at the CLK pin, where the buffer's rise and fall delays differ
        value = search.result()
        if name == "period":
            report("min_period_ns", value * 1e9)
            report("min_period_high_ns", search.passed["high"] * 1e9)
        else:
            report("min_high_ns", search.passed["high"] * 1e9)
        report(f"min_{name}_step_ns", (bracket[1] - bracket[0]) / 2 ** steps * 1e9)
    session.close()


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("inputs", "period"):
        sys.exit("usage: timing.py inputs|period")
    try:
        bench = Bench()
        report("simulated_slice", int(bench.extracted))
        if mode == "inputs":
            for name, value in inputs(bench).items():
                report(name, value)
        else:
            period(bench)
    except Failure as error:
        sys.exit(f"timing {mode}: {error}")
    finally:
        report("cpu_s", cpu_seconds())


if __name__ == "__main__":
    main()
