#!/usr/bin/env python3
"""Training trace figure

Generates build/logic/training.png from a bring-up trace CSV (tb/bringup.py writes one):
interpolator code, dlev and the four trims against clk250 cycles.
"""

import os
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb.bringup import read_trace  # noqa: E402


def plot(trace_path, image_path):
    os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp(prefix="mpl"))
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = read_trace(trace_path)
    cycles = trace["cycle"]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    # Draw the code as dots, because it wraps from 127 to 0
    upper.plot(cycles, trace["pi_code"], color="black", linestyle="none", marker=".", markersize=1.5)
    upper.set_ylabel("pi_code")
    upper.set_ylim(-2, 129)
    lower.plot(cycles, trace["dlev"], label="dlev", color="black", linewidth=1.0)
    for name in ("d0", "e0", "d1", "e1"):
        lower.plot(cycles, trace[f"trim_{name}"], label=f"trim {name}", linewidth=0.8)
    lower.set_ylabel("DAC code")
    lower.set_xlabel("clk250 cycle")
    lower.legend(fontsize=7, ncol=5, loc="lower right")
    figure.tight_layout()
    image_path = pathlib.Path(image_path)
    image_path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image_path)
    plt.close(figure)
    return image_path


def main():
    trace = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic" / "bringup" / "training_trace.csv"
    image = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "logic" / "training.png"
    if not trace.is_file():
        print(f"[plot_training] no trace at {trace}; run tb/bringup.py first", flush=True)
        return 1
    print(f"[plot_training] {plot(trace, image)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
