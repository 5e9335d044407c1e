"""Channel figures"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import analysis, drivers  # noqa: E402
from channel.prbs import prbs  # noqa: E402

UI = 500e-12


def main():
    # Sweep between 50 ohm ports, alone and with pads
    print("# AC sweep between 50 ohm ports", flush=True)
    frequency, sdd21, fext = analysis.channel_response((10e6, 4e9, 400))
    _, sdd21_pads, fext_pads = analysis.channel_response((10e6, 4e9, 400), pad_capacitance=200e-15)
    print(f"loss_1ghz_db = {analysis.insertion_loss_db(frequency, sdd21):.3f}")
    print(f"loss_1ghz_pads_db = {analysis.insertion_loss_db(frequency, sdd21_pads):.3f}")
    print(f"fext_1ghz_db = {analysis.fext_db(frequency, fext):.3f}")
    print(f"fext_1ghz_pads_db = {analysis.fext_db(frequency, fext_pads):.3f}")

    # Pulse through driver, channel and a 200 fF/50 ohm load
    print("# pulse response, transient against AC", flush=True)
    grid, pulse, predicted, _ = analysis.channel_pulse(UI)
    taps = analysis.cursors(grid, pulse, UI)
    print(f"pulse_peak_mv = {taps['main'] * 1e3:.2f}")
    print(f"pulse_peak_ns = {taps['time'] * 1e9:.3f}")
    for index, name in ((-1, "pre1"), (1, "post1"), (2, "post2"), (3, "post3")):
        print(f"pulse_{name}_mv = {taps[index] * 1e3:.2f}")
    print(f"pulse_mismatch_percent = {analysis.pulse_mismatch(pulse, predicted) * 100:.3f}")

    # CPU of a 150 ns PRBS7 transient at two step limits
    bits = [int(bit) for bit in prbs(7, 300)]
    for step, name in ((2e-12, "2ps"), (5e-12, "5ps")):
        print(f"# 150 ns PRBS7 transient, step limit {name}", flush=True)
        deck = drivers.deck_text(bits, ui=UI, stop=150e-9, step=step)
        _, cpu = analysis.run_ngspice(deck, ["wave.txt"])
        print(f"cpu_150ns_{name}_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
