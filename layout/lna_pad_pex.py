import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

GDS = Path("build/gds/lna_pad.gds")
FOLDER = Path("build/gds/lna_pad_pex")
OUTPUT = Path("build/gds/lna_pad_extracted.spice")
PORTS = ["rfin", "vcc", "gnd"]
LABELLED = {1, 5, 31, 40, 46, 8, 10, 30, 50, 67, 126, 134}  # layers whose top-cell texts name nets

# Magic can't hold the kit's ESD diodes, so they come from the schematic as they are, on the nets of
# their labelled pins. Magic's own capacitors are kept whole.
DIODES = ["xdvss vcc rfin gnd diodevss_2kv", "xdvdd vcc rfin gnd diodevdd_2kv"]

# MAGIC
# The commands of the sign-off tool's own capacitance extraction, on the same flat copy
MAGIC = """crashbackups stop
if {[catch {
drc off
gds read flat.gds
if {[cellname list exists "flat"] eq 0} { error {the cell was not read} }
load "flat"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }
quit -noprompt
"""


def flatten(gds, folder):
    """The cell as one flat cell named flat. Only the top cell's texts name nets, so a PCell's own
    pin names are kept off the metal layers."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("lna_pad")
    if cell is None:
        sys.exit(f"lna_pad_pex.py: {gds} has no cell lna_pad")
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
        sys.exit(f"lna_pad_pex.py: Magic did not finish, see {folder}/extract.log")
    return (folder / "flat.ext").read_text(), (folder / "flat.spice").read_text()


def farads(word):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    match = re.fullmatch(r"([-+\d.eE]+)([afpn]?)f?", word, re.I)
    if not match:
        sys.exit(f"lna_pad_pex.py: cannot read the capacitance {word}")
    return float(match[1]) * scale.get(match[2].lower(), 1.0)


def capacitors(ext, spice):
    """(net, net, farads) of every capacitor that Magic wrote, on the schematic's net names."""
    names = {port: port for port in PORTS}
    for substrate in re.findall(r'^substrate "([^"]+)"', ext, re.M):
        names[substrate] = names[substrate.rstrip("!")] = "gnd"
    found = []
    for line in spice.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            first, second = (names.get(node, re.sub(r"\W", "_", node)) for node in words[1:3])
            if first != second:
                found.append((first, second, farads(words[3])))
        elif words and words[0][0] in "XxMmDdQqRr":
            sys.exit(f"lna_pad_pex.py: Magic found a device, {line.strip()}, that this cell must not hold")
    return found


def main():
    flatten(GDS, FOLDER)
    found = capacitors(*magic(FOLDER))
    if not any("rfin" in pair[:2] for pair in found):
        sys.exit("lna_pad_pex.py: Magic found no capacitance on rfin")

    lines = ["* lna_pad, Magic's capacitance with the schematic's ESD diodes", f".subckt lna_pad {' '.join(PORTS)}"]
    lines += DIODES
    lines += [f"Cw{n} {a} {b} {value:.6g}" for n, (a, b, value) in enumerate(found)]
    loose = sorted({node for a, b, _ in found for node in (a, b)} - set(PORTS))
    lines += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)]  # a DC path for ngspice
    lines += [".ends lna_pad", ""]
    OUTPUT.write_text("\n".join(lines))

    totals = defaultdict(float)
    for a, b, value in found:
        totals[a] += value
        totals[b] += value
    for net in PORTS:
        print(f"lna_pad_{net}_ff = {totals[net] * 1e15:.2f}")


if __name__ == "__main__":
    main()
