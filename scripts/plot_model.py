#!/usr/bin/env python3

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NOISE_LABELS = ["whole loop (time domain)", "quantised loop, no random noise (time domain)",
                "modulator (linear)", "TDC and reference thermal (linear)", "DCO (linear)"]


def read_table(path, columns):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise SystemExit(f"{path}: expected {columns} columns in {line!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise SystemExit(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SystemExit(f"{path}: a value is not finite")
    return table


def plot_noise(folder, output, title):
    table = read_table(folder / "phase_noise.txt", 6)
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for column, label in enumerate(NOISE_LABELS, start=1):
        axes.semilogx(table[:, 0], table[:, column], label=label, linewidth=1.2 if column < 3 else 1.0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at clk_out (dBc/Hz)")
    axes.set_title(title)
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


def plot_supply(folder, output, title, limit_ps=6.0):
    table = read_table(folder / "supply_sweep.txt", 4)
    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.semilogx(table[:, 0], table[:, 1], "o-", label="quantised loop (time domain)")
    axes.semilogx(table[:, 0], table[:, 2], "s--", label="linear loop")
    axes.semilogx(table[:, 0], table[:, 3], "^-", label="quantised loop, TDC dithered over one bin")
    axes.axhline(limit_ps, color="k", linewidth=0.8, label="limit")
    axes.set_xlabel("ripple frequency (MHz), 10 mV peak on vdd")
    axes.set_ylabel("clk_out time error (ps pp)")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


def plot_agreement(folder, output, title):
    table = read_table(folder / "agreement_cycles.txt", 5)
    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.plot(table[:, 0], table[:, 1], "o-", label="transistor loop")
    axes.plot(table[:, 0], table[:, 2], "s--", label="model")
    axes.set_xlabel("comparison after the phase step")
    axes.set_ylabel("ckr less reference (ps)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


PLOTS = {
    "noise": (plot_noise, "Phase noise by source (model estimate)"),
    "supply": (plot_supply, "Supply-ripple sweep (model)"),
    "agreement": (plot_agreement, "Phase step, model against transistor loop"),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("run", type=Path, help="run folder of the model or agreement bench")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="", help="added to the title, for example the corner and run")
    options = parser.parse_args()
    draw, title = PLOTS[options.plot]
    draw(options.run, options.png, f"{title} {options.title}".strip())


if __name__ == "__main__":
    main()
