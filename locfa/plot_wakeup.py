"""Plot of a wake-up record: PD, DATA_VALID and the output code against time."""

import argparse
import sys

import numpy as np

from .records import RecordError, read_wrdata

COLUMNS = ("time", "vin", "dv", "pdin", "code0", "code1", "code2", "code3", "unr", "ovr")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a wake-up record.")
    parser.add_argument("record", help="wakeup.txt of a wake-up bench run")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--title", default="wake-up")
    parser.add_argument("--level", type=float, default=1.2, help="logic high of the outputs (V)")
    arguments = parser.parse_args(argv)
    try:
        columns = read_wrdata(arguments.record, COLUMNS)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    high = {name: (columns[name] > 0.5 * arguments.level).astype(int)
            for name in ("code0", "code1", "code2", "code3", "unr", "ovr")}
    bits = [high[f"code{bit}"] for bit in range(4)]
    unr, ovr = high["unr"], high["ovr"]
    code = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
    level = np.where(unr == 1, -1, np.where(ovr == 1, 16, code))
    time = columns["time"] * 1e9

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 2]})
    upper.plot(time, columns["pdin"], label="PD")
    upper.plot(time, columns["dv"], label="DATA_VALID")
    upper.set_ylabel("V")
    upper.legend(loc="upper right", fontsize=8)
    upper.set_title(arguments.title)
    lower.plot(time, level, drawstyle="steps-post", label="output (-1 = UNR, 16 = OVR)")
    lower.plot(time, (columns["vin"] - 0.80) / 0.02, color="0.6", label="(VIN - REFB) / LSB")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("code")
    lower.legend(loc="upper left", fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
