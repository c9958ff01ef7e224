#!/usr/bin/env python3
# ==============================================================================
# plot_model.py                   Phase noise and lock plots from the model
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rotor import constants  # noqa: E402
from rotor.parameters import Parameters  # noqa: E402
from rotor.noise import jitter_spectra  # noqa: E402
from rotor.sequencer import power_up_lock  # noqa: E402


def phase_noise(params, path, title):
    band = params.noise["isf"]["band"]
    f = np.logspace(5, np.log10(62.5e6), 300)
    spectra = jitter_spectra(params, constants.PUMP_TABLE[band], f, band=band)
    scale = (2 * np.pi * 32 * constants.F_REF) ** 2
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = sum(spectra.values())
    for name, spectrum in list(spectra.items()) + [("total", total)]:
        axes.semilogx(f, 10 * np.log10(spectrum * scale / 2), label=name, lw=2 if name == "total" else 1)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def lock(params, path, title):
    sequencer = power_up_lock(params, 28, constants.PUMP_TABLE)
    times = np.array([t for t, _, _ in sequencer.errors]) * 1e6
    errors = np.array([e for _, e, _ in sequencer.errors]) * 1e12
    running = np.array([r for _, _, r in sequencer.errors])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    upper.plot(times, sequencer.vctrls, lw=0.8)
    upper.set_ylabel("vctrl (V)")
    lower.plot(times[running], errors[running], lw=0.8)
    lower.set_ylim(-1000, 1000)
    lower.set_ylabel("fb minus ref (ps)")
    lower.set_xlabel("time from power-down release (us)")
    for axes in (upper, lower):
        axes.axvline(sequencer.release_cycle * constants.T_REF * 1e6, color="gray", lw=0.6, ls="--")
        axes.axvline(sequencer.lock_time() * 1e6, color="green", lw=0.6, ls="--")
        axes.grid(True, lw=0.3)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in ("noise", "lock"):
        raise SystemExit("usage: plot_model.py noise|lock PARAMETERS PNG")
    params = Parameters.load(arguments[1])
    if arguments[0] == "noise":
        phase_noise(params, arguments[2], f"Phase noise by source at 4.0 GHz, {params.corner}, model")
    else:
        lock(params, arguments[2], f"Lock from power-up at 3.5 GHz, {params.corner}, model")


if __name__ == "__main__":
    main(sys.argv[1:])
