"""Input error current from the integrator's ramps (the leak bench's post script).

The leak bench holds q = 0 with zero input, so the integrator ramps with the error current:
    d(vout - sum)/dt = -Ierr / Cint                  (ramp 1)
    d(vout - sum)/dt = -(Ierr + Ical) / Cint         (ramp 2, a known Ical injected)
Two straight-line fits, s1 and s2, give Ierr = Ical * s1 / (s2 - s1), whatever Cint is.
A positive Ierr flows into sum, as an input current does (it pulls vout down).

v(vout) - v(sum) is sampled once a clock at a fixed phase, so the comparator's clock
kickback, which repeats every period, is the same in every sample and drops out of the slope.

Usage: python3 meas/leakfit.py [FILE]   (default $SIGNOFF_DIR/leak_samples.txt)
Prints ierr_na, cint_pf and cal_na (Ical read with a nominal 5 pF Cint).

When vout leaves 0.6 to 1.15 V in a ramp, the ramp is not an error current's small drift
(1 nA moves vout 2.6 mV in 13 us; leaving the band takes some 100 nA): the fit is not made,
and ierr_na is a lower bound on the error current from the in-band samples right after
reset, with Cint at its low corner (-11.5%). That figure is far outside the 1 nA row, so
the row fails with a number that says how far. Exits 1 when nothing can be said (vout out of
the band from the start, as a railed integrator would be; q not held at 0; a poor fit) and
2 when the file is missing or unreadable.
"""
from __future__ import annotations

import os
import sys
from dataclasses import dataclass

import numpy as np

T_CLK = 100e-9          # clock period
T_FIRST_EDGE = 1.025e-6  # first rising clock edge in benches/channel.inc
PHASE = 60e-9           # sample 60 ns after each rising edge: the comparator is quiet there
RAMP1 = (3.0e-6, 9.0e-6)
RAMP2 = (10.0e-6, 16.0e-6)
I_CAL = 10e-9           # the known current of ramp 2 (ical in benches/leak.sp)
C_NOMINAL = 5e-12       # the plan's Cint, only for cal_na
VOUT_BAND = (0.6, 1.15)
Q_HIGH = 0.5            # q above this means hold did not hold the DAC on dump
MAX_RESIDUAL = 0.5e-3   # rms residual of a ramp fit, volts: a poor fit above this
T_BOUND_START = 2.6e-6  # first sample for the lower bound: rst has fallen (about 2.4 us)
C_LOW = C_NOMINAL * (1 - 0.115)  # Cint at its low corner


class LeakDataError(Exception):
    """The samples file is missing or cannot be read as the bench writes it."""


class LeakGuardError(Exception):
    """The run left the conditions under which its ramp means an error current."""


@dataclass
class LeakResult:
    ierr: float       # A, into sum
    cint: float       # F, as the calibration ramp reads it (nan for a bound)
    s1: float         # V/s
    s2: float         # V/s
    rms1: float       # V
    rms2: float       # V
    bound: bool = False  # ierr is a lower bound: vout left the band

    @property
    def cal_na(self) -> float:
        return (self.s1 - self.s2) * C_NOMINAL * 1e9


def read_samples(path: str) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """Read ngspice wrdata columns: t vdiff t vout t q. Returns (t, vdiff, vout, q)."""
    if not os.path.isfile(path):
        raise LeakDataError(f"no samples file {path}")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != 6:
                raise LeakDataError(f"{path}:{n}: expected 6 columns, got {len(parts)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError as e:
                raise LeakDataError(f"{path}:{n}: {e}") from None
    if len(rows) < 10:
        raise LeakDataError(f"{path}: only {len(rows)} rows")
    a = np.array(rows)
    t = a[:, 0]
    if not np.all(np.diff(t) >= 0):
        raise LeakDataError(f"{path}: time is not increasing")
    return t, a[:, 1], a[:, 3], a[:, 5]


def sample_times(t0: float, t1: float) -> np.ndarray:
    """Fixed-phase sample instants inside [t0, t1]."""
    k0 = int(np.ceil((t0 - T_FIRST_EDGE - PHASE) / T_CLK))
    k1 = int(np.floor((t1 - T_FIRST_EDGE - PHASE) / T_CLK))
    return T_FIRST_EDGE + PHASE + T_CLK * np.arange(k0, k1 + 1)


def fit_ramp(t: np.ndarray, v: np.ndarray, window: tuple[float, float]) -> tuple[float, float]:
    """Slope (V/s) and rms residual (V) of a straight line through the fixed-phase samples."""
    ts = sample_times(*window)
    if len(ts) < 20 or ts[0] < t[0] or ts[-1] > t[-1]:
        raise LeakDataError(f"the data do not cover the ramp {window[0]:g} to {window[1]:g} s")
    vs = np.interp(ts, t, v)
    slope, icpt = np.polyfit(ts, vs, 1)
    rms = float(np.sqrt(np.mean((vs - (slope * ts + icpt)) ** 2)))
    return float(slope), rms


def in_band(v: np.ndarray) -> np.ndarray:
    return (v >= VOUT_BAND[0]) & (v <= VOUT_BAND[1])


def check_guards(t: np.ndarray, vout: np.ndarray, q: np.ndarray) -> bool:
    """True when vout stays in the band through both ramps; raises when the run cannot
    be judged at all."""
    inside = True
    for w in (RAMP1, RAMP2):
        if t[0] > w[0] or t[-1] < w[1]:
            raise LeakDataError(f"the data do not cover the ramp {w[0]:g} to {w[1]:g} s")
        sel = (t >= T_BOUND_START) & (t <= w[1])
        if float(q[sel].max()) > Q_HIGH:
            raise LeakGuardError(f"q rose before {w[1]:g} s: the DAC was not held on dump")
        sel = (t >= w[0]) & (t <= w[1])
        if not np.all(in_band(vout[sel])):
            inside = False
    return inside


def lower_bound(t: np.ndarray, vdiff: np.ndarray, vout: np.ndarray) -> LeakResult:
    """Error current at least this large: the slope of the in-band samples after reset, with
    Cint at its low corner."""
    ts = sample_times(T_BOUND_START, RAMP2[1])
    vo = np.interp(ts, t, vout)
    out = np.nonzero(~in_band(vo))[0]
    n = int(out[0]) if len(out) else len(ts)
    if n < 3:
        raise LeakGuardError(
            f"vout was outside {VOUT_BAND[0]} to {VOUT_BAND[1]} V from the start "
            f"({vo[0]:.3f} V at {ts[0]:g} s): a railed integrator says nothing of the error current")
    vs = np.interp(ts[:n], t, vdiff)
    slope = float(np.polyfit(ts[:n], vs, 1)[0])
    return LeakResult(ierr=-C_LOW * slope, cint=float("nan"), s1=slope, s2=float("nan"),
                      rms1=float("nan"), rms2=float("nan"), bound=True)


def leak_current(t: np.ndarray, vdiff: np.ndarray, vout: np.ndarray, q: np.ndarray) -> LeakResult:
    if not check_guards(t, vout, q):
        return lower_bound(t, vdiff, vout)
    s1, r1 = fit_ramp(t, vdiff, RAMP1)
    s2, r2 = fit_ramp(t, vdiff, RAMP2)
    for s, r, name in ((s1, r1, "ramp 1"), (s2, r2, "ramp 2")):
        if r > MAX_RESIDUAL:
            raise LeakGuardError(f"{name}: poor fit, rms residual {r * 1e3:.3f} mV")
    ds = s2 - s1
    # ramp 2 must fall faster than ramp 1 by about Ical/Cint; anything else is no calibration
    if not ds < 0 or abs(ds) < 0.2 * I_CAL / 50e-12:
        raise LeakGuardError(f"the calibration ramp did not move the slope as 10 nA must ({ds:.4g} V/s)")
    return LeakResult(ierr=I_CAL * s1 / ds, cint=-I_CAL / ds, s1=s1, s2=s2, rms1=r1, rms2=r2)


def main(argv: list[str]) -> int:
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "leak_samples.txt")
    try:
        res = leak_current(*read_samples(path))
    except LeakDataError as e:
        print(f"leakfit: {e}", file=sys.stderr)
        return 2
    except LeakGuardError as e:
        print(f"leakfit: {e}", file=sys.stderr)
        return 1
    print(f"ierr_na = {res.ierr * 1e9:.4f}")
    if res.bound:
        print(f"leakfit: vout left {VOUT_BAND[0]} to {VOUT_BAND[1]} V; ierr_na is a lower bound "
              "from the in-band samples after reset, Cint at its low corner", file=sys.stderr)
        return 0
    print(f"cint_pf = {res.cint * 1e12:.4f}")
    print(f"cal_na = {res.cal_na:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
