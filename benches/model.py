#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from gen_benches import EDGE, FINE_STEP, PERIOD, Cycle, ns, schedule, sources, stimulus
from qcrit import ERRORS, VALUE, Failure, connect, subckt

COLUMNS, WORDS = 16, 16
WORD = WORDS - 1                  # the read bench's slowest word
HD = "sky130_fd_sc_hd__"
SUPPLIES = ("VDD_REG", "VDD_CTRL", "VDD_REPLICA", "VDD_ROW")

# BITLINE AND CELL
SINK = 50e-6                      # bitline discharge current for the capacitance
SINK_START = 1e-9
CELL_WL_ON = 1e-9
CELL_WINDOW = (1.5e-9, 2.5e-9)    # word line settled, bitlines held at VDD

# LEAKAGE
LEAK_END = 1000e-9
LEAK_WINDOW = (500e-9, 990e-9)

# SENSE-AMPLIFIER OFFSET
OFFSET_RANGE = 100e-3             # BL - BLB ramps from -100 mV to +100 mV
OFFSET_CYCLES = 100               # so 2 mV a cycle
OFFSET_RESET = 2e-9               # least time SAE is low between decisions
SAE_FIRST = 1e-9
OFFSET_SIGMAS = 6                 # as the model takes them
WEAK_CELL = 0.9                   # weak cell's current over the least that keeps the margin

SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)[a-z]*", text.strip(), re.I)
    if not found:
        raise Failure(f"{text} is not a number")
    return float(found[1]) * SPICE_SUFFIX.get(found[2].lower(), 1.0)


def body(text, name):
    """Lines of one .subckt, continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise Failure(f"no .subckt {name}")
    lines = [line.split(";")[0].split("$")[0].strip() for line in found[2].split("\n")]
    return found[1].split(), [line for line in lines if line and not line.startswith("*")]


def renamed(line, nets):
    fields = line.split()
    return " ".join([fields[0]] + [nets.get(field, field) for field in fields[1:]])


def net_capacitance(lines, net):
    """Every capacitor of a block that touches net, its other end taken as ground."""
    total = 0.0
    for line in lines:
        fields = line.split()
        if fields[0][0] in "cC" and net.upper() in (fields[1].upper(), fields[2].upper()):
            total += number(fields[3])
    return total


# RUNS

class Signoff:
    """The run folder, header, netlist and supply that signoff hands a command bench."""

    def __init__(self):
        unset = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                 if name not in os.environ]
        if unset:
            raise Failure(f"{' '.join(unset)} not set: run the bench through signoff")
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.half = self.vdd / 2


class Bench(Signoff):
    def __init__(self):
        super().__init__()
        self.running = []

        cells = pathlib.Path(self.netlist).read_text()
        self.slice_ports, self.slice = body(cells, "column_slice")
        if any(line.split()[-1].lower() == "cell_quad" for line in self.slice) or \
                not any(line[0] in "cC" for line in self.slice):
            raise Failure("the netlist holds the schematic column_slice, not the extracted one")
        self.quad_ports, _ = subckt((ROOT / "cells/cell_quad.spice").read_text(), "cell_quad")
        self.wire_ports, self.wires = body((ROOT / "cells/quad_wires.spice").read_text(), "quad_wires")
        self.sense_ports, _ = subckt(cells, "sense_amp")
        self.precharge_ports, _ = subckt(cells, "precharge")
        self.core_ports, self.core = body((ROOT / "cells/achquad.spice").read_text(), "achquad_core")
        _, self.column = body((ROOT / "cells/column.spice").read_text(), "column")

    def deck(self, title, lines):
        return "\n".join([title, f".include {self.header}", f".include {self.netlist}",
                          f".include {ROOT}/cells/control.spice",
                          f".include {ROOT}/cells/cell_quad.spice", f".include {ROOT}/cells/quad_wires.spice", *lines, ".end"]) + "\n"

    def start(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        log = open(path.with_suffix(".log"), "w")
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, text=True,
                                   stdout=log, stderr=subprocess.STDOUT)
        self.running.append(process)
        return name, process, log

    def stop(self):
        for process in self.running:
            if process.poll() is None:
                process.kill()
                process.wait()

    def finish(self, job, wanted):
        name, process, log = job
        process.wait()
        log.close()
        text = (self.folder / f"{name}.log").read_text()
        if process.returncode or ERRORS.search(text):
            found = ERRORS.search(text)
            cause = found[0].strip() if found else f"exit {process.returncode}"
            raise Failure(f"ngspice failed in {name}: {cause}; see {name}.log")
        values = {key.lower(): float(value) for key, value in VALUE.findall(text)}
        missing = [key for key in wanted if key.lower() not in values]
        if missing:
            raise Failure(f"{name} printed no {' '.join(missing)}; see {name}.log")
        return values

    def simulate(self, name, text, wanted):
        return self.finish(self.start(name, text), wanted)

    # QUAD AND COLUMN LINES

    def quad(self, name, nets):
        quad = connect(self.quad_ports, nets, "cell_quad")
        wires = connect(self.wire_ports, nets, "quad_wires")
        return [f"XQ{name} {quad} cell_quad", f"XW{name} {wires} quad_wires"]

    def column_lines(self, nets):
        """The column's own lines at the top level, so its bitlines can be probed and driven."""
        return [renamed(line, nets) for line in self.column]


# PERIPHERY
# Control, the registers, the decoder and the replica with the loads of 16 columns: the word row of
# the read word in each column, 16 sense amplifiers and 16 precharge blocks, and the slice's own wire
# on SAE, PRE_N and WEP. WEP and the other word lines do not move in a read and carry wire alone.

def periphery(bench):
    # The data registers power up high at ss_n40C_1v62, so the write of 1 follows a write of 0 to give
    # D an edge. The dummy address register toggles every cycle and one of its phases settles later,
    # so the write is followed by two reads and the caller keeps the slower.
    cycles = [Cycle("write", WORD, 0x0000), Cycle("read", WORD), Cycle("write", WORD, 0xFFFF), Cycle("read", WORD),
              Cycle("read", WORD)]
    end = schedule(cycles)
    write, reads = cycles[2], {"r3": cycles[3], "r4": cycles[4]}
    pins = {name: f"{name}_PIN" for name in bench.core_ports if name[0] in "CWAD" and not name.startswith("VDD")}
    lines = ["VDD VDD 0 {vdd}", "VSS VSS 0 0", "VARRAY VDDA 0 {vdd}", "VBLL BLL 0 {vdd}", "VBLBL BLBL 0 {vdd}"]
    lines += [f"V{supply} {supply} 0 {{vdd}}" for supply in SUPPLIES]
    lines += list(sources(stimulus(cycles)))

    lines.append("* BLOCKS")
    lines += [renamed(line, pins) for line in bench.core if not line.upper().startswith(("XCOL", "XOUT"))]

    lines.append("* LOADS")
    sae = net_capacitance(bench.slice, "SAE")
    pre = net_capacitance(bench.slice, "PRE_N")
    wep = net_capacitance(bench.slice, "WEP")
    was = net_capacitance(bench.slice, "WAS")
    word_line = net_capacitance(bench.wires, "WL0")
    first = WORD - WORD % 4
    for column in range(COLUMNS):
        nets = {"BL": "BLL", "BLB": "BLBL", "VDDC": "VDDA", "VDDD": "VDDA", "VDD": "VDDA", "VSS": "VSS"}
        nets.update({f"WL{k}": f"WL{first + k}" for k in range(4)})
        nets.update({f"VG{k}": f"VG{first + k}" for k in range(4)})
        lines += bench.quad(f"L{column}", nets)
        nets.update({"SAE": "SAE", "Q": f"QL{column}", "PRE_N": "PRE_N"})
        lines.append(f"XSA{column} {connect(bench.sense_ports, nets, 'sense_amp')} sense_amp")
        lines.append(f"XPRE{column} {connect(bench.precharge_ports, nets, 'precharge')} precharge")
        lines += [f"CSAE{column} SAE VSS {sae:.4e}", f"CPRE{column} PRE_N VSS {pre:.4e}",
                  f"CWEP{column} WEP VSS {wep:.4e}", f"CWAS{column} WAS VSS {was:.4e}"]
    lines += [f"CWL{word} WL{word} VSS {COLUMNS * word_line:.4e}" for word in range(first)]

    lines += [f".tran 10p {ns(end)} 0 {FINE_STEP * 1e9:.4f}n", ".control", "run"]
    low, high, half = 0.1 * bench.vdd, 0.9 * bench.vdd, bench.half
    for tag, cycle in (("w", write), *reads.items()):
        lines += [f"meas tran clk_{tag} when v(clk_pin)={half} rise=1 from={ns(cycle.rise - 0.5e-9)}",
                  f"meas tran wl_on_{tag} when v(wl{WORD})={half} rise=1 from=$&clk_{tag}",
                  f"meas tran wl_off_{tag} when v(wl{WORD})={half} fall=1 from=$&wl_on_{tag}",
                  f"meas tran pre_off_{tag} when v(pre_n)={half} rise=1 from={ns(cycle.rise)}",
                  f"meas tran pre_on_{tag} when v(pre_n)={half} fall=1 from=$&pre_off_{tag}"]
    lines += [f"meas tran wep_on_w when v(wep)={half} rise=1 from=$&clk_w",
              f"meas tran wep_off_w when v(wep)={half} fall=1 from=$&wep_on_w",
              f"meas tran was_on_w when v(was)={half} rise=1 from=$&clk_w",
              f"meas tran was_off_w when v(was)={half} fall=1 from=$&was_on_w",
              f"meas tran data_w when v(d{COLUMNS - 1}_q)={half} rise=1 from=$&clk_w"]
    for tag, cycle in reads.items():
        lines += [f"meas tran dummy_{tag} when v(xcontrol.dummy)={half} cross=1 from=$&clk_{tag}",
                  f"meas tran wlb_{tag} when v(xdecoder.wlb{WORD})={half} fall=1 from=$&clk_{tag}",
                  f"meas tran sae_on_{tag} when v(sae)={half} rise=1 from=$&clk_{tag}",
                  f"meas tran sae_off_{tag} when v(sae)={half} fall=1 from=$&sae_on_{tag}",
                  f"meas tran sae_low_{tag} when v(sae)={low} rise=1 from=$&clk_{tag}",
                  f"meas tran sae_high_{tag} when v(sae)={high} rise=1 from=$&clk_{tag}",
                  f"meas tran wl_low_{tag} when v(wl{WORD})={low} rise=1 from=$&clk_{tag}",
                  f"meas tran wl_high_{tag} when v(wl{WORD})={high} rise=1 from=$&clk_{tag}"]
        for supply in SUPPLIES:
            lines.append(f"meas tran q_{supply.lower()}_{tag} integ i(v{supply.lower()}) from={ns(cycle.rise)} to={ns(cycle.rise + PERIOD)}")
    lines += [".endc"]
    read_figures = ["clk", "dummy", "wlb", "wl_on", "wl_off", "sae_on", "sae_off", "pre_off", "pre_on", "sae_low", "sae_high",
                    "wl_low", "wl_high"] + [f"q_{supply.lower()}" for supply in SUPPLIES]
    wanted = ["clk_w", "wl_on_w", "wl_off_w", "pre_off_w", "pre_on_w", "wep_on_w", "wep_off_w", "was_on_w", "was_off_w", "data_w"]
    wanted += [f"{name}_{tag}" for tag in reads for name in read_figures]
    deck = bench.deck("model periphery: control, registers, decoder and replica with the loads of 16 columns", lines)
    return bench.start("periphery", deck), wanted, (write, reads, read_figures)


def slower_read(values, reads, read_figures):
    """The periphery's figures with those of the slower read, by CLK to SAE, under the tag r."""
    tag = max(reads, key=lambda name: values[f"sae_on_{name}"] - values[f"clk_{name}"])
    chosen = {f"{name}_r": values[f"{name}_{tag}"] for name in read_figures}
    for name in read_figures[-len(SUPPLIES):]:
        chosen[name] = chosen.pop(f"{name}_r")
    return {**values, **chosen}, reads[tag]


# BITLINE AND CELL
# The column with precharge off and every word line low, and a fixed current pulled from BL: the time
# to fall from VDD to VDD/2 gives the bitline's capacitance, junctions and the sense amplifier's gates
# included. Beside it, one quad with its bitlines held at VDD gives the read current of the word's cell.

def bitline(bench):
    nets = {f"WL{word}": "VSS" for word in range(WORDS)}
    nets.update({"PRE_N": "VDD", "WEP": "VSS", "WAS": "VSS", "D": "VSS", "SAE": "VSS", "Q": "QI", "VDD": "VDD", "VSS": "VSS"})
    lines = ["VDD VDD 0 {vdd}", "VSS VSS 0 0", "* COLUMN"] + bench.column_lines(nets)
    lines += [f"ISINK BL 0 PULSE(0 {SINK:.4e} {ns(SINK_START)} 10p 10p 20n 40n)", ".ic v(bl)={vdd} v(blb)={vdd}"]

    lines.append("* CELL")
    cell = {"BL": "BLC", "BLB": "BLBC", "VDDC": "VDD", "VDDD": "VDD", "VDD": "VDD", "VSS": "VSS"}
    cell.update({f"WL{k}": "VSS" for k in range(3)})
    cell.update({"WL3": "WLC", **{f"VG{k}": f"VGC{k}" for k in range(4)}})
    lines += bench.quad("C", cell)
    lines += ["VBLC BLC 0 {vdd}", "VBLBC BLBC 0 {vdd}",
              f"VWLIN WL_IN 0 PWL(0 0 {ns(CELL_WL_ON)} 0 {ns(CELL_WL_ON + EDGE)} {{vdd}})",
              f"XBWL WL_IN VSS VSS VDD VDD WLC {HD}buf_8", ".ic v(xqc.x3.a)={vdd} v(xqc.x3.c)={vdd}"]

    lines += [".tran 10p 8n 0 50p", ".control", "run",
              f"meas tran bl_half when v(bl)={bench.half} fall=1",
              f"meas tran i_blc avg i(vblc) from={ns(CELL_WINDOW[0])} to={ns(CELL_WINDOW[1])}",
              f"meas tran i_blbc avg i(vblbc) from={ns(CELL_WINDOW[0])} to={ns(CELL_WINDOW[1])}",
              f"meas tran wl_cell find v(wlc) at={ns(CELL_WINDOW[0])}", ".endc"]
    deck = bench.deck("model bitline: column capacitance and the read current of one cell", lines)
    values = bench.simulate("bitline", deck, ["bl_half", "i_blc", "i_blbc", "wl_cell"])
    if values["wl_cell"] < 0.95 * bench.vdd:
        raise Failure("the cell's word line is not up when its current is taken; see bitline.log")
    capacitance = SINK * (values["bl_half"] - SINK_START) / (bench.vdd - bench.half)
    current = -(values["i_blc"] + values["i_blbc"])
    return capacitance, current


# COLUMN
# One column of the extracted slice and three quads, driven through kit buffers with the edges of the
# periphery run, writes and reads its word three times. Q drives an output buffer with its load.

def column(bench, edges, capacitance):
    # A first run finds each driver's delay, and the second starts every edge earlier by that much
    values, targets = column_run(bench, edges, {})
    shifts = {name: values[f"{name}_out"] - target for name, target in targets.items()}
    values, _ = column_run(bench, edges, shifts)

    reads = []
    for tag in ("3", "5"):
        swing = bench.vdd - min(values[f"bl_off{tag}"], values[f"blb_off{tag}"])
        energy = -bench.vdd * values[f"qcol{tag}"]
        reads.append({"sense": values[f"qi{tag}"] - values[f"sae{tag}"], "output": values[f"q{tag}"] - values[f"qi{tag}"],
                      "split": abs(values[f"bl_sae{tag}"] - values[f"blb_sae{tag}"]), "swing": swing,
                      "wl_to_sae": values[f"sae{tag}"] - values[f"wl{tag}"],
                      "sense_energy": energy - capacitance * bench.vdd * swing,
                      "out_energy": -bench.vdd * values[f"qout{tag}"]})
    return reads


DRIVERS = (("wl", f"WL{WORD}", "buf_8"), ("pre", "PRE_N", "buf_4"), ("wep", "WEP", "buf_2"), ("was", "WAS", "buf_2"),
           ("d", "D", "buf_2"), ("sae", "SAE", "buf_8"))
PULSES = {"wl": ("wl_on", "wl_off"), "pre": ("pre_off", "pre_on"), "wep": ("wep_on", "wep_off"),
          "was": ("was_on", "was_off"), "sae": ("sae_on", "sae_off")}


def column_run(bench, edges, shifts):
    cycles = [Cycle(kind, WORD) for kind in ("write", "read") * 3]
    end = schedule(cycles)
    starts = {"w": edges["write_start"], "r": edges["read_start"]}

    def edge_list(signal):
        """(time at the block's pin, level after the edge) for every edge of one driver."""
        points = []
        for number, cycle in enumerate(cycles):
            tag = "w" if cycle.kind == "write" else "r"
            if signal == "d":
                if cycle.kind == "write":
                    points.append((cycle.rise + edges["data_w"] - starts[tag], (number // 2) % 2))
            elif f"{PULSES[signal][0]}_{tag}" in edges:
                for event, level in zip(PULSES[signal], (1, 0)):
                    points.append((cycle.rise + edges[f"{event}_{tag}"] - starts[tag], level))
        changes, last = [], 0
        for time, level in points:
            if level != last:
                changes.append((time, level))
                last = level
        return changes

    nets = {f"WL{word}": "VSS" for word in range(WORDS) if word != WORD}
    nets.update({"Q": "QI", "VDD": "VDD_COLUMN", "VSS": "VSS"})
    lines = ["VDD VDD 0 {vdd}", "VSS VSS 0 0", "VCOLUMN VDD_COLUMN 0 {vdd}", "VOUT VDD_OUT 0 {vdd}",
             "* COLUMN"] + bench.column_lines(nets)

    lines.append("* DRIVERS")
    targets, measures = {}, []
    for signal, net, cell in DRIVERS:
        changes = edge_list(signal)
        text = ["0 0"]
        for time, level in changes:
            start = time - shifts.get(f"{signal}_{level}", 0.0) - EDGE / 2
            text += [f"{ns(start)} {0 if level else '{vdd}'}", f"{ns(start + EDGE)} {'{vdd}' if level else 0}"]
        lines += [f"V{signal.upper()}IN {signal.upper()}_IN 0 PWL({' '.join(text)})",
                  f"XB{signal.upper()} {signal.upper()}_IN VSS VSS VDD VDD {net} {HD}{cell}"]
        for level, direction in ((1, "rise"), (0, "fall")):
            first = next((time for time, change in changes if change == level), None)
            if first is not None:
                targets[f"{signal}_{level}"] = first
                measures.append(f"meas tran {signal}_{level}_out when v({net.lower()})={bench.half} {direction}=1 "
                                f"from={ns(first - 2e-9)}")
    # SAE carries the other 15 columns' wire, so its edge is near the one of the periphery run
    lines.append(f"CSAE SAE VSS {(COLUMNS - 1) * net_capacitance(bench.slice, 'SAE'):.4e}")

    lines.append("* OUTPUT")
    lines += [f"XOUT QI VSS VSS VDD_OUT VDD_OUT Q {HD}buf_2", f"XL VSS Q VSS VSS VDD VDD QL {HD}dfxtp_1",
              "CL Q VSS 10f"]

    lines += [f".tran 10p {ns(end)} 0 {FINE_STEP * 1e9:.4f}n", ".control", "run"] + measures
    wanted = [f"{name}_out" for name in targets]
    for number, edge in ((3, "rise"), (5, "fall")):
        cycle, tag = cycles[number], f"{number}"
        lines += [f"meas tran sae{tag} when v(sae)={bench.half} rise=1 from={ns(cycle.rise)}",
                  f"meas tran qi{tag} when v(qi)={bench.half} {edge}=1 from={ns(cycle.rise)}",
                  f"meas tran q{tag} when v(q)={bench.half} {edge}=1 from={ns(cycle.rise)}",
                  f"meas tran wl{tag} when v(wl{WORD})={bench.half} rise=1 from={ns(cycle.rise)}",
                  f"meas tran wloff{tag} when v(wl{WORD})={bench.half} fall=1 from={ns(cycle.rise)}",
                  f"meas tran bl_sae{tag} find v(bl) at=$&sae{tag}",
                  f"meas tran blb_sae{tag} find v(blb) at=$&sae{tag}",
                  f"meas tran bl_off{tag} find v(bl) at=$&wloff{tag}",
                  f"meas tran blb_off{tag} find v(blb) at=$&wloff{tag}",
                  f"meas tran qcol{tag} integ i(vcolumn) from={ns(cycle.rise)} to={ns(cycle.rise + PERIOD)}",
                  f"meas tran qout{tag} integ i(vout) from={ns(cycle.rise)} to={ns(cycle.rise + PERIOD)}"]
        wanted += [f"{name}{tag}" for name in ("sae", "qi", "q", "wl", "wloff", "bl_sae", "blb_sae", "bl_off",
                                               "blb_off", "qcol", "qout")]
    lines.append(".endc")
    deck = bench.deck("model column: extracted slice and three quads, sense amplifier and output buffer", lines)
    return bench.simulate("column", deck, wanted), targets


# LEAKAGE
# The word rows of 16 columns in standby, four words a quad: one copy with each word's VG floating on
# its footers and clamps, one with VG at VSS. Bitlines sit at VDD. High nodes are set, so the
# operating point puts VG at its settled level.

def leakage(bench):
    lines = ["VSS VSS 0 0"]
    for variant in ("F", "U"):
        lines += [f"VDD{variant} VDD{variant} 0 {{vdd}}", f"VBL{variant} BL{variant} 0 {{vdd}}"]
        for column in range(COLUMNS):
            nets = {"BL": f"BL{variant}", "BLB": f"BL{variant}", "VDDC": f"VDD{variant}", "VDDD": f"VDD{variant}",
                    "VDD": f"VDD{variant}", "VSS": "VSS"}
            nets.update({f"WL{k}": "VSS" for k in range(4)})
            nets.update({f"VG{k}": f"VG{variant}{k}" if variant == "F" else "VSS" for k in range(4)})
            lines += bench.quad(f"{variant}{column}", nets)
            high = " ".join(f"v(xq{variant.lower()}{column}.x{k}.{node})={{vdd}}"
                            for k in range(4) for node in (("a", "c") if (k + column) % 2 else ("b", "d")))
            lines.append(f".ic {high}")
    lines += [f".tran 1n {ns(LEAK_END)} 0 100n", ".control", "run"]
    for name in ("vddf", "vblf", "vddu", "vblu"):
        lines.append(f"meas tran {name}_avg avg i({name}) from={ns(LEAK_WINDOW[0])} to={ns(LEAK_WINDOW[1])}")
    lines += [f"meas tran vg_settled find v(vgf0) at={ns(LEAK_WINDOW[1])}", ".endc"]
    deck = bench.deck("model leakage: word rows of 16 columns in standby, footered and unfootered", lines)
    values = bench.simulate("leakage", deck, ["vddf_avg", "vblf_avg", "vddu_avg", "vblu_avg", "vg_settled"])
    footered = -(values["vddf_avg"] + values["vblf_avg"]) / 4
    unfootered = -(values["vddu_avg"] + values["vblu_avg"]) / 4
    return footered, unfootered, values["vg_settled"]


# SENSE-AMPLIFIER OFFSET
# The extracted slice with its bitlines driven through 5k from a ramp about VDD - 50 mV, as in the
# sa_offset bench, but with SAE high for as long as in the periphery run's read. SAE is low for as
# long again and at least 2 ns: after a reset of about 1 ns the sense amplifier still leans to its
# last decision, which a rising ramp reads as a positive offset. The corner's nominal models
# carry no mismatch, so this is the slice's systematic offset alone.

def offset(bench, width):
    period = width + max(width, OFFSET_RESET)
    span = OFFSET_CYCLES * period
    half = OFFSET_RANGE / 2
    nets = {"BL": "BL", "BLB": "BLB", "VDDC": "VDDC", "VDDD": "VDDD", "PRE_N": "PRE_N", "WEP": "LOW",
            "WAS": "LOW", "D": "LOW", "SAE": "SAE", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
    nets.update({f"WL{k}": "LOW" for k in range(4)})
    nets.update({f"VG{k}": f"VG{k}" for k in range(4)})
    lines = ["VDD VDD 0 {vdd}", "VSS VSS 0 0", "VHI HI 0 {vdd}", "VLO LO 0 0",
             f"VBL BLS 0 PWL(0 {{vdd-0.05-{half}}} {ns(span)} {{vdd-0.05+{half}}})",
             f"VBLB BLBS 0 PWL(0 {{vdd-0.05+{half}}} {ns(span)} {{vdd-0.05-{half}}})",
             "RBL BLS BL 5k", "RBLB BLBS BLB 5k",
             f"VSAE SAES 0 PULSE(0 {{vdd}} {ns(SAE_FIRST)} 50p 50p {ns(width - 50e-12)} {ns(period)})",
             f"XBSAE SAES VSS VSS VDD VDD SAE {HD}buf_8",
             f"CSAE SAE VSS {(COLUMNS - 1) * net_capacitance(bench.slice, 'SAE'):.4e}",
             f"XBPRE HI VSS VSS VDD VDD PRE_N {HD}buf_2", f"XBLO LO VSS VSS VDD VDD LOW {HD}buf_2",
             "* SLICE", f"XSLICE {connect(bench.slice_ports, nets, 'column_slice')} column_slice",
             "* OUTPUT LOAD", f"XREG LOW Q VSS VSS VDD VDD QR {HD}dfxtp_1", "CQ Q VSS 10f",
             ".save v(q)", f".tran 10p {ns(span + period)}", ".control", "run",
             f"meas tran q_first find v(q) at={ns(SAE_FIRST + period - 0.1e-9)}",
             f"meas tran q_set when v(q)={bench.half} rise=1 from={ns(SAE_FIRST + period)}", ".endc"]
    deck = bench.deck("model offset: the extracted slice's sense amplifier on a bitline ramp", lines)
    values = bench.simulate("offset", deck, ["q_first", "q_set"])
    if values["q_first"] > bench.half:
        raise Failure(f"Q is high at {-OFFSET_RANGE * 1000:.0f} mV, below the ramp; see offset.log")

    # the difference at the SAE edge that set Q
    edge = SAE_FIRST + period * ((values["q_set"] - SAE_FIRST) // period)
    return -OFFSET_RANGE + 2 * OFFSET_RANGE * edge / span


def offset_sigma_limit():
    """The specification's bound on the offset sigma, row sa_offset of the locked limits."""
    path = ROOT / "signoff/achquad.limits.toml"
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == "sa_offset"]
    if len(rows) != 1 or rows[0].get("statistic") != "sigma" or rows[0].get("unit") != "mV" or "max" not in rows[0]:
        raise Failure(f"{path.name} has no single row sa_offset bounding a sigma in mV")
    return rows[0]["max"] * 1e-3


# TRANSISTOR READ
# The read bench's own deck on the extracted slice, which the netlist carries in place of its schematic

def macro(bench):
    lines = (ROOT / "benches/read.sp").read_text().split("\n")
    text = [lines[0], f".include {bench.header}", f".include {bench.netlist}"]
    for line in lines[1:]:
        found = re.match(r"\.include\s+\.\./cells/(\w+)\.spice", line, re.I)
        if found and found[1] == "column_slice":
            continue
        text.append(f".include {ROOT}/cells/{found[1]}.spice" if found else line)
    return bench.start("macro", "\n".join(text))


# The row model_agreement compares the model with the transistors at this corner alone, so the whole
# macro is read here alone. At the other corners the read bench runs the same deck, and its access
# is the transistors' figure beside the model's.
AGREEMENT_CORNER = "tt_27C_1v80"
MACRO_FIGURES = ["access_ns", "wl_ns", "rwl_ns", "sae_ns", "wl_width_ns", "split_mv", "bl_swing_mv", "energy_pj",
                 "energy_reg_pj", "energy_ctrl_pj", "energy_replica_pj", "energy_row_pj", "energy_column_pj",
                 "energy_out_pj"]


# MODEL

def compile_model(bench):
    source = ROOT / "model/achquad.sv"
    if not source.exists():
        raise Failure("model/achquad.sv is missing")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model_read.vvp", str(ROOT / "benches/model_read.sv"),
                               str(source)], cwd=bench.folder, capture_output=True, text=True)
    (bench.folder / "model_read.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise Failure(f"iverilog failed; see model_read.log\n{compiled.stderr.strip()}")


def model(bench, name, parameters, wanted, *options):
    path = bench.folder / f"{name}.params"
    notes = {"sa_offset_sigma": "  # the bound of the row sa_offset: the corner's models carry no mismatch"}
    path.write_text(f"# {os.environ.get('SIGNOFF_CORNER', '')}, block runs of benches/model.py\n" +
                    "".join(f"{key} {value:.6e}{notes.get(key, '')}\n" for key, value in parameters.items()))
    run = subprocess.run(["vvp", "-n", "model_read.vvp", f"+achquad_params={path.name}", *options],
                         cwd=bench.folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    with open(bench.folder / "model_read.log", "a") as log:
        log.write(f"# {name}.params {' '.join(options)}\n{text}")
    if run.returncode or re.search(r"(?mi)^(error|fatal)|\$fatal", text):
        raise Failure(f"the model's read of {path.name} failed; see model_read.log\n{text.strip()}")
    values = {key.lower(): float(value) for key, value in VALUE.findall(text)}
    missing = [key for key in wanted if key not in values]
    if missing:
        raise Failure(f"the model's read of {path.name} printed no {' '.join(missing)}; see model_read.log")
    return values


def main():
    bench = None
    try:
        bench = Bench()
        job, wanted, (write, reads, read_figures) = periphery(bench)
        edges, read = slower_read(bench.finish(job, wanted), reads, read_figures)
        capacitance, current = bitline(bench)
        edges["write_start"], edges["read_start"] = write.rise, read.rise
        reads = column(bench, edges, capacitance)
        footered, unfootered, vg_settled = leakage(bench)
        mean_offset = offset(bench, edges["sae_off_r"] - edges["sae_on_r"])
        # The transistor read runs after the block runs, not beside them, so that the bench holds one
        # whole macro at a time: with the read beside them, the clean-clone CI run of b76b199 ran out
        # of memory at four jobs and the kernel ended this read at ss_n40C_1v62
        # (doc/notes/signoff-out-of-memory.md)
        compared = os.environ.get("SIGNOFF_CORNER") == AGREEMENT_CORNER
        macro_values = bench.finish(macro(bench), MACRO_FIGURES) if compared else None

        slowest = max(reads, key=lambda read: read["sense"] + read["output"])
        energies = {f"e_{supply.lower().removeprefix('vdd_')}": -bench.vdd * edges[f"q_{supply.lower()}"]
                    for supply in SUPPLIES}
        parameters = {
            "vdd": bench.vdd,
            "t_clock": edges["dummy_r"] - edges["clk_r"],
            "t_decode": edges["wlb_r"] - edges["dummy_r"],
            "t_wordline": edges["wl_on_r"] - edges["wlb_r"],
            "t_split": edges["sae_on_r"] - edges["wl_on_r"],
            "t_sense": slowest["sense"],
            "t_output": slowest["output"],
            "t_wordline_on": edges["wl_off_r"] - edges["wl_on_r"],
            "i_cell": current,
            "c_bitline": capacitance,
            **energies,
            "e_sense": sum(read["sense_energy"] for read in reads) / len(reads),
            "e_out": COLUMNS * sum(read["out_energy"] for read in reads) / len(reads),
            "i_leak_word_footered": footered,
            "i_leak_word_unfootered": unfootered,
            "sa_offset_sigma": offset_sigma_limit(),
            "sa_offset_mean": mean_offset,
        }
        bad = [name for name, value in parameters.items() if not value > 0 and name not in ("vdd", "sa_offset_mean")]
        if bad:
            raise Failure(f"parameters not above zero: {' '.join(bad)}")
        compile_model(bench)
        figures = model(bench, "model", parameters,
                        ["model_access_ns", "model_read_energy_pj", "model_leakage_ua", "model_leakage_unfootered_ua",
                         "model_split_mv", "model_bl_swing_mv", "model_column_energy_pj", "model_read_margin_mv"])

        # A cell too weak for the replica's timing: the model must leave Q unknown
        offset_total = OFFSET_SIGMAS * parameters["sa_offset_sigma"] + abs(mean_offset)
        least = offset_total * parameters["c_bitline"] / parameters["t_split"]
        weak = model(bench, "weak", {**parameters, "i_cell": WEAK_CELL * least},
                     ["model_read_margin_mv", "model_q_unknown"], "+expect_unknown")
    except (Failure, OSError) as error:
        # a run still going must not outlive a failed bench
        if bench:
            bench.stop()
        sys.exit(f"model: {error}")

    # RESULTS
    print(f"model_access_ns = {figures['model_access_ns']:.4f}")
    if compared:
        access = macro_values["access_ns"]
        print(f"access_ns = {access:.4f}")
        print(f"access_error_pct = {100 * abs(figures['model_access_ns'] - access) / access:.2f}")
    else:
        print(f"The transistors' read is run at {AGREEMENT_CORNER} alone; the read bench gives their access here.")
    print(f"model_read_energy_pj = {figures['model_read_energy_pj']:.4f}")
    print(f"model_leakage_ua = {figures['model_leakage_ua']:.6f}")
    print(f"model_leakage_unfootered_ua = {figures['model_leakage_unfootered_ua']:.6f}")
    print(f"model_split_mv = {figures['model_split_mv']:.1f}")
    print(f"model_bl_swing_mv = {figures['model_bl_swing_mv']:.1f}")
    print(f"model_column_energy_pj = {figures['model_column_energy_pj']:.4f}")
    print(f"read_margin_mv = {figures['model_read_margin_mv']:.1f}")
    print(f"sa_offset_mean_mv = {mean_offset * 1000:.1f}")
    print(f"sa_offset_sigma_mv = {parameters['sa_offset_sigma'] * 1000:.1f}")
    print(f"i_cell_least_ua = {least * 1e6:.2f}")
    print(f"weak_cell_i_ua = {WEAK_CELL * least * 1e6:.2f}")
    print(f"weak_cell_margin_mv = {weak['model_read_margin_mv']:.1f}")
    print(f"weak_cell_q_unknown = {weak['model_q_unknown']:.0f}")

    for name in ("t_clock", "t_decode", "t_wordline", "t_split", "t_sense", "t_output", "t_wordline_on"):
        print(f"{name}_ns = {parameters[name] * 1e9:.4f}")
    for name in ("e_reg", "e_ctrl", "e_replica", "e_row", "e_sense", "e_out"):
        print(f"{name}_pj = {parameters[name] * 1e12:.4f}")
    print(f"i_cell_ua = {parameters['i_cell'] * 1e6:.2f}")
    print(f"c_bitline_ff = {parameters['c_bitline'] * 1e15:.2f}")
    wire = net_capacitance(bench.slice, "BL") + 3 * net_capacitance(bench.wires, "BL")
    print(f"c_bitline_wire_ff = {wire * 1e15:.2f}")
    print(f"i_leak_word_footered_na = {footered * 1e9:.4f}")
    print(f"i_leak_word_unfootered_na = {unfootered * 1e9:.4f}")
    print(f"leak_vg_settled_mv = {vg_settled * 1000:.1f}")

    # Stage times on the read bench's scale (CLK pin to each node), beside the transistor run's own
    model_wl = parameters["t_clock"] + parameters["t_decode"] + parameters["t_wordline"]
    print(f"model_wl_ns = {model_wl * 1e9:.4f}")
    print(f"model_sae_ns = {(model_wl + parameters['t_split']) * 1e9:.4f}")
    if compared:
        for name in MACRO_FIGURES[1:]:
            print(f"transistor_{name} = {macro_values[name]:.4f}")
    print(f"column_wl_to_sae_ns = {slowest['wl_to_sae'] * 1e9:.4f}")
    print(f"column_split_mv = {min(read['split'] for read in reads) * 1000:.1f}")
    print(f"column_bl_swing_mv = {max(read['swing'] for read in reads) * 1000:.1f}")
    print(f"sae_rise_ns = {(edges['sae_high_r'] - edges['sae_low_r']) * 1e9:.4f}")
    print(f"wl_rise_ns = {(edges['wl_high_r'] - edges['wl_low_r']) * 1e9:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")

    if weak["model_q_unknown"] != 1:
        sys.exit("model: a read with a negative margin gave a word; see model_read.log")


if __name__ == "__main__":
    main()
