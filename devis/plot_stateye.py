"""Statistical eye plot"""

# Generates a PNG of the model's statistical eye about the even sampling code, with the bathtubs
# of both phases below it, from a LinkParameters file.
# Usage: python3 devis/plot_stateye.py PARAMETERS.json EVEN_CODE ODD_CODE OUTPUT.png

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from devis.parameters import load  # noqa: E402
from devis.stateye import sample_density, statistical_eye  # noqa: E402

FLOOR = -16


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_stateye.py PARAMETERS.json EVEN_CODE ODD_CODE OUTPUT.png")
    params = load(sys.argv[1])
    even_code, odd_code = int(sys.argv[2]), int(sys.argv[3])
    output = pathlib.Path(sys.argv[4])
    print(f"plot_stateye: {params.corner}, codes {even_code} and {odd_code}", flush=True)

    # Compute the eye and the density about the even instant
    eye = statistical_eye(params, even_code, odd_code)
    offsets, voltages, density = sample_density(params, params.sample_even_s[even_code])
    print(f"plot_stateye: open {eye.open_early_ui:.3f} UI early, {eye.open_late_ui:.3f} UI late", flush=True)

    # Draw the density and the bathtubs
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5), dpi=80, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    level = np.log10(np.maximum(density * (voltages[1] - voltages[0]), 10.0**FLOOR))
    upper.imshow(level.T, origin="lower", aspect="auto", cmap="viridis", vmin=FLOOR, vmax=0,
                 extent=[offsets[0], offsets[-1], voltages[0] * 1e3, voltages[-1] * 1e3])
    upper.axvline(0, color="white", lw=0.8, ls="--")
    upper.set_ylabel("slicer input (mV)")
    upper.set_title(f"Statistical eye, model, {params.corner}, even code {even_code}", fontsize=9)
    bathtub = eye.bathtub
    lower.plot(bathtub["phase_ui"], bathtub["log10_ber_even"], lw=1, label="even (clk)")
    lower.plot(bathtub["phase_ui"], bathtub["log10_ber_odd"], lw=1, ls="--", label="odd (clkb)")
    lower.axhline(-12, color="grey", lw=0.8)
    lower.axvspan(-eye.open_early_ui, eye.open_late_ui, color="tab:green", alpha=0.15)
    lower.set_ylim(FLOOR, 0)
    lower.set_xlim(offsets[0], offsets[-1])
    lower.set_xlabel("offset from the sampling instant (UI)")
    lower.set_ylabel("log10 BER")
    lower.legend(fontsize=7, loc="lower left")
    lower.text(0.99, 0.05, f"RJ {eye.rj_ui_rms:.3f} UI rms, DJ {eye.dj_ui:.3f} UI pp", ha="right",
               transform=lower.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_stateye: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
