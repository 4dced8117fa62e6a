#!/usr/bin/env python3

import pathlib
import re
import sys

VALUE = re.compile(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$")
CORNERS = ("ss_n40C_1v62", "ff_105C_1v98")
GROUPS = (("CE", "ce"), ("WE", "we"), ("A0..A3", "a"), ("D0..D15", "d"))


def figures(out, bench, corner):
    log = out / "spec" / bench / corner / "command.log"
    if not log.exists():
        sys.exit(f"timing_table: {log} is missing")
    return {name: float(value) for name, value in VALUE.findall(log.read_text())}


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/timing")
    inputs = {corner: figures(out, "input_timing", corner) for corner in CORNERS}
    clock = {corner: figures(out, "clock_period", corner) for corner in CORNERS}
    wanted = [f"{kind}_{key}_ns" for _, key in GROUPS for kind in ("setup", "hold")]
    wanted += ["clk_to_clki_ns", "clk_to_clkd_ns", "register_clk_to_q_ns"]
    wanted_clock = ["min_period_ns", "min_period_step_ns", "min_period_high_ns", "min_high_ns", "min_high_step_ns",
                    "relaxed_clk_to_sae_ns", "w6_read_high_ns", "w6_q_errors", "w6_sae_fired", "w6_overlap_ns"]
    for corner in CORNERS:
        missing = [name for name in wanted if name not in inputs[corner]]
        missing += [name for name in wanted_clock if name not in clock[corner]]
        if missing:
            sys.exit(f"timing_table: {corner} printed no {' '.join(missing)}")

    slices = {run.get("simulated_slice") for run in (*inputs.values(), *clock.values())}
    print(f"Pins referred to CLK at the macro's pins, ns ({'extracted slice' if slices == {1.0} else 'schematic'})")
    print()
    print("| Pin group | " + " | ".join(f"setup {corner} | hold {corner}" for corner in CORNERS) + " |")
    print("|---|" + "---|---|" * len(CORNERS))
    for label, key in GROUPS:
        cells = [f"{inputs[corner][f'setup_{key}_ns']:.3f} | {inputs[corner][f'hold_{key}_ns']:.3f}" for corner in CORNERS]
        print(f"| {label} | " + " | ".join(cells) + " |")
    print()
    print("| Clock | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    rows = (("shortest period, 50% duty (ns)", "min_period_ns", ".3f"), ("bisection step (ns)", "min_period_step_ns", ".3f"),
            ("high phase at the pin at that period (ns)", "min_period_high_ns", ".3f"),
            ("shortest high phase at the pin, 4 ns low (ns)", "min_high_ns", ".3f"), ("bisection step (ns)", "min_high_step_ns", ".3f"),
            ("CLK to SAE, relaxed read (ns)", "relaxed_clk_to_sae_ns", ".3f"),
            ("W6 read: high phase at the pin (ns)", "w6_read_high_ns", ".3f"), ("W6 read: wrong bits of Q", "w6_q_errors", ".0f"),
            ("W6 read: reads in which SAE rose", "w6_sae_fired", ".0f"),
            ("W6 read: word line over precharge (ns)", "w6_overlap_ns", ".3f"))
    for label, name, form in rows:
        print(f"| {label} | " + " | ".join(format(clock[corner][name], form) for corner in CORNERS) + " |")
    print()
    print("| Clock path | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for label, name in (("CLK to CLKI (ns)", "clk_to_clki_ns"), ("CLK to CLKD (ns)", "clk_to_clkd_ns"),
                        ("fastest register, CLKI to Q (ns)", "register_clk_to_q_ns")):
        print(f"| {label} | " + " | ".join(f"{inputs[corner][name]:.3f}" for corner in CORNERS) + " |")
    cpu = sum(run.get("cpu_s", 0.0) for run in (*inputs.values(), *clock.values()))
    print()
    print(f"ngspice CPU time: {cpu / 60:.1f} min")


if __name__ == "__main__":
    main()
