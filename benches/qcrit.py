#!/usr/bin/env python3
"""Critical charge of each node holding 1, by bisection from a settled virtual ground."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEPS = 9                     # 500 fC / 2^9 = 0.98 fC resolution
HIGHEST = 500e-15
SETTLE = 5e-9                 # strike time; VG has settled in the operating point (high nodes set by .ic)
AFTER = 5e-9                  # the cell is judged this long after the strike
COLUMNS, WORDS = 16, 16
# node struck, and the value that the struck cell holds so that the node is at 1
TARGETS = (("a", 1), ("c", 1), ("b", 0), ("d", 0))


def held(word, column, stored):
    """Checkerboard data, with the struck cell (word 0, column 0) holding the value that puts its node at 1."""
    return stored if (word, column) == (0, 0) else (word + column) & 1


def deck(node, stored, charge):
    """One word row of 16 cells and one whole column, standby, one strike on cell (word 0, column 0)."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = [f"qcrit strike on {node} with {charge * 1e15:.3f} fC", f".include {header}", f".include {netlist}",
             f".include {ROOT}/cells/cell_quad.spice", "VDD VDD 0 {vdd}", "VSS VSS 0 0", ""]
    cells = []
    for column in range(COLUMNS):
        quads = range(4) if column == 0 else range(1)
        lines.append(f"XPRE{column} BL{column} BLB{column} VSS VDD precharge")
        for quad in quads:
            grounds = " ".join(f"VG{quad * 4 + k}" for k in range(4))
            lines.append(f"XQ{column}_{quad} BL{column} BLB{column} VSS VSS VSS VSS {grounds} VDD VSS cell_quad")
            cells += [(f"xq{column}_{quad}.x{k}", quad * 4 + k, column) for k in range(4)]
    for cell, word, column in cells:
        high = ("a", "c") if held(word, column, stored) else ("b", "d")
        # high nodes only, so the low nodes and VG settle in the operating point
        lines.append(".ic " + " ".join(f"v({cell}.{n})={{vdd}}" for n in high))
    amplitude = charge / 45e-12
    lines.append(f"ISTRIKE xq0_0.x0.{node} 0 EXP(0 {amplitude:.6e} {SETTLE:.6e} 5p {SETTLE:.6e} 50p)")
    row = [(cell, word, column) for cell, word, column in cells if word == 0]
    lines.append(".save v(vg0) " + " ".join(f"v({cell}.a) v({cell}.b)" for cell, _, _ in row))
    lines += [f".tran 1p {SETTLE + AFTER + 1e-9:.6e} 0 20p", ".control", "run", "let wrong = 0"]
    for cell, word, column in row:
        value = held(word, column, stored)
        lines.append(f"meas tran s{column} find v({cell}.a) at={SETTLE + AFTER:.6e}")
        lines.append(f"meas tran t{column} find v({cell}.b) at={SETTLE + AFTER:.6e}")
        lines.append(f"let wrong = wrong + abs((s{column} gt t{column}) - {value})")
    lines.append(f"meas tran vg_strike find v(vg0) at={SETTLE:.6e}")
    lines += ['echo "wrong = $&wrong"', 'echo "vg_strike = $&vg_strike"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(node, stored, charge, folder, number):
    path = folder / f"qcrit_{node}_{number}.sp"
    path.write_text(deck(node, stored, charge))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"qcrit_{node}_{number}.log").write_text(log)
    found = dict(re.findall(r"(?m)^(wrong|vg_strike) = (\S+)", log))
    if done.returncode or "wrong" not in found or re.search(r"(?m)^Error|Timestep too small", log):
        sys.exit(f"qcrit: ngspice failed on node {node} at {charge * 1e15:.2f} fC; see {path.with_suffix('.log')}")
    return float(found["wrong"]) > 0, float(found["vg_strike"])


def bisect(node, stored, folder):
    upset, vg = simulate(node, stored, HIGHEST, folder, "top")
    if not upset:
        return HIGHEST, vg, False
    low, high = 0.0, HIGHEST
    for step in range(STEPS):
        middle = (low + high) / 2
        upset, vg = simulate(node, stored, middle, folder, step)
        low, high = (low, middle) if upset else (middle, high)
    return high, vg, True


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    weakest = None
    for node, stored in TARGETS:
        charge, vg, found = bisect(node, stored, folder)
        print(f"qcrit_{node}_fc = {charge * 1e15:.3f}")
        print(f"vg_strike_{node}_mv = {vg * 1000:.1f}")
        if not found:
            print(f"note: node {node} held at the highest charge tried, {HIGHEST * 1e15:.0f} fC", file=sys.stderr)
        weakest = charge if weakest is None else min(weakest, charge)
    print(f"weakest_fc = {weakest * 1e15:.3f}")


if __name__ == "__main__":
    main()
