"""Datasheet plots from the model bench: transfer curve and INL (endpoint line) at each corner,
from the model_inl.txt that `signoff sim ... model` leaves in each corner's run folder.

Usage: python3 meas/plot_model.py OUT_PREFIX CORNER=FILE [CORNER=FILE ...]
"""
from __future__ import annotations

import sys

import numpy as np

WINDOW = 65536


def read_inl(path: str) -> tuple[np.ndarray, np.ndarray]:
    """(iin in A, count) from a model_inl.txt."""
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != 2 or len(data) < 3:
        raise ValueError(f"{path}: expected at least three lines of 'iin count'")
    return data[:, 0], data[:, 1]


def endpoint_inl(iin: np.ndarray, count: np.ndarray) -> np.ndarray:
    """Distance of each count from the line through the end points, in % of the window."""
    line = count[0] + (count[-1] - count[0]) * (iin - iin[0]) / (iin[-1] - iin[0])
    return (count - line) / WINDOW * 100


def main(argv: list[str]) -> int:
    if len(argv) < 3 or any("=" not in a for a in argv[2:]):
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = {}
    for arg in argv[2:]:
        corner, path = arg.split("=", 1)
        curves[corner] = read_inl(path)

    fig, ax = plt.subplots(figsize=(6, 3.2))
    for corner, (iin, count) in curves.items():
        ax.plot(iin * 1e6, count, ".-", label=corner)
    ax.set_xlabel("input current (uA)")
    ax.set_ylabel("count in 65536 clocks")
    ax.set_title("Alacount transfer curve, model with each corner's block parameters", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(f"{argv[1]}_transfer.png", dpi=110)

    fig, ax = plt.subplots(figsize=(6, 3.2))
    for corner, (iin, count) in curves.items():
        ax.plot(iin * 1e6, endpoint_inl(iin, count), ".-", label=corner)
    ax.axhspan(-0.3, 0.3, color="0.92", zorder=0, label="limit 0.3 % FS")
    ax.set_xlabel("input current (uA)")
    ax.set_ylabel("INL (% FS, endpoint line)")
    ax.set_title("Alacount INL, model, 65536-clock windows", fontsize=9)
    ax.legend(fontsize=8, ncol=4)
    fig.tight_layout()
    fig.savefig(f"{argv[1]}_inl.png", dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
