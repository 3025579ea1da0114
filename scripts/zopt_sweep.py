#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RUN = Path("build/zopt_sweep")
IC_TARGET = 5.5e-3
ARRAYS = [(10, 1), (10, 2), (10, 3), (5, 6), (10, 4), (5, 8), (4, 10), (10, 5), (5, 10)]
CORNERS = {"tt": ("hbt_typ", 27), "slow_hot": ("hbt_wcs", 85), "fast_cold": ("hbt_bcs", -40)}


def deck(nx, count, lib, temp):
    devices = "\n".join(f"xq{i} cq b 0 0 npn13G2 Nx={nx}" for i in range(count))
    collector = " + ".join(f"@q.xq{i}.qnpn13g2[ic]" for i in range(count))
    return f"""input device noise parameters
.lib cornerHBT.lib {lib}
.temp {temp}
vc vc 0 1.0
lc vc cq 1u
vb vb 0 0.85
lb vb b 1u
{devices}
cb p1 b 100p
cc p2 cq 100p
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
* Newton steps on Vbe to the target collector current
let vbe = 0.85
let step = 0
while step < 12
  alter vb dc = $&vbe
  op
  let ic = {collector}
  let vbe = vbe + 0.0259*ln({IC_TARGET}/ic)
  let step = step + 1
end
echo "ic = $&ic"
sp lin 1 11.7g 11.7g 1
let zopt = 50*(1+SOpt)/(1-SOpt)
let zr = real(zopt)
let zi = imag(zopt)
let nfmin = real(NFmin)
let rn = real(Rn)
echo "zopt_re = $&zr"
echo "zopt_im = $&zi"
echo "nfmin = $&nfmin"
echo "rn = $&rn"
.endc
.end
"""


def run(nx, count, corner):
    lib, temp = CORNERS[corner]
    folder = RUN / f"{corner}_{nx}x{count}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck(nx, count, lib, temp))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, check=False)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    needed = ("ic", "zopt_re", "zopt_im", "nfmin", "rn")
    if result.returncode or any(name not in values for name in needed):
        sys.exit(f"zopt sweep: ngspice failed in {folder}")
    return {name: float(values[name]) for name in needed}


def main():
    print("| corner | emitters | array | Ic (mA) | Zopt (ohm) | NFmin (dB) | Rn (ohm) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for nx, count in ARRAYS:
            if corner != "tt" and nx * count != 40:
                continue
            v = run(nx, count, corner)
            print(f"| {corner} | {nx * count} | {count} x Nx={nx} | {v['ic'] * 1e3:.2f} | "
                  f"{v['zopt_re']:.1f} {v['zopt_im']:+.1f}j | {v['nfmin']:.2f} | {v['rn']:.1f} |")


if __name__ == "__main__":
    main()
