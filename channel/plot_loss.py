"""Generates doc/channel_loss.png, the channel's insertion loss and FEXT to 4 GHz"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import analysis  # noqa: E402

OUTPUT = ROOT / "doc" / "channel_loss.png"
SWEEP = (10e6, 4e9, 400)


def main():
    # Sweep the channel alone and with pads
    print("sweeping the channel between 50 ohm ports", flush=True)
    frequency, sdd21, fext = analysis.channel_response(SWEEP)
    print("sweeping again with 200 fF at every pad", flush=True)
    _, sdd21_pads, fext_pads = analysis.channel_response(SWEEP, pad_capacitance=200e-15)

    loss = analysis.insertion_loss_db(frequency, sdd21, 1e9)
    loss_pads = analysis.insertion_loss_db(frequency, sdd21_pads, 1e9)
    coupling = analysis.fext_db(frequency, fext, 1e9)
    print(f"insertion loss at 1 GHz = {loss:.2f} dB, {loss_pads:.2f} dB with pads")
    print(f"FEXT at 1 GHz = {coupling:.2f} dB")

    # Plot
    gigahertz = frequency / 1e9
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(gigahertz, 20 * np.log10(np.abs(sdd21)), color="tab:blue",
              label="Sdd21, channel alone")
    axes.plot(gigahertz, 20 * np.log10(np.abs(sdd21_pads)), color="tab:blue", linestyle="--",
              label="Sdd21, 200 fF at each pad")
    axes.plot(gigahertz, 20 * np.log10(np.abs(fext)), color="tab:red",
              label="FEXT, channel alone")
    axes.plot(gigahertz, 20 * np.log10(np.abs(fext_pads)), color="tab:red", linestyle="--",
              label="FEXT, 200 fF at each pad")
    axes.plot([1, 1], [-loss, coupling], "ko", markersize=3)
    axes.annotate(f"{-loss:.1f} dB", (1, -loss), xytext=(6, -12), textcoords="offset points")
    axes.annotate(f"{coupling:.1f} dB", (1, coupling), xytext=(6, 6), textcoords="offset points")
    axes.set_xlim(0, 4)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential response (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()

    OUTPUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUTPUT, dpi=100)
    print(f"wrote {OUTPUT.relative_to(ROOT)}, {OUTPUT.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
