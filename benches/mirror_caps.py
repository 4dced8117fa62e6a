"""Wiring capacitance of the sense amplifier's mirror nodes in the extracted column slice."""
import collections
import os
import re
import sys

PAIRS = [("x1", "x2"), ("out1", "out2"), ("set", "clr")]
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def femtofarads(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match:
        raise ValueError(f"unparsed capacitance {text!r}")
    value, unit = match.groups()
    if unit and unit.lower() not in SCALE:
        raise ValueError(f"unknown unit in {text!r}")
    return float(value) * (SCALE[unit.lower()] if unit else 1e15)


def node_totals(path):
    totals = collections.defaultdict(float)
    inside = False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == "column_slice"
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"unparsed capacitor line: {line.strip()}")
            value = femtofarads(words[3])
            totals[words[1].lower()] += value
            totals[words[2].lower()] += value
    return totals


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.exists(netlist):
        sys.exit("mirror_caps: SIGNOFF_NETLIST is not set or not there")
    totals = node_totals(netlist)
    worst = 0.0
    for left, right in PAIRS:
        names = [f"xsa_{left}", f"xsa_{right}"]
        missing = [name for name in names if name not in totals]
        if missing:
            sys.exit(f"mirror_caps: no capacitor on {', '.join(missing)} in the extracted slice")
        a, b = (totals[name] for name in names)
        print(f"{left}_ff = {a:.3f}")
        print(f"{right}_ff = {b:.3f}")
        worst = max(worst, 200 * abs(a - b) / (a + b))
    print(f"mirror_mismatch_pct = {worst:.2f}")


if __name__ == "__main__":
    main()
