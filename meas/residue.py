"""Residue-corrected count of a conv run: ones plus the change of charge on Cint and the sensor."""
from __future__ import annotations

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

FULL_SCALE = 10e-6
PERIOD = 100e-9
FIRST_FALL = 1.075e-6          # first falling clock edge of benches/channel.inc
WINDOW = 256
COUNT_CHARGE = FULL_SCALE * PERIOD
C_SENSOR = 10e-12
READ_AHEAD = 1e-9              # before a rising edge starts, while comparator and DAC are still

# conv_wave.txt: ngspice wrdata, a time column before every vector
WAVE_COLUMNS = {"vout": 1, "q": 3, "sum": 5, "pin": 7, "vref": 9}
LOGS = ("run.log", "conv.log")


class Window(NamedTuple):
    ones: int
    on_events: int
    n_corr: float
    error: float
    q_start: float
    q_end: float
    cint: float


# ---- files -----------------------------------------------------------------------------------
def read_table(path, columns):
    """A whitespace table of numbers with at least this many columns, time in column 0 rising."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise ValueError(f"{path}: garbled number ({e})") from None
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise ValueError(f"{path}: {data.shape[1]} columns in {data.shape[0]} lines, "
                         f"expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards")
    return data


def read_log(folder):
    """The figures the run printed as 'name = value' (run.log of a deck, conv.log of model.py)."""
    for name in LOGS:
        path = Path(folder) / name
        if path.exists():
            return path, dict(re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.M))
    raise FileNotFoundError(f"{folder}: no run log ({' or '.join(LOGS)})")


def log_number(path, figures, name):
    if name not in figures:
        raise ValueError(f"{path}: no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise ValueError(f"{path}: garbled {name} = {figures[name]}") from None
    if not np.isfinite(value):
        raise ValueError(f"{path}: {name} is not a finite number")
    return value


# ---- the window ------------------------------------------------------------------------------
def valid_edge(logic, vdd):
    """The falling clock edge that set valid first, from conv_logic.txt (t rst t valid)."""
    t_logic, valid = logic[:, 0], logic[:, 3]
    high = np.nonzero(valid > vdd / 2)[0]
    if len(high) == 0:
        raise ValueError("valid never rises")
    t_valid = t_logic[high[0]]
    last_edge = FIRST_FALL + np.floor((t_valid - FIRST_FALL) / PERIOD) * PERIOD
    if t_valid - last_edge < 0.2e-9:
        last_edge -= PERIOD
    if last_edge - WINDOW * PERIOD < FIRST_FALL:
        raise ValueError(f"valid rises at {t_valid * 1e6:.4f} us, before a whole window")
    return last_edge


def sample_bits(wave, last_edge, vdd):
    """q at the falling edges up to last_edge; the first of the 257 is the bit before the window."""
    edges = last_edge - PERIOD * np.arange(WINDOW, -1, -1)
    if edges[0] < wave[0, 0] or edges[-1] + 1e-9 > wave[-1, 0]:
        raise ValueError("the waveform does not cover the window")
    q = np.interp(edges + 1e-9, wave[:, 0], wave[:, WAVE_COLUMNS["q"]])
    return (q > vdd / 2).astype(int)


def circuit_bits(wave_path, logic_path, vdd):
    """The transistor channel's window as the logic sampled it: q at the 257 falling clock
    edges up to the one that set valid first."""
    logic = read_table(logic_path, 4)
    wave = read_table(wave_path, 4)
    try:
        return sample_bits(wave, valid_edge(logic, vdd), vdd)
    except ValueError as e:
        raise ValueError(f"{logic_path}: {e}") from None


def on_events(bits):
    """DAC on-events of a window: ones that follow a zero; bits[0] is the bit before it."""
    bits = np.asarray(bits)
    return int(np.sum((bits[1:] == 1) & (bits[:-1] == 0)))


def charge_edges(last_edge):
    """Rising edges that bound the window's charge: the first decision's, and the one after
    the last decision. Each bit is decided half a period before it is sampled."""
    first_decision = last_edge - (WINDOW - 1) * PERIOD - PERIOD / 2
    return first_decision, last_edge + PERIOD / 2


def held_charge(wave, t, cint):
    """Charge on Cint (sum side) and on the sensor's capacitance, at time t."""
    if t < wave[0, 0] or t > wave[-1, 0]:
        raise ValueError(f"the waveform does not reach {t * 1e6:.4f} us")
    v = {name: np.interp(t, wave[:, 0], wave[:, column]) for name, column in WAVE_COLUMNS.items()}
    return cint * (v["sum"] - v["vout"]) + C_SENSOR * (v["pin"] - v["vref"])


# ---- the corrected count ---------------------------------------------------------------------
def corrected_count(folder, iin, vdd, cint=None):
    """Ones, on-events and the residue-corrected count of a conv run folder, with its error
    against Iin x 256 / 10 uA. Cint (F) comes from the log's cint_pf unless given."""
    folder = Path(folder)
    wave_path, logic_path = folder / "conv_wave.txt", folder / "conv_logic.txt"
    log_path, figures = read_log(folder)
    if cint is None:
        cint = log_number(log_path, figures, "cint_pf") * 1e-12
    if not 1e-12 < cint < 20e-12:
        raise ValueError(f"{log_path}: Cint of {cint * 1e12:.4g} pF is not a 5 pF MIM")
    count = log_number(log_path, figures, "count")

    logic = read_table(logic_path, 4)
    wave = read_table(wave_path, max(WAVE_COLUMNS.values()) + 1)
    try:
        last_edge = valid_edge(logic, vdd)
    except ValueError as e:
        raise ValueError(f"{logic_path}: {e}") from None
    bits = sample_bits(wave, last_edge, vdd)
    ones = int(bits[1:].sum())
    if ones != count:
        raise ValueError(f"{folder}: the sampled window has {ones} ones, the logic counted "
                         f"{count:g}")

    start, end = charge_edges(last_edge)
    q_start = held_charge(wave, start - READ_AHEAD, cint)
    q_end = held_charge(wave, end - READ_AHEAD, cint)
    n_corr = ones + (q_end - q_start) / COUNT_CHARGE
    return Window(ones, on_events(bits), n_corr, n_corr - iin * WINDOW / FULL_SCALE,
                  q_start, q_end, cint)
