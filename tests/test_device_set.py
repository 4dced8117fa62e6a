import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$", re.I)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def device_models(text):
    """(instance, model) for every kit device: a subcircuit call or MOS element naming a sky130_fd_pr model."""
    found = []
    for line in logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "M" and len(words) >= 6:
            found.append((words[0], words[5]))
        elif kind == "X":
            found.extend((words[0], word) for word in words[1:] if KIT_DEVICE.match(word))
    return found


def test_hand_written_cells_use_only_the_specified_devices():
    models = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        models += [(path.name, instance, model) for instance, model in device_models(path.read_text())]
    assert len(models) > 100
    assert [row for row in models if row[2] not in ALLOWED] == []


def test_other_models_are_found():
    text = "\n".join([
        ".subckt cell A B VDD VSS",
        "XN1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "XN3 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 $ low-Vt",
        "XP1 A B",
        "+ VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
        "M1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
        "* XN9 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
        "X2 A B VDD VSS sky130_fd_sc_hd__inv_2",
        ".ends",
    ])
    assert [model for _, model in device_models(text) if model not in ALLOWED] == [
        "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_g5v0d10v5"]
