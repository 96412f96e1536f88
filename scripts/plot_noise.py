"""Closed-loop phase noise by source, the generator of doc/plots/phase_noise_tt.png"""

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "oscillator": "QVCO (tank, pairs, tails)",
    "bias": "bias lines and vvar",
    "pump": "pump",
    "r1": "filter R1",
    "reference": "reference (assumed)",
    "divider": "dividers",
    "buffer": "output buffer",
}


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 scripts/plot_noise.py SPECTRA.json OUT.png TITLE", file=sys.stderr)
        return 2
    source, target, title = arguments
    print(f"plot_noise: reading {source}")
    with open(source) as stream:
        table = json.load(stream)
    frequency = np.array(table["frequency_hz"])

    # Draw each source and their sum as L(f)
    figure, axes = plt.subplots(figsize=(7.0, 4.2), dpi=100)
    total = np.zeros_like(frequency)
    for name, label in LABELS.items():
        density = np.array(table[name])
        total += density
        axes.semilogx(frequency, 10 * np.log10(density / 2), label=label, linewidth=1.2)
    axes.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.2, linestyle=":", label="total")
    axes.semilogx(frequency, 10 * np.log10(np.array(table["free_running"]) / 2), color="gray",
                  linestyle="--", linewidth=1, label="free-running QVCO and bias")
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_noise: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
