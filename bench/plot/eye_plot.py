#!/usr/bin/env python3
"""Eye diagram from a ::tst::wave::eye_traces file (pairs of columns t_ps v_mV).

usage: python eye_plot.py traces.txt out.png "title" [--hlines=MV,MV] [--vlines=PS,PS]
(use the = form when the first value is negative, e.g. --hlines=-100,100)
Optional: needs matplotlib + numpy (bench venv); the Tcl flow never calls it.
"""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def floats(text):
    return [float(x) for x in text.split(",") if x.strip()]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("traces")
    ap.add_argument("out")
    ap.add_argument("title")
    ap.add_argument("--hlines", type=floats, default=[], help="limit lines in mV")
    ap.add_argument("--vlines", type=floats, default=[], help="marker lines in ps")
    ap.add_argument("--dpi", type=int, default=120)
    a = ap.parse_args()

    d = np.loadtxt(a.traces, comments="#", ndmin=2)
    if d.shape[1] < 2 or d.shape[1] % 2:
        raise SystemExit(f"{a.traces}: expected pairs of columns, got {d.shape[1]}")
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for i in range(0, d.shape[1], 2):
        ax.plot(d[:, i], d[:, i + 1], color="tab:blue", alpha=0.25, lw=0.8)
    for y in a.hlines:
        ax.axhline(y, color="tab:red", ls="--", lw=1)
    for x in a.vlines:
        ax.axvline(x, color="tab:gray", ls=":", lw=1)
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("differential (mV)")
    ax.set_title(f"{a.title}  ({d.shape[1] // 2} traces)")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out, dpi=a.dpi)


if __name__ == "__main__":
    main()
