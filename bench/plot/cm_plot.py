#!/usr/bin/env python3
"""Time plots of ngspice wrdata files, or Bode plots ("xy" mode).

usage:
  python cm_plot.py wrdata.txt out.png "title" [--cols 0,1] [--labels a,b]
         [--plain] [--hlines=V,V]        # value vs time (us)
  python cm_plot.py bode.txt out.png "title" --mode xy [--ref=DB,HZ,DEG --ref-label=TEXT]
                                                         # columns f gain_db phase_deg
Optional: needs matplotlib + numpy (bench venv); the Tcl flow never calls it.
"""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def csv(conv):
    return lambda text: [conv(x) for x in text.split(",") if x.strip()]


def plot_time(a, d):
    # wrdata writes "t v" per vector; --plain means "t v1 v2 ..."
    vals = d[:, 1:] if a.plain else d[:, 1::2]
    cols = a.cols if a.cols else list(range(vals.shape[1]))
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for n, c in enumerate(cols):
        label = a.labels[n] if n < len(a.labels) else f"col {c}"
        ax.plot(d[:, 0] * 1e6, vals[:, c], lw=1, label=label)
    for y in a.hlines:
        ax.axhline(y, color="tab:red", ls="--", lw=1)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title(a.title)
    ax.grid(True, alpha=0.3)
    ax.legend()
    return fig


def plot_xy(a, d):
    if d.shape[1] < 3:
        raise SystemExit("xy mode needs columns: f gain_db phase_deg")
    fig, (g, p) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    g.semilogx(d[:, 0], d[:, 1])
    p.semilogx(d[:, 0], d[:, 2])
    for y in a.hlines:
        g.axhline(y, color="tab:red", ls="--", lw=1)
    if a.ref:
        # a reference design's loop (gain dB, UGF Hz, PM deg): its LF gain, its UGF at 0 dB and
        # its phase at the UGF (phase = PM - 180), for comparison only
        rg, rf, rpm = a.ref[:3]
        lab = f"{a.ref_label}: {rg:g} dB, {rf / 1e6:g} MHz, PM {rpm:g} deg"
        g.axhline(rg, color="tab:gray", ls=":", lw=1)
        g.plot([rf], [0.0], "o", color="tab:gray", label=lab)
        p.plot([rf], [rpm - 180.0], "o", color="tab:gray", label=lab)
        g.legend(loc="lower left", fontsize=8)
    g.set_ylabel("gain (dB)")
    p.set_ylabel("phase (deg)")
    p.set_xlabel("frequency (Hz)")
    g.set_title(a.title)
    for ax in (g, p):
        ax.grid(True, which="both", alpha=0.3)
    return fig


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("data")
    ap.add_argument("out")
    ap.add_argument("title")
    ap.add_argument("--mode", choices=["time", "xy"], default="time")
    ap.add_argument("--cols", type=csv(int), default=[], help="value column indices (time mode)")
    ap.add_argument("--labels", type=csv(str), default=[])
    ap.add_argument("--plain", action="store_true", help="file is 't v1 v2 ...'")
    ap.add_argument("--hlines", type=csv(float), default=[], help="limit lines (V or dB)")
    ap.add_argument("--dpi", type=int, default=120)
    ap.add_argument("--ref", type=csv(float), default=[], help="xy mode: reference gain_db,ugf_hz,pm_deg")
    ap.add_argument("--ref-label", default="reference")
    a = ap.parse_args()

    d = np.loadtxt(a.data, comments="#", ndmin=2)
    fig = plot_xy(a, d) if a.mode == "xy" else plot_time(a, d)
    fig.tight_layout()
    fig.savefig(a.out, dpi=a.dpi)


if __name__ == "__main__":
    main()
