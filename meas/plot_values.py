"""Datasheet plot of the conversion row: count error against input current at each corner,
from signoff's spec/values.csv (written by `signoff run`).

Usage: python3 meas/plot_values.py VALUES.csv OUT.png
"""
from __future__ import annotations

import csv
import re
import sys


def conversion_points(path: str) -> dict[str, list[tuple[float, float]]]:
    """{corner: [(iin in uA, error in counts), ...]} from the conversion row."""
    pts: dict[str, list[tuple[float, float]]] = {}
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or "row" not in rows[0] or "where" not in rows[0] or "value" not in rows[0]:
        raise ValueError(f"{path}: not a signoff values table")
    for r in rows:
        if r["row"] != "conversion":
            continue
        m = re.fullmatch(r"(\S+) iin=([0-9.]+)u", r["where"].strip())
        if not m:
            raise ValueError(f"{path}: unexpected place {r['where']!r}")
        pts.setdefault(m.group(1), []).append((float(m.group(2)), float(r["value"])))
    if not pts:
        raise ValueError(f"{path}: no conversion row")
    return {c: sorted(v) for c, v in pts.items()}


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pts = conversion_points(argv[1])
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for corner, p in pts.items():
        ax.plot([x for x, _ in p], [y for _, y in p], "o-", label=corner)
    ax.axhspan(-4, 4, color="0.92", zorder=0, label="limit +-4")
    ax.set_xlabel("input current (uA)")
    ax.set_ylabel("count - Iin*256/10 uA")
    ax.set_ylim(-5, 5)
    ax.set_title("Alacount conversion error, extracted core, signoff run (conv bench)", fontsize=9)
    ax.legend(fontsize=8, ncol=4)
    fig.tight_layout()
    fig.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
