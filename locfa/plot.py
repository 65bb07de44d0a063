"""Plot of a judged ramp: output code against input, with the ideal staircase."""

import argparse
import sys

import numpy as np

from .transfer import ideal_code


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the judged samples of a ramp.")
    parser.add_argument("table", help="table written by locfa.ramp --table")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--title", default="ramp")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(arguments.table, ndmin=2)
    vin, code = data[:, 0], data[:, 1]
    grid = np.linspace(0.78, 1.14, 2000)

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.step(grid, ideal_code(grid), where="post", color="0.6", label="ideal")
    axis.plot(vin, code, ".", markersize=4, label="converter")
    axis.set_xlabel("VIN at the sampling edge (V)")
    axis.set_ylabel("extended code (-1 = UNR, 16 = OVR)")
    axis.set_title(arguments.title)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(arguments.image)
    for v, c in zip(vin, code):
        print(f"{v:.4f} {int(c)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
