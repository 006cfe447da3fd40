"""ant_l sensitivity: python -m wanswitch.sensitivity MODE CORNER.

Reruns the deck of an earlier `signoff sim signoff/wanswitch.toml sp_MODE --corner CORNER`
with the inductance of ant_l scaled by 0.9 and 1.1 and with its series resistance doubled.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import sparams

CASES = {"nominal": (1.0, 1.0), "L -10%": (0.9, 1.0), "L +10%": (1.1, 1.0), "Q halved": (1.0, 2.0)}


def rerun(source, target, lscale, rscale):
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "run.sp", target / "run.sp")
    cells = (source / "cells.spice").read_text()
    cells, count = re.subn(r"(?m)^(xl_ant .* inductor2 .*)$", rf"\1 lscale={lscale} rscale={rscale}", cells, flags=re.I)
    if count != 1:
        raise RuntimeError(f"expected one ant_l inductor instance in {source / 'cells.spice'}, found {count}")
    (target / "cells.spice").write_text(cells)
    init = source.resolve().parents[2] / "spice"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")
    with open(target / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {target}, see run.log")


def main(argv):
    if len(argv) != 2 or argv[0] not in sparams.THROWS:
        print("usage: python -m wanswitch.sensitivity tx|rx CORNER", file=sys.stderr)
        return 2
    mode, corner = argv
    source = Path(f"build/signoff/wanswitch.sim.sp_{mode}/spec/sp_{mode}/{corner}")
    if not (source / "run.sp").is_file():
        print(f"no run in {source}: run signoff sim signoff/wanswitch.toml sp_{mode} --corner {corner} first", file=sys.stderr)
        return 1
    print(f"{'case':<10} {'IL dB':>7} {'iso dB':>7} {'S11 dB':>7}")
    for case, (lscale, rscale) in CASES.items():
        target = Path("build/sensitivity") / f"sp_{mode}_{corner}_{re.sub(r'[^a-z0-9]+', '_', case.lower())}"
        rerun(source, target, lscale, rscale)
        figures = sparams.band_figures(sparams.network(target / f"sp_{mode}.raw"), mode)
        print(f"{case:<10} {figures['il_db']:7.2f} {figures['iso_db']:7.2f} {figures['s11_db']:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
