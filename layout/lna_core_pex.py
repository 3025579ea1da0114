import os
import re
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

from lna_pad_pex import LABELLED, MAGIC, farads

GDS = Path("build/gds/lna_core.gds")
SCHEMATIC = Path("circuits/lna_core.spice")
FOLDER = Path("build/gds/lna_core_pex")
OUTPUT = Path("build/gds/lna_core_extracted.spice")

# Magic can't hold the kit's Schottky, so every device comes from the schematic as it is, on the
# schematic's nets, which the layout labels one and all. The kit's LVS deck has matched them to the
# drawing. Magic's wiring capacitance is kept whole.


def flatten(gds, folder):
    """The cell as one flat cell named flat, with only the top cell's texts naming nets."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("lna_core")
    if cell is None:
        sys.exit(f"lna_core_pex.py: {gds} has no cell lna_core")
    out = db.Layout()
    out.dbu = layout.dbu
    flat = out.create_cell("flat")
    for index in layout.layer_indexes():
        target = out.layer(layout.get_info(index))
        if layout.get_info(index).layer in LABELLED:
            flat.shapes(target).insert(db.Region(cell.begin_shapes_rec(index)))
            flat.shapes(target).insert(db.Texts(cell.shapes(index)))
        else:
            flat.shapes(target).insert(cell.begin_shapes_rec(index))
    options = db.SaveLayoutOptions()
    options.format, options.write_context_info = "GDS2", False
    folder.mkdir(parents=True, exist_ok=True)
    flat.write(str(folder / "flat.gds"), options)


def magic(folder):
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    (folder / "extract.tcl").write_text(MAGIC)
    for old in ("flat.ext", "flat.spice"):
        (folder / old).unlink(missing_ok=True)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    if "SCRIPT FINISHED" not in run.stdout or not (folder / "flat.spice").exists():
        sys.exit(f"lna_core_pex.py: Magic did not finish, see {folder}/extract.log")
    return (folder / "flat.ext").read_text(), (folder / "flat.spice").read_text()


def schematic(path):
    """The ports and the device lines of lna_core, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(r"^\.subckt\s+lna_core\s+(.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        sys.exit(f"lna_core_pex.py: {path} has no .subckt lna_core")
    lines = [line.split(";")[0].strip() for line in body[2].splitlines()]
    return body[1].split(), [line for line in lines if line and line[0] in "Xx"]


def capacitors(ext, spice, nets):
    """(net, net, farads) of every capacitor that Magic wrote, and Magic's device count by model."""
    names = {net: net for net in nets}
    for substrate in re.findall(r'^substrate "([^"]+)"', ext, re.M):
        names[substrate] = names[substrate.rstrip("!")] = "gnd"
    found, devices = [], Counter()
    for line in spice.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            first, second = (names.get(node, re.sub(r"\W", "_", node)) for node in words[1:3])
            if first != second:
                found.append((first, second, farads(words[3])))
        elif words and words[0][0] in "Xx":
            devices[next(word for word in reversed(words) if "=" not in word).lower()] += 1
    return found, devices


def main():
    ports, devices = schematic(SCHEMATIC)
    nets = {word.lower() for line in devices for word in line.split()[1:] if "=" not in word}
    flatten(GDS, FOLDER)
    found, drawn = capacitors(*magic(FOLDER), nets)
    for net in ("in", "b1", "e1"):
        if not any(net in pair[:2] for pair in found):
            sys.exit(f"lna_core_pex.py: Magic found no capacitance on {net}")

    wanted = Counter(next(word for word in reversed(line.split()) if "=" not in word).lower()
                     for line in devices if "schottky" not in line.lower())
    if any(drawn[model] < count for model, count in wanted.items()):
        sys.exit(f"lna_core_pex.py: Magic found {dict(drawn)}, the schematic holds {dict(wanted)}")

    lines = ["* lna_core, Magic's capacitance with the schematic's devices", f".subckt lna_core {' '.join(ports)}"]
    lines += devices
    lines += [f"Cw{n} {a} {b} {value:.6g}" for n, (a, b, value) in enumerate(found)]
    loose = sorted({node for a, b, _ in found for node in (a, b)} - nets - {"gnd"})
    lines += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)]  # a DC path for ngspice
    lines += [".ends lna_core", ""]
    OUTPUT.write_text("\n".join(lines))

    totals = defaultdict(float)
    for a, b, value in found:
        totals[a] += value
        totals[b] += value
    print(f"lna_core_wiring_ff = {sum(value for *_, value in found) * 1e15:.2f}")
    for net in ("in", "b1", "e1", "bref"):
        print(f"lna_core_{net}_ff = {totals[net] * 1e15:.2f}")
    print(f"lna_core_loose_nets = {len(loose)}")


if __name__ == "__main__":
    main()
