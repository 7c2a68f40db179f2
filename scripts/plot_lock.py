#!/usr/bin/env python3
"""Plot the lock transient written by the loop_lock bench (loop_cycles.txt)."""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def target_code(source):
    with open(source) as table:
        for line in table:
            match = re.match(r"#.*target code (\d+)", line)
            if match:
                return int(match.group(1))
    raise SystemExit(f"{source}: no target code in the header")


def main(source, target, title="Typical-corner lock from preset codes (schematic, loop_lock)"):
    cycles = np.loadtxt(source, ndmin=2)
    if cycles.shape[0] < 2 or cycles.shape[1] != 5:
        raise SystemExit(f"{source}: expected five columns and more than one cycle")
    time_ns, skew_ps, code, units, acquiring = cycles.T
    aim = target_code(source)

    figure, (phase, codes, fine) = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=100)
    phase.plot(time_ns, skew_ps, marker=".", linewidth=1)
    phase.axhline(0, color="grey", linewidth=0.5)
    phase.set_ylabel("ckr - ref (ps)")
    codes.step(time_ns, code, where="post")
    codes.axhline(aim, color="grey", linewidth=0.5)
    codes.set_ylabel("TDC code")
    fine.step(time_ns, units, where="post")
    if acquiring.any():
        end = time_ns[np.nonzero(acquiring)[0][-1]]
        for axis in (phase, codes, fine):
            axis.axvspan(time_ns[0], end, color="grey", alpha=0.15, linewidth=0)
        phase.text(end, 0.9, " acquire gains ", transform=phase.get_xaxis_transform(), ha="right", va="top", fontsize=8)
    fine.set_ylabel("fine units")
    fine.set_xlabel("reference edge (ns)")
    phase.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_lock.py loop_cycles.txt out.png [title]")
    main(*sys.argv[1:])
