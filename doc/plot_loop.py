# Generates doc/loop_check.png, the VREG of the loop model and of the transistor channel runs, from the
# trajectories that make loop-check writes into build/loop_check/: python3 doc/plot_loop.py
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/loop_check")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/loop_check.png")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        path = os.path.join(folder, f"{corner}.csv")
        if not os.path.isfile(path):
            print(f"error: {path} is missing: run make loop-check first", file=sys.stderr)
            return 1
        data = np.loadtxt(path, delimiter=",", skiprows=1)
        axes.plot(data[:, 0] * 1e6, data[:, 2], color=colour, label=f"{corner}, transistors")
        axes.plot(data[:, 0] * 1e6, data[:, 1], color=colour, linestyle="--", label=f"{corner}, model")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREG (V)")
    axes.set_title("Closed loop at -15 dBm from the channel bench's preset")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower right")
    figure.tight_layout()
    figure.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
