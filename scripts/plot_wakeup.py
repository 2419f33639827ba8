#!/usr/bin/env python3
"""Plot of a wake-up run: vout, the vin current and pgood against time, from the bench's wakeup.dat."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_columns  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wakeup.dat written by tb/wakeup.sp")
    parser.add_argument("png", help="plot to write")
    parser.add_argument("--title", default="sarsen-rail wake-up, extracted core, tt, 1.2 V, 1.2 kohm")
    arguments = parser.parse_args(argv)

    try:
        import matplotlib
    except ImportError:
        print("plot_wakeup: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        rows = read_columns(arguments.data, 6)
    except MeasureError as error:
        print(f"plot_wakeup: {error}", file=sys.stderr)
        return 1
    time_us = [row[0] * 1e6 for row in rows]
    vout = [row[1] for row in rows]
    current_ma = [row[3] * 1e3 for row in rows]
    pgood = [row[5] for row in rows]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=80)
    axes[0].plot(time_us, vout, color="tab:blue")
    axes[0].set_ylabel("vout (V)")
    axes[1].plot(time_us, current_ma, color="tab:red")
    axes[1].set_ylabel("vin current (mA)")
    axes[2].plot(time_us, pgood, color="tab:green")
    axes[2].set_ylabel("pgood (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot_wakeup: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
