"""Every transistor that a bench simulates carries its junction areas and perimeters.

Reads the run folders that signoff leaves (a folder holding cells.spice, the netlist that signoff
assembles for the bench) under each path given, and in each follows the decks of the folder
through their .include lines, as ngspice reads them: the first definition of a subcircuit is the
one simulated. The decks are the folder's SPICE files other than cells.spice and header.spice,
which signoff writes for every bench. From the decks' top-level instances it walks down every
subcircuit that is instantiated, and fails where a MOS device in one of them has no ad, as, pd or
ps, as the kit's plain cell netlists have none. It fails as well where it finds no run folder, where
a deck holds no transistor, or where no folder holds a deck. A folder with no deck, such as that of
a bench that runs Icarus or reads capacitors from the netlist, is listed as simulating none.

    python3 tests/check_junctions.py build/signoff [more folders]
"""

import re
import sys
from pathlib import Path

# the kit's model files, which hold no subcircuit that a bench instantiates by name
MODELS = re.compile(r"libs\.tech/")
MOS = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")
DECKS = ("*.sp", "*.spice", "*.cir")
# what signoff writes in every run folder, which a deck includes
GIVEN = ("cells.spice", "header.spice")


def logical_lines(path):
    """The file's lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text(errors="replace").split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_deck(path, definitions, top, seen):
    """Adds the subcircuits of path, and of the files that it includes, to definitions (first one
    kept) and its top-level instance lines to top."""
    if path in seen:
        return
    seen.add(path)
    inside = []
    for line in logical_lines(path):
        words = line.split()
        first = words[0].lower()
        if first in (".include", ".inc"):
            name = words[1].strip("'\"")
            target = Path(name) if name.startswith("/") else path.parent / name
            if not MODELS.search(str(target)):
                if not target.exists():
                    raise SystemExit(f"FAIL {path}: included file {name} not found")
                read_deck(target.resolve(), definitions, top, seen)
        elif first == ".subckt":
            inside.append((words[1].lower(), []))
        elif first == ".ends" and inside:
            name, body = inside.pop()
            if not inside:
                definitions.setdefault(name, body)
        elif first[0] in "xm":
            (inside[-1][1] if inside else top).append(words)


def instance_model(words):
    """The subcircuit or model that an X or M line names: the last word before its parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower() if plain else ""


def decks_of(folder):
    return sorted({path for pattern in DECKS for path in folder.glob(pattern) if path.name not in GIVEN})


def check_folder(folder):
    """(cells simulated with areas, {cell: devices without areas}, transistors seen) for one run."""
    definitions, top, seen = {}, [], set()
    for deck in decks_of(folder):
        read_deck(deck.resolve(), definitions, top, seen)
    bare, with_areas, count = {}, set(), 0
    todo, walked = [("(deck)", top)], set()
    while todo:
        name, body = todo.pop()
        for words in body:
            model = instance_model(words)
            if MOS.match(model):
                count += 1
                given = {word.split("=")[0].lower() for word in words if "=" in word}
                if not all(key in given for key in AREAS):
                    bare[name] = bare.get(name, 0) + 1
                else:
                    with_areas.add(name)
            elif model in definitions and model not in walked:
                walked.add(model)
                todo.append((model, definitions[model]))
    return with_areas - set(bare), bare, count


def main(paths):
    folders = sorted({path.parent for root in paths for path in Path(root).rglob("cells.spice")})
    if not folders:
        print(f"FAIL no run folder with a cells.spice under {' '.join(paths)}")
        return 1
    failed, idle = 0, [folder for folder in folders if not decks_of(folder)]
    for folder in idle:
        print(f"no deck, so no transistor simulated: {folder}")
    if len(idle) == len(folders):
        print(f"FAIL none of the {len(folders)} run folders holds a deck")
        return 1
    folders = [folder for folder in folders if folder not in idle]
    for folder in folders:
        good, bare, count = check_folder(folder)
        if not count:
            print(f"FAIL {folder}: no transistor found in its decks")
            failed += 1
        elif bare:
            print(f"FAIL {folder}: {sum(bare.values())} of the {count} transistors in the subcircuits that it simulates"
                  " have no junction areas, in "
                  + ", ".join(f"{name} ({devices})" for name, devices in sorted(bare.items())))
            failed += 1
    kit = sorted({name for folder in folders for name in check_folder(folder)[0] if name.startswith("sky130_fd_sc")})
    print(f"{len(folders) - failed} of the {len(folders)} run folders with decks simulate every transistor with its"
          f" junction areas ({len(idle)} folders without a deck); kit cells seen with areas: {len(kit)}")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1:]))
