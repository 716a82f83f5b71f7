"""Linearity of the transistor channel from residue-corrected counts (make linearity).

Usage: python3 meas/linearity.py --runs DIR --corners tt,... --inputs 0.1u,... --command CMD
       TEXT PLOT [--model CORNER=model_inl.txt ...]
"""
from __future__ import annotations

import argparse
import datetime
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import residue  # noqa: E402

FULL_SCALE = residue.FULL_SCALE
WINDOW = residue.WINDOW
LIMIT_PCT_FS = 0.3
PREFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class Fit(NamedTuple):
    offset: float          # counts
    gain_pct: float
    charge_fc: float       # lost at each on-event
    rms: float             # counts


class Inl(NamedTuple):
    deviation: np.ndarray  # counts from the endpoint line, in input order
    worst_iin: float
    worst_pct_fs: float


# ---- figures ---------------------------------------------------------------------------------
def fit_error(iin, on_events, error):
    """Least-squares fit of the corrected error to offset + gain x Iin + charge x on-events."""
    iin, on_events, error = (np.asarray(a, float) for a in (iin, on_events, error))
    if len(iin) < 3 or not len(iin) == len(on_events) == len(error):
        raise ValueError(f"the fit needs three inputs or more, one error and on-event count "
                         f"each (got {len(iin)})")
    basis = np.column_stack([np.ones_like(iin), iin / FULL_SCALE * WINDOW, on_events])
    coef, _, rank, _ = np.linalg.lstsq(basis, error, rcond=None)
    if rank < 3:
        raise ValueError("the inputs cannot tell offset, gain and on-events apart")
    residual = error - basis @ coef
    return Fit(offset=coef[0], gain_pct=coef[1] * 100,
               charge_fc=coef[2] * residue.COUNT_CHARGE * 1e15,
               rms=float(np.sqrt(np.mean(residual ** 2))))


def endpoint_inl(iin, counts):
    """Distance of each count from the line through the lowest and highest inputs, and the
    largest of them in % of the window."""
    iin, counts = np.asarray(iin, float), np.asarray(counts, float)
    if len(iin) < 3 or len(iin) != len(counts):
        raise ValueError("the INL needs three inputs or more, one count each")
    low, high = np.argmin(iin), np.argmax(iin)
    line = counts[low] + (counts[high] - counts[low]) * (iin - iin[low]) / (iin[high] - iin[low])
    deviation = counts - line
    worst = int(np.argmax(np.abs(deviation)))
    return Inl(deviation, float(iin[worst]), float(deviation[worst] / WINDOW * 100))


# ---- run folders -----------------------------------------------------------------------------
def parse_current(text):
    """'0.1u' as signoff's --at takes it, in amperes."""
    try:
        if text[-1] in PREFIX:
            return float(text[:-1]) * PREFIX[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise ValueError(f"garbled input current: {text!r}") from None


def corner_vdd(limits):
    """Each corner's supply from the limits file."""
    with open(limits, "rb") as f:
        corners = tomllib.load(f).get("corner", [])
    return {c["name"]: float(c["vdd"]) for c in corners}


def read_runs(runs, corners, inputs, vdd):
    """{corner: [(iin, Window), ...]} from signoff's folders CORNER_iin_VALUE."""
    results = {}
    for corner in corners:
        if corner not in vdd:
            raise ValueError(f"corner {corner} is not in the limits file")
        if len(inputs) < 3:
            raise ValueError(f"{corner}: {len(inputs)} inputs, the fit needs three or more")
        rows = []
        for text in inputs:
            folder = Path(runs) / f"{corner}_iin_{text}"
            if not folder.is_dir():
                raise FileNotFoundError(f"no run folder {folder}")
            iin = parse_current(text)
            rows.append((iin, residue.corrected_count(folder, iin, vdd[corner])))
        results[corner] = sorted(rows, key=lambda row: row[0])
    return results


# ---- outputs ---------------------------------------------------------------------------------
def summarize(results):
    """Fit and INL of each corner."""
    out = {}
    for corner, rows in results.items():
        iin = [i for i, _ in rows]
        fit = fit_error(iin, [w.on_events for _, w in rows], [w.error for _, w in rows])
        out[corner] = fit, endpoint_inl(iin, [w.n_corr for _, w in rows])
    return out


def write_text(path, command, date, results, summary):
    lines = [
        f"# make linearity: benches/conv.sp through signoff sim, dac, ota and testbranch "
        f"extracted, {date}",
        f"# {command}",
        "# n_corr: the window's ones plus the change of the charge held on Cint and the sensor's",
        "# 10 pF between the rising clock edges that bound the window, in counts of 1 pC;",
        "# error: n_corr - Iin*256/10uA. The DAC follows q about 2 ns after each rising edge, so",
        "# reading 1 ns before the bounding edges puts 3 ns of the bit before the window in place",
        "# of the last bit's final 3 ns: n_corr is 0.03 counts low where the bit before the window",
        "# is a one and the last bit a zero, and as much high the other way round.",
        "",
        f"{'corner':8} {'iin_ua':>7} {'ones':>5} {'on_events':>9} {'n_corr':>9} {'error':>8} "
        f"{'cint_pf':>8}",
    ]
    for corner, rows in results.items():
        for iin, w in rows:
            lines.append(f"{corner:8} {iin * 1e6:7.3f} {w.ones:5d} {w.on_events:9d} "
                         f"{w.n_corr:9.4f} {w.error:+8.4f} {w.cint * 1e12:8.4f}")
    lines += [
        "",
        "# fit of the error to offset + gain x Iin + charge x on-events: charge_fc is the charge",
        "# each on-event fails to take from sum (positive: the DAC takes less than its 1 pC);",
        "# INL of n_corr against the line through its end points, in % of 256 counts",
        "",
        f"{'corner':8} {'charge_fc':>9} {'gain_pct':>9} {'offset_counts':>13} "
        f"{'rms_counts':>10} {'inl_pct_fs':>10} {'at_iin_ua':>9}",
    ]
    for corner, (fit, inl) in summary.items():
        lines.append(f"{corner:8} {fit.charge_fc:+9.2f} {fit.gain_pct:+9.4f} "
                     f"{fit.offset:+13.4f} {fit.rms:10.4f} {inl.worst_pct_fs:+10.4f} "
                     f"{inl.worst_iin * 1e6:9.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_model_inl(path):
    """(iin, INL in % FS) of a model_inl.txt (iin count over 65536 clocks)."""
    from meas import plot_model
    iin, count = plot_model.read_inl(path)
    return iin, plot_model.endpoint_inl(iin, count)


def plot(path, date, results, summary, models):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 3.2))
    for corner, rows in results.items():
        iin = np.array([i for i, _ in rows])
        line, = ax.plot(iin * 1e6, summary[corner][1].deviation / WINDOW * 100, ".-",
                        label=corner)
        if corner in models:
            m_iin, m_inl = models[corner]
            ax.plot(m_iin * 1e6, m_inl, "--", color=line.get_color(), lw=0.8,
                    label=f"{corner}, model")
    ax.axhspan(-LIMIT_PCT_FS, LIMIT_PCT_FS, color="0.92", zorder=0, label="limit 0.3 % FS")
    ax.set_xlabel("input current (uA)")
    ax.set_ylabel("INL (% FS, endpoint line)")
    ax.set_title("Alacount INL, residue-corrected counts of 256-clock windows, transistors\n"
                 f"(ota, dac, testbranch extracted; make linearity, {date})", fontsize=9)
    ax.legend(fontsize=8, ncol=4)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def main(argv):
    parser = argparse.ArgumentParser(description="linearity from residue-corrected conv runs")
    parser.add_argument("--runs", required=True, help="signoff's bench folder of the runs")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--inputs", required=True, help="as given to --at iin=")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--limits", default="signoff/alacount.limits.toml")
    parser.add_argument("--model", action="append", default=[], metavar="CORNER=FILE")
    parser.add_argument("text")
    parser.add_argument("plot")
    args = parser.parse_args(argv)

    try:
        models = {}
        for arg in args.model:
            if "=" not in arg:
                raise ValueError(f"--model {arg}: expected CORNER=FILE")
            corner, path = arg.split("=", 1)
            models[corner] = read_model_inl(path)
        results = read_runs(args.runs, args.corners.split(","), args.inputs.split(","),
                            corner_vdd(args.limits))
        summary = summarize(results)
    except (OSError, ValueError) as e:
        print(f"linearity: {e}", file=sys.stderr)
        return 1

    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    write_text(args.text, args.command, date, results, summary)
    plot(args.plot, date, results, summary, models)
    print(Path(args.text).read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
