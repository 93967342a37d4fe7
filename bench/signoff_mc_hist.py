#!/usr/bin/env python3
"""Histograms of a Monte Carlo .dat file written by bench/signoff_mc.tcl.

usage: python signoff_mc_hist.py runs.dat out.png "title"
The header line names the columns: seed lane <row ids...> (SI units). Plots only;
needs matplotlib + numpy (build/venv).
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# display scale and unit per row id (the limits themselves are in spec/spec.tcl and the .md)
UNITS = {"mc_cm": (1e3, "mV"), "mc_dcd": (1e12, "ps"), "mc_swing": (1e3, "mV")}


def main():
    dat, out, title = sys.argv[1:4]
    with open(dat) as fh:
        head = fh.readline().lstrip("#").split("(")[0].split()
    ids = head[2:]
    rows = [ln.split() for ln in open(dat) if ln.strip() and not ln.startswith("#")]
    fig, axes = plt.subplots(1, len(ids), figsize=(4 * len(ids), 3.5))
    axes = np.atleast_1d(axes)
    for k, rid in enumerate(ids):
        # a second figure of a row (mc_swing.vod_max) has the row's unit
        sc, unit = UNITS.get(rid.split(".")[0], (1.0, ""))
        v = np.array([float(r[2 + k]) for r in rows]) * sc
        v = v[np.isfinite(v)]
        ax = axes[k]
        if v.size:
            ax.hist(v, bins=max(5, min(20, v.size // 2)), color="tab:blue", edgecolor="k")
            ax.axvline(v.mean(), color="tab:red", lw=1)
        ax.set_title(f"{rid} (n={v.size})")
        ax.set_xlabel(unit)
    fig.suptitle(title)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
