#!/usr/bin/env python3
import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["ff_105C_1v98", "sf_105C_1v98", "tt_27C_1v80", "fs_n40C_1v62", "ss_n40C_1v62"]
BRANCHES = ["reg", "ctrl", "replica", "row", "column", "out"]
VALUE = re.compile(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$")
SWEEP = re.compile(r"(?m)^l_um = ([\d.]+) ron_ohm_um = ([\d.e+-]+) ioff_vdd_pa_um = ([\d.e+-]+) "
                   r"ioff_250mv_pa_um = ([\d.e+-]+)")


class Missing(Exception):
    pass


def rows(values):
    table = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            table[(record["row"], record["where"])] = float(record["value"])
    return table


def access(table):
    found = {corner: table.get(("read_access", corner)) for corner in CORNERS}
    absent = [corner for corner, value in found.items() if value is None]
    if absent:
        raise Missing(f"read_access has no value at {' '.join(absent)}")
    return [found[corner] for corner in CORNERS]


def energy(log):
    figures = dict((name, float(value)) for name, value in VALUE.findall(log.read_text()))
    absent = [branch for branch in BRANCHES if f"energy_{branch}_pj" not in figures]
    if absent:
        raise Missing(f"{log} has no energy for {' '.join(absent)}")
    return [figures[f"energy_{branch}_pj"] for branch in BRANCHES]


def sweep(log):
    points = [tuple(float(field) for field in match) for match in SWEEP.findall(log.read_text())]
    if len(points) < 2:
        raise Missing(f"{log} holds fewer than two points of the footer sweep")
    return points


def figure(size=(4.2, 2.8)):
    plot, axes = plt.subplots(figsize=size, dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return plot, axes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="a sign-off run's spec folder, with values.csv and read/")
    parser.add_argument("footer", help="run.log of make footer-sweep")
    parser.add_argument("--run", required=True, help="the run that made spec, named in the plots' titles")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec, out = pathlib.Path(args.spec), pathlib.Path(args.out)

    try:
        times = access(rows(spec / "values.csv"))
        branches = energy(spec / "read/tt_27C_1v80/run.log")
        points = sweep(pathlib.Path(args.footer))
    except (Missing, OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")

    # ACCESS AGAINST CORNER
    plot, axes = figure()
    axes.bar(range(len(CORNERS)), times, color="#4878a8")
    axes.axhline(6, color="#b03030", linewidth=1, label="limit 6 ns")
    axes.axhline(4, color="#b03030", linewidth=1, linestyle="--", label="stretch 4 ns")
    axes.set_xticks(range(len(CORNERS)), [corner.replace("_", "\n", 1) for corner in CORNERS], fontsize=7)
    axes.set_ylabel("read access (ns)")
    axes.set_title(f"extracted slice, {args.run}", fontsize=7)
    axes.legend(fontsize=7, loc="upper left")
    plot.tight_layout()
    plot.savefig(out / "datasheet_access.png")

    # ENERGY BY BRANCH
    plot, axes = figure()
    axes.bar(range(len(BRANCHES)), branches, color="#4878a8")
    axes.set_xticks(range(len(BRANCHES)), BRANCHES, fontsize=8)
    axes.set_ylabel("energy a read (pJ)")
    axes.set_title(f"tt_27C_1v80, {sum(branches):.2f} pJ in all\nextracted slice, {args.run}", fontsize=7)
    plot.tight_layout()
    plot.savefig(out / "datasheet_energy.png")

    # FOOTER OFF CURRENT AGAINST ON RESISTANCE
    plot, axes = figure()
    length, on, off_vdd, off_low = zip(*points)
    axes.plot(on, off_vdd, "o-", color="#4878a8", markersize=3, label="off at VDD")
    axes.plot(on, off_low, "s-", color="#a87848", markersize=3, label="off at 0.25 V")
    for x, y, label in zip(on, off_vdd, length):
        axes.annotate(f"{label:g}", (x, y), fontsize=6, xytext=(2, 3), textcoords="offset points")
    axes.set_yscale("log")
    axes.set_xlabel("on resistance of 1 um (ohm um)")
    axes.set_ylabel("off current (pA/um)")
    axes.set_title("footer finger length in um, ff_105C_1v98\nschematic, make footer-sweep", fontsize=7)
    axes.legend(fontsize=7)
    plot.tight_layout()
    plot.savefig(out / "datasheet_footer.png")


if __name__ == "__main__":
    main()
