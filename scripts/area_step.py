#!/usr/bin/env python3
import re
import shutil
import subprocess
import sys
from pathlib import Path

# The dc bench's own deck at one corner, as the sign-off tool wrote it, with one HBT
# instance's area moved by 10%: the sensitivity of Ic1 to a single instance.
CORNER = sys.argv[1] if len(sys.argv) > 1 else "tt"
SOURCE = Path(f"build/signoff/fraku.sim.dc/spec/dc/{CORNER}")
RUN = Path(f"build/area_step/{CORNER}")
DEVICES = {
    "q1a": "@q.xdut.xlna.xcore.xq1a.qnpn13g2[area]",
    "qrefa": "@q.xdut.xlna.xcore.xqra.qnpn13g2[area]",
}


def run(name, device):
    folder = RUN / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SOURCE / "cells.spice", folder / "cells.spice")
    shutil.copy(SOURCE.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")
    deck = (SOURCE / "run.sp").read_text()
    if device:
        deck = deck.replace("tran 0.1n 200n\n", f"alter {device} = 1.1\ntran 0.1n 200n\n", 1)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"^ic1_ma = (\S+)$", done.stdout, re.M)
    if done.returncode or not found:
        sys.exit(f"area step: ngspice failed in {folder}")
    return float(found.group(1))


def main():
    if not (SOURCE / "run.sp").is_file():
        sys.exit(f"area step: run 'signoff sim signoff/fraku.toml dc --corner {CORNER}' first")
    reference = run("none", None)
    print(f"| instance moved to area 1.1 ({CORNER}) | Ic1 (mA) | change |")
    print("|---|---|---|")
    print(f"| none | {reference:.4f} | |")
    for name, device in DEVICES.items():
        value = run(name, device)
        print(f"| {name} | {value:.4f} | {100 * (value / reference - 1):+.2f}% |")


if __name__ == "__main__":
    main()
