"""Plot of a conv run: the integrator output and the comparator's bits (the datasheet's
main curve, written by `make demo`).

Usage: python3 meas/plot_conv.py WAVE OUT.png [TITLE]
WAVE is the conv bench's conv_wave.txt (ngspice wrdata, a time column before each vector:
t v(vout) t v(q), then the vectors the residue correction reads).
"""
from __future__ import annotations

import sys

import numpy as np


def read_wave(path: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] < 4 or a.shape[1] % 2 or a.shape[0] < 100:
        raise ValueError(f"{path}: expected time and value pairs, 4 columns or more, and 100 "
                         f"rows or more, got {a.shape}")
    if not np.array_equal(a[:, 0], a[:, 2]):
        raise ValueError(f"{path}: vout and q are not on the same time points")
    return a[:, 0], a[:, 1], a[:, 3]


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, vout, q = read_wave(argv[1])
    title = argv[3] if len(argv) > 3 else "Alacount conv, schematic"
    fig, (a0, a1, a2) = plt.subplots(3, 1, figsize=(7, 5.4),
                                     gridspec_kw={"height_ratios": [2, 2, 1]})
    # the whole run, as an envelope (the 10 MHz ripple is too fine to draw here)
    a0.plot(t * 1e6, vout, lw=0.3)
    a0.axhline(0.9, color="grey", lw=0.5, ls="--")
    a0.set_ylabel("vout (V)")
    a0.set_xlabel("time (us): power-up, reset, then the window", fontsize=8)
    a0.set_title(title, fontsize=9)
    # two microseconds in the middle of the window: vout and the bits
    t0 = t[0] + 0.5 * (t[-1] - t[0])
    sel = (t >= t0) & (t <= t0 + 2e-6)
    a1.plot(t[sel] * 1e6, vout[sel], lw=0.8)
    a1.axhline(0.9, color="grey", lw=0.5, ls="--")
    a1.set_ylabel("vout (V)")
    a2.plot(t[sel] * 1e6, q[sel], lw=0.8, color="C3")
    a2.set_ylabel("q (V)")
    a2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
