#!/usr/bin/env python3
"""Run a development deck of benches/dev at the locked corners, outside the sign-off."""

import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def corners():
    table = tomllib.loads((ROOT / "signoff/achquad.limits.toml").read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def run(deck, corner, out):
    folder = out / deck.stem / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(
        f".lib {MODELS} {corner['process']}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    text = deck.read_text().replace("$ROOT", str(ROOT))
    (folder / deck.name).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout:
        sys.exit(f"{deck.name} at {corner['name']} failed; see {folder / 'run.log'}")
    return folder / "run.log"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", action="append", help="default: every locked corner")
    parser.add_argument("--out", default=str(ROOT / "build/dev"))
    args = parser.parse_args()
    known = corners()
    for name in args.corner or known:
        if name not in known:
            sys.exit(f"unknown corner {name}")
        log = run(pathlib.Path(args.deck).resolve(), known[name], pathlib.Path(args.out))
        figures = [line for line in log.read_text().splitlines() if " = " in line and not line.startswith(("Total", "No.", "Shared", "Text", "Stack", "Library", "Current", "Maximum", "DRAM"))]
        print(f"# {name}")
        print("\n".join(figures))


if __name__ == "__main__":
    main()
