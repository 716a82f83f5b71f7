"""Loop gain and phase margin by Tian's method (the post script of the stab and tbstab benches).

The bench breaks each loop at one point with a probe: a series voltage source vprobe from
the driving side x to the loaded side y (v(y) - v(x) = vprobe) and a shunt current source
iprobe injecting into x. Two AC runs:
    run 1, vprobe = 1, iprobe = 0:  A = v(x),  B = the probe's current from x to y
    run 2, vprobe = 0, iprobe = 1:  C = v(x),  D = the probe's current from x to y
(ngspice's i(vprobe) flows into the source's + terminal, y: the current from x to y is
-i(vprobe).)
and the loop gain, with both directions of loading at the break, is
    T = (2 (A D - B C) - A + D) / (2 (B C - A D) + A - D + 1)
(Tian et al., "Striving for small-signal stability", IEEE Circuits and Devices, 2001).
T is the return ratio: a stable negative-feedback loop has T real and positive at low
frequency, and the phase margin is 180 deg + arg T where |T| falls through 1.

Usage: python3 meas/loopgain.py [--modes NAME,...] [DIR]   (default $SIGNOFF_DIR)
Reads DIR/stab_v.txt and DIR/stab_i.txt, ngspice wrdata files of the two runs, each with
the columns  f re(v(x)) im(v(x))  f re(i(vprobe)) im(i(vprobe))  for each mode in order
(MODES unless --modes names the bench's own). Prints pm_deg, ugf_NAME_mhz and
dcgain_NAME_db for each mode, in that order; a bench with a single mode gets ugf_mhz and
dcgain_db. Exits 1 when a loop has no unity-gain crossing or too little gain, 2 when a file
is missing or unreadable or the arguments are wrong.
"""
from __future__ import annotations

import os
import sys

import numpy as np

MODES = ("normal", "test", "reset")
MIN_DC_GAIN = 10.0   # a loop whose |T| never exceeds this at low frequency is no loop


class LoopDataError(Exception):
    pass


class LoopGainError(Exception):
    pass


def tian(a: np.ndarray, b: np.ndarray, c: np.ndarray, d: np.ndarray) -> np.ndarray:
    return (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)


def read_runs(path: str, nmodes: int) -> tuple[np.ndarray, list[np.ndarray], list[np.ndarray]]:
    """Frequency, and per mode the two complex vectors (v(x), i(vprobe))."""
    if not os.path.isfile(path):
        raise LoopDataError(f"no file {path}")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise LoopDataError(f"{path}: {e}") from None
    if a.shape[1] != 6 * nmodes or a.shape[0] < 10:
        raise LoopDataError(f"{path}: expected {6 * nmodes} columns and 10 rows or more, got {a.shape}")
    if not np.all(np.isfinite(a)):
        raise LoopDataError(f"{path}: not a number in the data")
    f = a[:, 0]
    if not np.all(np.diff(f) > 0):
        raise LoopDataError(f"{path}: frequency is not increasing")
    vx = [a[:, 6 * m + 1] + 1j * a[:, 6 * m + 2] for m in range(nmodes)]
    # ngspice's i(vprobe) enters at y; the method wants the current from x to y
    ip = [-(a[:, 6 * m + 4] + 1j * a[:, 6 * m + 5]) for m in range(nmodes)]
    return f, vx, ip


def margin(f: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """Phase margin (deg) and unity-gain frequency (Hz). Where |T| crosses 1 more than once
    on its way down, the worst of the crossings counts."""
    mag = np.abs(t)
    if mag[0] < MIN_DC_GAIN:
        raise LoopGainError(f"|T| is only {mag[0]:.3g} at {f[0]:.3g} Hz: no loop gain there")
    if np.real(t[0]) <= 0:
        raise LoopGainError("T is not positive at low frequency: the loop is not negative feedback")
    down = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(down) == 0:
        raise LoopGainError("|T| never falls through 1 in the swept band")
    phase = np.unwrap(np.angle(t))
    worst_pm, worst_f = None, None
    for k in down:
        # interpolate in log |T| against log f
        l0, l1 = np.log(mag[k]), np.log(mag[k + 1])
        w = l0 / (l0 - l1)
        fu = float(np.exp(np.log(f[k]) + w * (np.log(f[k + 1]) - np.log(f[k]))))
        ph = float(phase[k] + w * (phase[k + 1] - phase[k]))
        pm = 180.0 + np.degrees(ph)
        # the phase of a physical T starts at 0 and falls: fold the margin into (-180, 180]
        pm = (pm + 180.0) % 360.0 - 180.0
        if worst_pm is None or pm < worst_pm:
            worst_pm, worst_f = pm, fu
    return float(worst_pm), float(worst_f)


def parse_args(argv: list[str]) -> tuple[tuple[str, ...], str]:
    args = list(argv[1:])
    modes = MODES
    if args and args[0] == "--modes":
        if len(args) < 2:
            raise LoopDataError("--modes needs a comma-separated list of names")
        modes = tuple(args[1].split(","))
        if not all(m.isidentifier() for m in modes) or len(set(modes)) != len(modes):
            raise LoopDataError(f"bad mode names {args[1]!r}")
        del args[:2]
    if len(args) > 1:
        raise LoopDataError(f"unexpected arguments {args[1:]}")
    d = args[0] if args else os.environ.get("SIGNOFF_DIR", ".")
    return modes, d


def main(argv: list[str]) -> int:
    try:
        modes, d = parse_args(argv)
    except LoopDataError as e:
        print(f"loopgain: {e}", file=sys.stderr)
        return 2
    nmodes = len(modes)
    try:
        f1, vx1, ip1 = read_runs(os.path.join(d, "stab_v.txt"), nmodes)
        f2, vx2, ip2 = read_runs(os.path.join(d, "stab_i.txt"), nmodes)
        if len(f1) != len(f2) or not np.allclose(f1, f2):
            raise LoopDataError("the two runs have different frequencies")
    except LoopDataError as e:
        print(f"loopgain: {e}", file=sys.stderr)
        return 2
    status = 0
    for m, name in enumerate(modes):
        t = tian(vx1[m], ip1[m], vx2[m], ip2[m])
        try:
            pm, fu = margin(f1, t)
        except LoopGainError as e:
            print(f"loopgain: {name} mode: {e}", file=sys.stderr)
            status = 1
            continue
        tag = f"_{name}" if nmodes > 1 else ""
        print(f"pm_deg = {pm:.2f}")
        print(f"ugf{tag}_mhz = {fu / 1e6:.4f}")
        print(f"dcgain{tag}_db = {20 * np.log10(abs(t[0])):.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
