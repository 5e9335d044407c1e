"""CTLE output eye plot"""

# Generates doc/eye_ctle_typ.png from the prbs run of a lane bench at the typical corner.
# Usage: python3 devis/plot_eye.py [LANE_RUN_FOLDER]

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from devis import lane, measure, spice_io  # noqa: E402
from channel.prbs import prbs  # noqa: E402

DEFAULT_RUN = ROOT / "build/signoff/devis/spec/lane/typ"
OUTPUT = ROOT / "doc/eye_ctle_typ.png"


def main():
    folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN
    waves = spice_io.read_wrdata(folder / "prbs" / "waves.txt", ["v(xlane.ctlep)", "v(xlane.ctlen)"])
    t = waves["time"]
    diff = waves["v(xlane.ctlep)"] - waves["v(xlane.ctlen)"]
    bits = prbs(7, lane.PRBS_BITS)
    print(f"plot_eye: {len(bits)} bits from {folder}")

    # Fold two UI around the eye
    first = measure.find_bit_delay(t, diff, bits, lane.UI, (lane.START, lane.START + 6e-9))
    eye = measure.eye(t, diff, bits, lane.UI, first, phases=64, skip=16)
    phase = np.linspace(0, 2, 257)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    for k in range(16, len(bits) - 2):
        start = first + k * lane.UI
        axes.plot(phase, 1e3 * np.interp(start + phase * lane.UI, t, diff), color="tab:blue", lw=0.5, alpha=0.35)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(f"CTLE output, typical, schematic: {eye['height_max'] * 1e3:.0f} mV, {eye['width_ui']:.2f} UI",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"plot_eye: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
