#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
COLUMNS, WORDS = 16, 16
NODES = "abcd"
INNER_SUPPLIES = ("VDDI", "VDDC", "VDDD")   # sources of P3 and P4, tied to VDD
WORD_LINE_BUFFER, PRECHARGE_BUFFER = "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_4"

# SEARCH
FLOOR, CEILING = 1e-15, 500e-15
STEPS = 8
WIDTH = (CEILING / FLOOR) ** (0.5 ** STEPS)   # 1.0246, the ratio of a bracket after STEPS geometric halvings
RISE, FALL = 5e-12, 50e-12
HOLD_STRIKE = 0.5e-9          # VG has settled in the operating point
AFTER = 3e-9                  # cells are judged this long after the strike
LONGEST_STEP = 50e-12
LEAD = 10e-12                 # VG and the word line are read this long before the strike, clear of its first step
MARKS = (0, 1, 2, 3, 5, 7, 10, 13, 17, 22, 28, 35, 45, 60, 80, 100, 130, 170, 220, 300)   # ps after the strike
DELIVERED = 0.02              # largest error of the charge that a strike puts in

# READ SEQUENCE, at the buffer inputs
PRECHARGE_OFF = 0.3e-9
WORD_LINE_ON = 0.8e-9            # 0.5 ns after precharge is released, which the extracted buf_4 needs at ss_n40C_1v62
WORD_LINE_WIDTH = 1.2e-9
PRECHARGE_GAP = 0.5e-9
EDGE = 0.1e-9

VALUE = re.compile(r"(?mi)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\b")
ERRORS = re.compile(r"(?mi)^\s*(error|fatal)\b|failed!|timestep too small|too (few|many) parameters|"
                    r"interrupted due to error|no such vector|unable to open")


class Failure(Exception):
    pass


# NETLIST FORMS

def subckt(text, name):
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise Failure(f"no .subckt {name} in the netlist")
    body = [line.split("$")[0].split() for line in found[2].split("\n")]
    return found[1].split("$")[0].split(), [fields for fields in body if fields]


def connect(ports, nets, block):
    unknown = [port for port in ports if port.upper() not in nets]
    if unknown:
        raise Failure(f"{block} has ports that this bench does not know: {' '.join(unknown)}")
    return " ".join(nets[port.upper()] for port in ports)


class Array:
    """One word row and one column, connected by port name, so the cell's port list can change."""

    def __init__(self, netlist):
        cells = pathlib.Path(netlist).read_text()
        self.cell_ports, cell_body = subckt(cells, "bitcell")
        self.quad_ports, quad_body = subckt((ROOT / "cells/cell_quad.spice").read_text(), "cell_quad")
        self.precharge_ports, _ = subckt(cells, "precharge")

        # A strike on a misspelt path makes a new floating node and never upsets anything
        device_nets = {net.upper() for fields in cell_body if fields[0][0] in "xXmM" for net in fields[1:5]}
        missing = [node.upper() for node in NODES if node.upper() not in device_nets]
        if missing:
            raise Failure(f"bitcell has no storage node {' '.join(missing)}")

        word_line = [port.upper() for port in self.cell_ports].index("WL")
        self.instances = {int(fields[1 + word_line].upper().removeprefix("WL")): fields[0].lower()
                          for fields in quad_body if fields[-1].lower() == "bitcell"}
        if sorted(self.instances) != [0, 1, 2, 3]:
            raise Failure("cell_quad does not hold one bitcell on each of WL0 to WL3")

        self.quads = [(column, quad) for column in range(COLUMNS) for quad in range(WORDS // 4 if column == 0 else 1)]
        self.cells = [(quad * 4 + k, column) for column, quad in self.quads for k in range(4)]

        # The bitline load of the cells left out, taken from the netlists, so it follows a resize
        self.load_devices = [fields for fields in cell_body
                             if fields[0][0] in "xXmM" and {net.upper() for net in fields[1:5]} & {"BL", "BLB"}]
        self.load_wires = [fields for fields in quad_body
                           if fields[0][0] in "cC" and {net.upper() for net in fields[1:3]} & {"BL", "BLB"}]
        if not self.load_devices:
            raise Failure("bitcell has no device on BL or BLB")

    def lines(self):
        lines = []
        for column in range(COLUMNS):
            nets = {"BL": f"BL{column}", "BLB": f"BLB{column}", "PRE_N": "PRE_N", "VDD": "VDD", "VSS": "VSS"}
            lines.append(f"XPRE{column} {connect(self.precharge_ports, nets, 'precharge')} precharge")
        for column, quad in self.quads:
            nets = {"BL": f"BL{column}", "BLB": f"BLB{column}", "VDD": "VDD", "VSS": "VSS"}
            nets.update({supply: "VDD" for supply in INNER_SUPPLIES})
            for k in range(4):
                word = quad * 4 + k
                nets[f"WL{k}"] = "WL0" if word == 0 else "VSS"
                nets[f"VG{k}"] = f"VG{word}"
            lines.append(f"XQ{column}_{quad} {connect(self.quad_ports, nets, 'cell_quad')} cell_quad")

        # BITLINE LOAD
        # Each short column gets its missing cells' bitline devices as two wide copies, one with
        # the storage side high and one low, and the wire of its missing quads. The neighbours'
        # bitlines set the VG of a read, and a full array of real cells costs five times as much.
        for column in range(COLUMNS):
            missing = WORDS // 4 - sum(1 for other, _ in self.quads if other == column)
            for fields in self.load_devices if missing else ():
                for level in ("VDD", "VSS"):
                    nets = " ".join(self.load_net(net, column, level) for net in fields[1:5])
                    sizes = " ".join(scaled(parameter, missing * 2) for parameter in fields[6:])
                    lines.append(f"{fields[0]}_{column}_{level} {nets} {fields[5]} {sizes}")
            for fields in self.load_wires:
                for copy in range(missing):
                    nets = " ".join(self.load_net(net, column, "VSS") for net in fields[1:3])
                    lines.append(f"{fields[0]}_{column}_{copy} {nets} {fields[3]}")
        return lines

    @staticmethod
    def load_net(net, column, level):
        net = net.upper()
        if net in ("BL", "BLB"):
            return f"{net}{column}"
        if net in ("VSS", "WL", "VG"):
            return "VSS"
        if net == "VDD" or net in INNER_SUPPLIES:
            return "VDD"
        return level

    def node(self, word, column, node):
        return f"xq{column}_{word // 4}.{self.instances[word % 4]}.{node}"


def scaled(parameter, factor):
    """Width, junction areas and perimeters of one device made factor times as large."""
    key, _, value = parameter.partition("=")
    number = re.match(r"[-+0-9.eE]+", value)
    if key.lower() not in ("w", "ad", "as", "pd", "ps") or not number:
        return parameter
    return f"{key}={float(number[0]) * factor:.6g}{value[number.end():]}"


# CASES

SWAP = str.maketrans("abcd", "badc")


def holds(node, data):
    return data if node in "ac" else 1 - data


class Case:
    def __init__(self, node, data, mode, word, column):
        self.node, self.data, self.mode, self.word, self.column = node, data, mode, word, column
        self.polarity = "discharge" if holds(node, data) else "charge"
        self.name = f"qcrit_{self.polarity}_{node}_{mode}"
        self.low, self.high, self.upset = FLOOR, CEILING, False
        self.mirror, self.done = None, False

    def mirrors(self, other):
        """A with B and C with D swapped, and the other stored value: the same polarity in the mirrored cell."""
        return other.mode == self.mode and other.data != self.data and other.node == self.node.translate(SWAP)

    def source(self, array):
        target, sense = array.node(self.word, self.column, self.node), f"S_{self.name}"
        # discharge: out of the node into VSS; charge: from VDD into the node
        if self.polarity == "discharge":
            return [f"I{self.name} {target} {sense} EXP(0 0 1n {RISE:.1e} 1n {FALL:.1e})", f"V{self.name} {sense} VSS 0"]
        return [f"V{self.name} VDD {sense} 0", f"I{self.name} {sense} {target} EXP(0 0 1n {RISE:.1e} 1n {FALL:.1e})"]

    def strike(self, charge, start):
        amplitude = charge / (FALL - RISE)
        return f"alter @i{self.name}[exp] = [ 0 {amplitude:.6e} {start:.6e} {RISE:.1e} {start:.6e} {FALL:.1e} ]"

    def middle(self):
        return (self.low * self.high) ** 0.5


# SESSIONS

class Pipe:
    """One ngspice process in pipe mode, so the kit's models are expanded once for many runs."""

    def __init__(self, folder, label, path, deck, commands=()):
        self.label = label
        path.write_text(deck)
        self.log = open(path.with_suffix(".log"), "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", path.name], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.ask(list(commands))

    def ask(self, commands):
        self.count += 1
        marker = f"@@{self.label}_{self.count}"
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            text.append(line)
        else:
            self.log.write("".join(text))
            raise Failure(f"ngspice ended in session {self.label}; see {self.log.name}")
        text = "".join(text)
        self.log.write(text)
        self.log.flush()
        if ERRORS.search(text):
            raise Failure(f"ngspice failed in session {self.label}: {ERRORS.search(text)[0].strip()}; see {self.log.name}")
        return text

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()


class Session(Pipe):
    def __init__(self, bench, label, deck):
        self.bench = bench
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        super().__init__(bench.folder, label, bench.folder / f"qcrit_{label}.sp", deck)

    def strike(self, everyone, charges, start, end, probes, measures=()):
        """Every case is struck at its charge in charges, or not at all, and must get that charge."""
        corners = " ".join(f"{start + mark * 1e-12:.6e} 0" for mark in MARKS)
        self.ask([case.strike(charges.get(case.name, 0.0), start) for case in everyone] +
                 [f"alter @vmark[pwl] = [ 0 0 {corners} ]"])
        struck = [case for case in everyone if charges.get(case.name)]
        measures = list(measures) + [f"meas tran q_{case.name} integ i(v{case.name}) from={start - LEAD:.6e} to={end:.6e}"
                                     for case in struck]
        values = self.run(end, probes, measures)
        for case in struck:
            delivered, asked = values[f"q_{case.name}"], charges[case.name]
            if abs(delivered / asked - 1) > DELIVERED:
                raise Failure(f"{case.name} took {delivered * 1e15:.2f} fC against {asked * 1e15:.2f} fC; see {self.log.name}")
        return values

    def run(self, end, probes, measures=()):
        """One transient; returns the named values. probes are (name, node) judged at the end."""
        self.bench.runs += 1
        commands = [f"tran 1p {end:.6e} 0 {LONGEST_STEP:.1e}"]
        commands += [f"meas tran {name} find v({node}) at={end:.6e}" for name, node in probes]
        commands += list(measures) + ["destroy all"]
        text = self.ask(commands)
        values = {name.lower(): float(value) for name, value in VALUE.findall(text)}
        wanted = [name for name, _ in probes] + [line.split()[2] for line in measures]
        if any(name.lower() not in values for name in wanted):
            raise Failure(f"a measure is missing in session {self.label}; see {self.log.name}")
        return values

    def close(self):
        super().close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.bench.cpu += after.ru_utime - self.before.ru_utime + after.ru_stime - self.before.ru_stime


# DECKS

def pulse(rise, fall):
    return f"0 0 {rise:.4e} 0 {rise + EDGE:.4e} {{vdd}} {fall:.4e} {{vdd}} {fall + EDGE:.4e} 0"


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.array = Array(self.netlist)
        self.runs, self.cpu = 0, 0.0

        # the buffers come with the bench's cells, extracted from the kit's layouts
        cells = pathlib.Path(self.netlist).read_text()
        missing = [name for name in (WORD_LINE_BUFFER, PRECHARGE_BUFFER)
                   if not re.search(rf"(?mi)^\.subckt {name}\s", cells)]
        if missing:
            raise Failure(f"the bench's netlist has no {' '.join(missing)}")

    def deck(self, mode, struck):
        data = {(case.word, case.column): case.data for case in struck}
        lines = [f"qcrit {mode}", f".include {self.header}", f".include {self.netlist}",
                 f".include {ROOT}/cells/cell_quad.spice",
                 "VDD VDD 0 {vdd}", "VSS VSS 0 0", "",
                 # Newton from the held .ic nodes never converges here, so go straight to gmin stepping
                 ".option noopiter gminsteps=10", ""]

        # DRIVERS
        # The word line and precharge come through kit buffers for real edges. In hold both stay low.
        if mode == "read":
            off = WORD_LINE_ON + WORD_LINE_WIDTH
            on = off + PRECHARGE_GAP
            lines += [f"VWLIN WL_IN 0 PWL({pulse(WORD_LINE_ON, off)})", f"VPREIN PRE_IN 0 PWL({pulse(PRECHARGE_OFF, on)})"]
        else:
            lines += ["VWLIN WL_IN 0 0", "VPREIN PRE_IN 0 0"]
        lines += [f"XBWL WL_IN VSS VSS VDD VDD WL0 {WORD_LINE_BUFFER}",
                  f"XBPRE PRE_IN VSS VSS VDD VDD PRE_N {PRECHARGE_BUFFER}", ""]

        # ARRAY
        lines += self.array.lines()
        for word, column in self.array.cells:
            value = data.get((word, column), (word + column) & 1)
            # high nodes only, so the low nodes and VG settle in the operating point
            high = " ".join(f"v({self.array.node(word, column, node)})={{vdd}}" for node in NODES if holds(node, value))
            lines.append(f".ic {high}")

        # STRIKES
        # ngspice sets no breakpoint for an EXP source and stepped over the rise of a strike.
        # VMARK carries corners along each strike, so the time steps follow it.
        lines += [line for case in struck for line in case.source(self.array)]
        lines.append("VMARK MARK 0 PWL(0 0 1n 0)")

        words = sorted({case.word for case in struck})
        saved = [f"v({self.array.node(word, column, node)})" for word, column in self.array.cells
                 if word in words for node in NODES]
        saved += [f"v(vg{word})" for word in words] + ["v(wl0)", "v(pre_n)"]
        saved += [f"i(v{case.name})" for case in struck]
        lines += [".save " + " ".join(saved), ".end"]
        return "\n".join(lines) + "\n"

    def probes(self, words):
        return [(f"{node}{word}_{column}", self.array.node(word, column, node))
                for word, column in self.array.cells if word in words for node in NODES]

    def wrong(self, values, words, struck):
        data = {(case.word, case.column): case.data for case in struck}
        wrong = {}
        for word in words:
            count = 0
            for cell, column in ((w, c) for w, c in self.array.cells if w == word):
                value = data.get((cell, column), (cell + column) & 1)
                for first, second in (("a", "b"), ("c", "d")):
                    count += (values[f"{first}{cell}_{column}"] > values[f"{second}{cell}_{column}"]) != value
            wrong[word] = count
        return wrong


# SEARCH

def search(bench, session, group, everyone, start, end, measures=()):
    """The group's cases are struck in the same run, each at its own charge in its own word."""
    words = sorted({case.word for case in group})
    probes = bench.probes(words)

    runs = []

    def run(charges):
        runs.append(session.strike(everyone, charges, start, end, probes, measures))
        return bench.wrong(runs[-1], words, everyone)

    # MIRROR
    # A case whose mirror image is found is struck at both ends of the mirror's bracket first.
    # When the top upsets and the bottom holds, two runs give the bracket in place of nine.
    seeded = [case for case in group if case.mirror and case.mirror.done and case.mirror.upset]
    if seeded:
        wrong = run({case.name: case.mirror.high for case in seeded})
        for case in seeded:
            if wrong[case.word]:
                case.upset, case.high = True, case.mirror.high
            else:
                case.low = case.mirror.high
        below = [case for case in seeded if case.upset and case.mirror.low > FLOOR]
        if below:
            wrong = run({case.name: case.mirror.low for case in below})
            for case in below:
                if wrong[case.word]:
                    case.high = case.mirror.low
                else:
                    case.low = case.mirror.low

    # ceiling strike, then bisection down to WIDTH
    unknown = [case for case in group if not case.upset]
    if unknown:
        wrong = run({case.name: CEILING for case in unknown})
        for case in unknown:
            case.upset = wrong[case.word] > 0

    def open_cases():
        return [case for case in group if case.upset and case.high / case.low > WIDTH * (1 + 1e-9)]

    while open_cases():
        live = open_cases()
        wrong = run({case.name: case.middle() for case in live})
        for case in live:
            if wrong[case.word]:
                case.high = case.middle()
            else:
                case.low = case.middle()
    for case in group:
        case.done = True
    return runs[0]


def hold_cases():
    pairs = [(node, data) for node in NODES for data in (1, 0)]
    return [Case(node, data, "hold", index % 4, 1 + index) for index, (node, data) in enumerate(pairs)]


def hold(bench):
    cases = hold_cases()
    session = Session(bench, "hold", bench.deck("hold", cases))
    measures = [f"meas tran vg{word}_strike find v(vg{word}) at={HOLD_STRIKE - LEAD:.6e}" for word in range(4)]
    end = HOLD_STRIKE + AFTER
    vg = 0.0
    for group in (cases[:4], cases[4:]):
        top = search(bench, session, group, cases, HOLD_STRIKE, end, measures)
        vg = max(vg, *(top[f"vg{word}_strike"] for word in range(4)))

    # Strikes in separate words and columns share only bitlines and supplies. The weakest case
    # is struck alone at both ends of its bracket to show that the shared runs stand.
    found = [case for case in cases if case.upset]
    if found:
        weakest = min(found, key=lambda case: case.high)
        probes = bench.probes([weakest.word])
        ends = [(weakest.high, True)] + ([(weakest.low, False)] if weakest.low > FLOOR else [])
        for charge, expected in ends:
            values = session.strike(cases, {weakest.name: charge}, HOLD_STRIKE, end, probes)
            if (bench.wrong(values, [weakest.word], cases)[weakest.word] > 0) != expected:
                raise Failure(f"{weakest.name} struck alone at {charge * 1e15:.2f} fC disagrees with the shared runs")
    session.close()
    return cases, vg


def read(bench, data, found=()):
    cases = [Case(node, data, "read", 0, 0) for node in NODES]
    for case in cases:
        case.mirror = next((other for other in found if case.mirrors(other)), None)
    session = Session(bench, f"read_{data}", bench.deck("read", cases))
    half, high, low = bench.vdd / 2, 0.9 * bench.vdd, 0.1 * bench.vdd
    edges = [f"meas tran pre_off90 when v(pre_n)={high:.4f} rise=1",
             f"meas tran wl_rise10 when v(wl0)={low:.4f} rise=1",
             f"meas tran wl_rise50 when v(wl0)={half:.4f} rise=1",
             f"meas tran wl_rise90 when v(wl0)={high:.4f} rise=1",
             f"meas tran wl_fall90 when v(wl0)={high:.4f} fall=1",
             f"meas tran wl_fall10 when v(wl0)={low:.4f} fall=1",
             f"meas tran pre_on90 when v(pre_n)={high:.4f} fall=1"]
    timing = session.run(WORD_LINE_ON + WORD_LINE_WIDTH + PRECHARGE_GAP + 2e-9, [], edges)

    # The strike starts with the word line at 90%, and its charge, five fall constants long,
    # is in before the word line falls. Precharge is off through the whole word-line pulse.
    start = timing["wl_rise90"]
    if start + 5 * FALL > timing["wl_fall90"]:
        raise Failure(f"the word line is high for too short a time to strike; see session read_{data}")
    if timing["pre_off90"] > timing["wl_rise10"] or timing["pre_on90"] < timing["wl_fall10"]:
        raise Failure(f"precharge overlaps the word line; see session read_{data}")

    at_strike = [f"meas tran wl_strike find v(wl0) at={start - LEAD:.6e}",
                 f"meas tran vg0_strike find v(vg0) at={start - LEAD:.6e}"]
    vg, word_line = 0.0, bench.vdd
    for case in cases:
        top = search(bench, session, [case], cases, start, start + AFTER, at_strike)
        vg, word_line = max(vg, top["vg0_strike"]), min(word_line, top["wl_strike"])
    session.close()
    return cases, vg, word_line, timing


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        bench = Bench(folder)
        held, vg_hold = hold(bench)
        read_one, vg_one, wl_one, timing = read(bench, 1)
        read_zero, vg_zero, wl_zero, _ = read(bench, 0, read_one)
    except Failure as error:
        sys.exit(f"qcrit: {error}")

    # RESULTS
    # A case with no upset at the ceiling prints the ceiling under the suffix _above_fc.
    upsets = []
    for case in held + read_one + read_zero:
        if case.upset:
            print(f"{case.name}_fc = {case.high * 1e15:.2f}")
            upsets.append(case)
        else:
            print(f"{case.name}_above_fc = {CEILING * 1e15:.0f}")
    print(f"hold_vg_strike_mv = {vg_hold * 1000:.1f}")
    print(f"read_vg_strike_mv = {max(vg_one, vg_zero) * 1000:.1f}")
    print(f"read_wl_strike_mv = {min(wl_one, wl_zero) * 1000:.1f}")
    print(f"read_strike_after_wl_ns = {(timing['wl_rise90'] - timing['wl_rise50']) * 1e9:.3f}")
    print(f"read_wl_high_ns = {(timing['wl_fall90'] - timing['wl_rise90']) * 1e9:.3f}")
    print(f"qcrit_runs = {bench.runs}")
    print(f"qcrit_cpu_s = {bench.cpu:.1f}")

    if not upsets:
        print(f"qcrit: no upset on any node, in either polarity, hold or read, up to {CEILING * 1e15:.0f} fC")
        return
    weakest = min(upsets, key=lambda case: case.high)
    print(f"weakest_fc = {weakest.high * 1e15:.2f}")
    print(f"weakest_{weakest.polarity}_{weakest.node}_{weakest.mode}_fc = {weakest.high * 1e15:.2f}")
    print(f"weakest_data = {weakest.data}")


if __name__ == "__main__":
    main()
