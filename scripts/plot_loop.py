"""Plot of the closed loop's lock transient."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_trace(path):
    """Read the loop bench's trace and return time (us), phase error (ps) and vctrl (V)."""
    with open(path) as stream:
        header = stream.readline().split()
        if header != ["time_s", "phase_error_s", "vctrl_v"]:
            raise SystemExit(f"{path}: unexpected header {header}")
        rows = [[float(field) for field in line.split()] for line in stream if line.strip()]
    if len(rows) < 2:
        raise SystemExit(f"{path}: too few samples")
    time, error, vctrl = (list(column) for column in zip(*rows))
    return [value * 1e6 for value in time], [value * 1e12 for value in error], vctrl


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_loop.py RUN_FOLDER OUTPUT_PNG TITLE")
    folder, output, title = sys.argv[1:]
    print(f"plot_loop: reading {folder}/trace.txt")
    time, error, vctrl = read_trace(f"{folder}/trace.txt")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(time, vctrl, color="tab:blue")
    top.set_ylabel("vctrl (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(time, error, color="tab:red", marker=".", markersize=3, linewidth=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_loop: wrote {output}")


if __name__ == "__main__":
    main()
