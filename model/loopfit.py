"""The integrator loop of the model: a small linear network fitted to model/decks/loop.sp.

Network (voltages from vref, current u into sum):
  sum:  c_sum to ground, cint to vout, r_switch to the pin
  pin:  the sensor's 10 pF and 100 Mohm
  vout: c_out to ground, OTA output current -gm * v_a - g_out * vout
  v_a:  the OTA's internal pole, tau_ota * dv_a/dt = v_sum - v_a
The fit takes c_sum, r_switch, gm, tau_ota, c_out and cint from the bench's waveform; g_out is
gm / A with A from the OTA's own bench. The model then steps the network once a clock with
the exact discrete matrices written here.
"""
import sys

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

C_PIN = 10e-12 + 12e-15    # sensor and pin wire
R_SENSOR = 100e6
PERIOD = 100e-9

# the current into sum of loop.sp, (time, amps), straight lines between
STEPS = [(0, 0), (2.2e-6, 0), (2.201e-6, 5e-6), (2.5e-6, 5e-6), (2.501e-6, -5e-6),
         (2.8e-6, -5e-6), (2.801e-6, 0), (3.2e-6, 0), (3.201e-6, 10e-6), (3.3e-6, 10e-6),
         (3.301e-6, -10e-6), (3.4e-6, -10e-6), (3.401e-6, 0), (4e-6, 0)]
FIT_FROM, FIT_TO, FIT_STEP = 2.19e-6, 3.85e-6, 1e-9

NAMES = ("c_sum", "r_switch", "gm", "tau_ota", "c_out", "cint")
GUESS = np.array([0.3e-12, 3e3, 250e-6, 20e-9, 0.1e-12, 5e-12])


def network(p, gain, parked=False):
    """A, b of dx/dt = A x + b u for x = (v_sum, v_pin, v_out, v_a)."""
    c_sum, r_switch, gm, tau_ota, c_out, cint = p
    g_out = gm / gain
    # the parked pin (test mode, reset) leaves sum through an open switch
    g_sw = 1e-15 if parked else 1 / r_switch
    m = np.array([[c_sum + cint, 0, -cint, 0],
                  [0, C_PIN, 0, 0],
                  [-cint, 0, c_out + cint, 0],
                  [0, 0, 0, tau_ota]])
    k = np.array([[-g_sw, g_sw, 0, 0],
                  [g_sw, -g_sw - 1 / R_SENSOR, 0, 0],
                  [0, 0, -g_out, -gm],
                  [1, 0, 0, -1]])
    minv = np.linalg.inv(m)
    return minv @ k, minv[:, 0], minv[:, 1], minv


def discrete(a, b, h):
    """Exact step of length h with u held constant: x' = phi x + gamma u."""
    n = len(a)
    big = np.zeros((n + 1, n + 1))
    big[:n, :n] = a
    big[:n, n] = b
    e = expm(big * h)
    return e[:n, :n], e[:n, n]


def simulate(p, gain, u, h):
    a, b_sum = network(p, gain)[:2]
    phi, gamma = discrete(a, b_sum, h)
    x = np.zeros(4)
    out = np.empty((len(u), 4))
    for i, ui in enumerate(u):
        out[i] = x
        x = phi @ x + gamma * ui
    return out


def read_wave(path):
    w = np.loadtxt(path)
    if w.ndim != 2 or w.shape[1] < 6:
        raise ValueError(f"{path}: expected time and v(sum), v(vout), v(vref)")
    t = w[:, 0]
    return t, w[:, 1] - w[:, 5], w[:, 3] - w[:, 5]


def fit(path, gain):
    t, v_sum, v_out = read_wave(path)
    if t[0] > FIT_FROM or t[-1] < FIT_TO:
        raise ValueError(f"{path}: the waveform does not cover the steps")
    grid = np.arange(FIT_FROM, FIT_TO, FIT_STEP)
    steps = np.array(STEPS)
    u = np.interp(grid + FIT_STEP / 2, steps[:, 0], steps[:, 1])
    want_sum = np.interp(grid, t, v_sum) - np.interp(FIT_FROM, t, v_sum)
    want_out = np.interp(grid, t, v_out) - np.interp(FIT_FROM, t, v_out)

    def residual(z):
        x = simulate(z * GUESS, gain, u, FIT_STEP)
        return np.concatenate([x[:, 0] - want_sum, x[:, 2] - want_out]) * 1e3

    r = least_squares(residual, np.ones(len(GUESS)), bounds=(0.01, 100), x_scale="jac")
    if not r.success:
        raise RuntimeError(f"loop fit did not converge: {r.message}")
    p = r.x * GUESS
    rms_mv = float(np.sqrt(np.mean(r.fun ** 2)))
    return dict(zip(NAMES, p)), rms_mv


def matrices(p, gain):
    """Per-clock and per-nanosecond matrices of the model, normal mode and parked pin, and the
    jump of the state for a unit charge into sum."""
    values = {"c_sum_f": p["c_sum"], "c_pin_f": C_PIN, "cint_f": p["cint"]}
    for tag, parked in (("", False), ("park_", True)):
        a, b_sum, b_pin, minv = network([p[n] for n in NAMES], gain, parked)
        for step, h in (("", PERIOD), ("ns", 1e-9)):
            phi, gam_sum = discrete(a, b_sum, h)
            _, gam_pin = discrete(a, b_pin, h)
            for i in range(4):
                for j in range(4):
                    values[f"{tag}phi{step}_{i}{j}"] = phi[i, j]
                values[f"{tag}gam{step}_{i}"] = gam_sum[i]
                values[f"{tag}gam{step}pin_{i}"] = gam_pin[i]
        if not parked:
            for i in range(4):
                values[f"jump_{i}"] = minv[i, 0]
    return values


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: loopfit.py loop_wave.txt OTA_GAIN")
    p, rms_mv = fit(argv[1], float(argv[2]))
    for name in NAMES:
        print(f"{name} = {p[name]:.6g}")
    print(f"loop_fit_rms_mv = {rms_mv:.4g}")


if __name__ == "__main__":
    main(sys.argv)
