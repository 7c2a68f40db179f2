#!/usr/bin/env python3
"""Plot the lock transient written by the loop_lock bench (loop_cycles.txt)."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target, title="Typical-corner lock from preset codes (schematic, loop_lock)"):
    cycles = np.loadtxt(source, ndmin=2)
    if cycles.shape[0] < 2 or cycles.shape[1] != 3:
        raise SystemExit(f"{source}: expected three columns and more than one cycle")
    time_ns, skew_ps, code = cycles.T

    figure, (phase, codes) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    phase.plot(time_ns, skew_ps, marker=".", linewidth=1)
    phase.axhline(0, color="grey", linewidth=0.5)
    phase.set_ylabel("ckr - ref (ps)")
    codes.step(time_ns, code, where="post")
    codes.axhline(16, color="grey", linewidth=0.5)
    codes.set_ylabel("TDC code")
    codes.set_xlabel("time (ns)")
    phase.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_lock.py loop_cycles.txt out.png [title]")
    main(*sys.argv[1:])
