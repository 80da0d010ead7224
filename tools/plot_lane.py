#!/usr/bin/env python3
"""Eye plot of the floating nodes from a lane run: tools/plot_lane.py RUN_FOLDER OUT.png

RUN_FOLDER is the lane simulation's folder (node.txt from the lane deck). The node is folded on
two UIs around each phase-0 evaluation edge after the compare time, with RefH and RefL drawn.
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 1e-9


def load(path):
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: unexpected shape {data.shape}")
    return {n: data[:, i] for i, n in enumerate(names)}


def rising(t, v, vth, after):
    above = v > vth
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    out = []
    for i in idx:
        tc = t[i] + (vth - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if tc > after:
            out.append(tc)
    return out


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lane.py RUN_FOLDER OUT.png COMPARE_TIME")
    folder, out, after = sys.argv[1], sys.argv[2], float(sys.argv[3])
    w = load(f"{folder}/node.txt")
    t = w["time"]
    vdd = max(w["v(xl.txp)"])
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for ax, side in zip(axes, "lr"):
        node = w[f"v(pad{side})"]
        strobes = rising(t, w[f"v(x{side}.ev0)"], vdd / 2, after)
        grid = np.linspace(-UI, UI, 201)
        for s in strobes[:-1]:
            ax.plot(grid * 1e12, np.interp(s + grid, t, node) * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
        for ref in ("refh", "refl"):
            level = np.interp(strobes[0], t, w[f"v(x{side}.{ref})"]) * 1e3
            ax.axhline(level, color="tab:red", lw=0.8)
            ax.text(-UI * 1e12, level + 8, ref.replace("ref", "Ref").replace("h", "H").replace("l", "L"),
                    color="tab:red", fontsize=8)
        ax.axvline(0, color="k", lw=0.6, ls=":")
        ax.set_title(f"die {side.upper()} node, folded on ev0")
        ax.set_xlabel("time from sampling edge (ps)")
    axes[0].set_ylabel("node (mV)")
    fig.tight_layout()
    fig.savefig(out, dpi=72)


if __name__ == "__main__":
    main()
