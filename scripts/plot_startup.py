#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, which repeats the time before every vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read {path}: {error}")
    if table.shape[1] != 2 * columns or len(table) < 2:
        raise SystemExit(f"{path}: expected {2 * columns} columns and more than one row, got {table.shape}")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]


LOADS = (("600 Ohm", "tab:blue"), ("2 mA sink", "tab:orange"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("resistor", type=Path, help="wrdata of the start-up into 600 Ohm")
    parser.add_argument("sink", type=Path, help="wrdata of the start-up into the current sink")
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    upper.axhspan(1.188, 1.212, color="tab:green", alpha=0.2, label="1.2 V +/- 1 %")
    for path, (load, color) in zip((args.resistor, args.sink), LOADS):
        time, (vout, supply_ma, ready) = read_wrdata(path, 3)
        time_us = 1e6 * time
        upper.plot(time_us, vout, color=color, label=f"vout, {load}")
        upper.plot(time_us, ready, color=color, linewidth=0.8, linestyle=":", label=f"ready, {load}")
        lower.plot(time_us, supply_ma, color=color, label=load)
    upper.set_ylabel("V")
    upper.legend(loc="center right", fontsize=7)
    lower.axhline(10, color="black", linestyle="--", linewidth=0.8)
    lower.set_ylabel("input current (mA)")
    lower.set_xlabel("time (us), en rises at 10 us")
    lower.legend(loc="upper right", fontsize=7)
    figure.suptitle("ODILA start-up at tt into 600 Ohm and into a 2 mA sink (extracted core)", fontsize=10)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    sys.exit(main())
