# ==============================================================================
# plot_tuning.py                   Tuning curves of the 16 ring bands
# ==============================================================================

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.getcwd())
from rotor.measure import MeasureError, frequency, read_wrdata  # noqa: E402

CODES  = range(16)
TUNES  = ("0.30", "0.435", "0.57", "0.705", "0.84")
SKIP_S = 1e-9
OUTPUT = Path("doc/plots/ring_tuning_tt.png")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 bench/plot_tuning.py RUN_FOLDER")
    folder = Path(sys.argv[1])

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, len(CODES)))
    for code in CODES:
        curve = []
        for tune in TUNES:
            path = folder / f"ring_{code}_{tune}.txt"
            try:
                data = read_wrdata(path, ["o1p", "o1n", "o3p", "o3n", "iring"])
                curve.append(frequency(data["t"], data["o1p"] - data["o1n"], 0.0, skip=SKIP_S))
            except MeasureError as exc:
                sys.exit(f"plot_tuning: band {code}, vctrl {tune} V: {exc}")
        axes.plot([float(tune) for tune in TUNES], np.array(curve) / 1e9, marker="o",
                  markersize=3, linewidth=1.0, color=colours[code], label=f"{code}")

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning, drawn ring extracted, tt, bench ring")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="center left",
                bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
