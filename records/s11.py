import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT_DB = -8.0


def curve(folder, corner):
    path = os.path.join(folder, "spec", "s11", corner, "s11_curve.txt")
    if not os.path.isfile(path):
        raise SystemExit(f"s11: {path} is missing; run make s11-record first")
    frequency, s11 = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 2:
                raise SystemExit(f"s11: {path}:{number}: expected frequency and S11")
            frequency.append(float(fields[0]) / 1e9)
            s11.append(float(fields[1]))
    if not frequency:
        raise SystemExit(f"s11: {path} is empty")
    return frequency, s11


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "records", "s11")
    figure, axes = plt.subplots(figsize=(5.5, 3.5), dpi=100)
    for corner in CORNERS:
        frequency, s11 = curve(folder, corner)
        axes.plot(frequency, s11, label=corner)
    axes.axhline(LIMIT_DB, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("RF (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("S11 at the 50 ohm port, quad held, gm and quad extracted", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "s11.png"))


if __name__ == "__main__":
    main()
