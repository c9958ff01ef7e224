#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py                      Lock transient of the closed loop
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rotor import measure  # noqa: E402


def main(folder, output, title):
    folder = Path(folder)
    errors = np.loadtxt(folder / "phase_error.txt", ndmin=2)
    if errors.shape[0] < 2 or errors.shape[1] != 2:
        raise SystemExit(f"{folder / 'phase_error.txt'} holds no phase-error record")
    names = ["ref_clk", "fb_clk", "vctrl", "i_vdd", "i_vcc", "probe_in", "probe_clk", "in_window"]
    data = folder / "loop.txt"
    if not data.exists():
        data = folder / "settling.txt"
    wave = measure.read_wrdata(data, names)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, ".-", markersize=3, label=data.stem + " run")
    short = folder / "short.txt"
    if short.exists():
        # Transistor run, shifted so that its first compared edge meets the settling run's
        run = measure.read_wrdata(short, names)
        half = run["ref_clk"].max() / 2
        ref = measure.crossings(run["t"], run["ref_clk"], half, "rise")
        fb = measure.crossings(run["t"], run["fb_clk"], half, "rise")
        fb = fb[(fb > ref[0] - 4e-9) & (fb < ref[-1] + 4e-9)]
        paired = np.array([edge - ref[np.argmin(np.abs(ref - edge))] for edge in fb])
        shift = errors[0, 0] - fb[0]
        top.plot((fb + shift) * 1e9, paired * 1e12, "o", markersize=4, fillstyle="none",
                 label="transistor run")
        vctrl = np.interp(fb, run["t"], run["vctrl"])
        bottom.plot((fb + shift) * 1e9, vctrl * 1e3, "o", markersize=4, fillstyle="none")
    top.legend(fontsize=7)
    top.axhspan(-50, 50, color="0.9")
    top.set_ylabel("fb minus ref (ps)")
    top.grid(True, alpha=0.3)
    stride = max(1, wave["t"].size // 4000)
    bottom.plot(wave["t"][::stride] * 1e9, wave["vctrl"][::stride] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    top.set_title(title)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png TITLE")
    main(*sys.argv[1:])
