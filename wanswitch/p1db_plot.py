"""Loss against input level at one corner: stepped, as the bench settles it, and every level iterated.

    python -m wanswitch.p1db_plot RUN_FOLDER EVERY_FOLDER OUTPUT.png

RUN_FOLDER is the p1db bench's run folder of the corner, EVERY_FOLDER that of the same bench
run with --every-level (make p1db-validate makes both).
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .spot import view_of  # noqa: E402


def loss(steps):
    return [step["level"] for step in steps], [step["level"] - step["pout"] for step in steps]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, every, output = Path(argv[0]), Path(argv[1]), Path(argv[2])
    bench = json.loads((run / "settled.json").read_text())
    iterated = json.loads((every / "settled.json").read_text())
    caption = f"{run.name}, {view_of(run)} sw_core, make p1db-validate"

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(*loss(bench["unsettled"]), "s--", color="tab:grey", markersize=3, linewidth=1.0,
              label="stepped every 3.5 ns")
    axes.plot(*loss(iterated["settled"]), "o", color="tab:orange", markersize=6, fillstyle="none",
              label="settled, every level iterated")
    axes.plot(*loss(bench["settled"]), ".-", color="tab:blue", markersize=5, linewidth=1.2, label="settled, p1db bench")
    reference = bench["settled"][0]["level"] - bench["settled"][0]["pout"]
    axes.axhline(reference + 1.0, color="black", linewidth=0.8, linestyle=":", label="1 dB compression")
    axes.set_xlabel("available power at TX (dBm)")
    axes.set_ylabel("insertion loss TX to ANT (dB)")
    axes.set_title(caption, fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "python -m wanswitch.p1db_plot", "Description": caption})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
