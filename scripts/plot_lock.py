#!/usr/bin/env python3
"""Plot the lock transient written by the loop_lock bench (loop_cycles.txt), with the
model's run beside it where the bench compared one (agreement_cycles.txt)."""
import re
import sys
from pathlib import Path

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


def model_run(source):
    """Model skews and the lock band from the comparison table beside the cycle table."""
    path = Path(source).with_name("agreement_cycles.txt")
    if not path.exists():
        return None
    header = path.read_text().splitlines()[0]
    match = re.match(r"# lock phase (\S+) ps, one TDC step (\S+) ps", header)
    if not match:
        raise SystemExit(f"{path}: no lock phase in the header")
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 5:
        raise SystemExit(f"{path}: expected five columns")
    return rows[:, 2], float(match.group(1)), float(match.group(2))


def main(source, target, title="Typical-corner lock from preset codes (schematic, loop_lock)"):
    cycles = np.loadtxt(source, ndmin=2)
    if cycles.shape[0] < 2 or cycles.shape[1] != 5:
        raise SystemExit(f"{source}: expected five columns and more than one cycle")
    time_ns, skew_ps, code, units, acquiring = cycles.T
    aim = target_code(source)

    figure, (phase, codes, fine) = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=100)
    phase.plot(time_ns, skew_ps, marker=".", linewidth=1, label="transistors")
    phase.axhline(0, color="grey", linewidth=0.5)
    compared = model_run(source)
    if compared is not None:
        model_ps, lock_ps, step_ps = compared
        count = min(len(model_ps), len(time_ns))
        phase.plot(time_ns[:count], model_ps[:count], linestyle="--", linewidth=1, label="model")
        phase.axhspan(lock_ps - step_ps, lock_ps + step_ps, color="green", alpha=0.12, linewidth=0)
        phase.legend(fontsize=8, loc="lower left")
    phase.set_ylabel("ckr - ref (ps)")
    codes.step(time_ns, code, where="post")
    codes.axhline(aim, color="grey", linewidth=0.5)
    codes.set_ylabel("TDC code")
    fine.step(time_ns, units, where="post")
    if acquiring.any():
        end = time_ns[np.nonzero(acquiring)[0][-1]]
        for axis in (phase, codes, fine):
            axis.axvspan(time_ns[0], end, color="grey", alpha=0.15, linewidth=0)
        phase.text(end, 0.9, " acquire ", transform=phase.get_xaxis_transform(), ha="right", va="top", fontsize=8)
    fine.set_ylabel("fine units")
    fine.set_xlabel("reference edge (ns)")
    phase.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_lock.py loop_cycles.txt out.png [title]")
    main(*sys.argv[1:])
