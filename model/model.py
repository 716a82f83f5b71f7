"""Runs the real-number model: its block parameters at this corner, the model in Icarus, and
the figures of the model and conv benches.

  python3 model/model.py bench    block parameters, then the transfer curve and INL over 1 to
                                  95 % of full scale; fails unless the loop converts
  python3 model/model.py patterns block parameters, then the loop-DAC deck's patterns on the
                                  model against the deck's own figures
  python3 model/model.py conv     the transistor channel (benches/conv.sp), the block
                                  parameters and the model at the same input and start
  python3 model/model.py nominal FILE   a typical parameter set (for the logic bench and tests)
Both run as signoff command benches: SIGNOFF_HEADER and SIGNOFF_NETLIST give the kit and the
cells, the current folder is the run's own, and every figure is printed as "name = value".
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loopfit  # noqa: E402
import params  # noqa: E402
from meas import residue  # noqa: E402
from meas.residue import circuit_bits, on_events  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = 10e-6
PERIOD = 100e-9
CONV_WINDOW = 256
INL_WINDOW = 65536
INL_INPUTS = np.linspace(0.01, 0.95, 50) * FULL_SCALE


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# ---- parameter file --------------------------------------------------------------------------
def write_params(values, path, title):
    with open(path, "w") as f:
        f.write(f"# {title}\n")
        for name, value in values.items():
            if not np.isfinite(value):
                raise ValueError(f"parameter {name} is not a finite number: {value}")
            f.write(f"{name} = {value:.10g}\n")


def read_params(path):
    values = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            m = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
            if not m:
                raise ValueError(f"{path}:{number}: garbled line: {line}")
            name, text = m.groups()
            if name in values:
                raise ValueError(f"{path}:{number}: {name} given twice")
            value = float(text)
            if not np.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not a finite number")
            values[name] = value
    return values


# ---- Icarus ----------------------------------------------------------------------------------
def compile_bench(folder):
    vvp = Path(folder) / "tb_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_model",
                    str(ROOT / "model/tb_model.sv"), str(ROOT / "model/alacount_model.sv"),
                    str(ROOT / "rtl/alacount_logic.sv")], check=True)
    return vvp


def vvp_run(vvp, args):
    r = subprocess.run(["vvp", "-n", str(vvp)] + args, capture_output=True, text=True)
    if r.returncode != 0 or "FATAL" in r.stdout or "FATAL" in r.stderr:
        raise RuntimeError(f"vvp failed:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    return r.stdout


def run_long(vvp, params, currents, window, folder, seed=1, jobs=2):
    """Count and on-events of one window per current, the windows shared among jobs Icarus
    runs at once. Each window's noise seed is seed plus its index, so the split does not
    change a figure."""
    lines = [f"{k} {i:.9e}\n" for k, i in enumerate(currents)]
    runs = []
    for j in range(jobs):
        inputs = Path(folder) / f"model_inputs_{j}.txt"
        inputs.write_text("".join(lines[j::jobs]))
        runs.append(subprocess.Popen(
            ["vvp", "-n", str(vvp), "+mode=long", f"+window={window}", f"+inputs={inputs}",
             f"+params={params}", f"+seed={seed}"],
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
    counts = [None] * len(currents)
    events = [None] * len(currents)
    for j, run in enumerate(runs):
        out, err = run.communicate()
        if run.returncode != 0 or "FATAL" in out or "FATAL" in err:
            raise RuntimeError(f"vvp failed:\n{out[-2000:]}\n{err[-2000:]}")
        rows = re.findall(r"^iin = (\S+) count = (\d+) on_events = (\d+)$", out, re.M)
        if len(rows) != len(lines[j::jobs]):
            raise RuntimeError(f"the model gave {len(rows)} of {len(lines[j::jobs])} windows:\n"
                               f"{out[-2000:]}")
        for k, row in zip(range(j, len(currents), jobs), rows):
            counts[k], events[k] = int(row[1]), int(row[2])
    return np.array(counts), np.array(events)


def run_conv(vvp, params, iin, seed=1):
    """The model sequenced by the logic as in conv: count, the window's bits with the one
    before it, and the charge held at the rising edges of the window's first decision and
    of the one after its last."""
    out = vvp_run(vvp, ["+mode=conv", f"+iin={iin:.9e}", f"+params={params}", f"+seed={seed}"])
    m = re.search(r"^count = (\d+)$", out, re.M)
    rows = re.findall(r"^bit \d+ ([01]) ([01x]) \S+ (\S+)$", out, re.M)
    if not m or not rows:
        raise RuntimeError(f"the model printed no count:\n{out[-2000:]}")
    first_valid = next((i for i, r in enumerate(rows) if r[1] == "1"), None)
    if first_valid is None or first_valid < CONV_WINDOW + 1:
        raise RuntimeError("the model's logic gave no window")
    bits = [int(r[0]) for r in rows[first_valid - CONV_WINDOW - 1:first_valid]]
    held = (float(rows[first_valid - CONV_WINDOW][2]), float(rows[first_valid][2]))
    return int(m.group(1)), np.array(bits), held


def run_pattern(vvp, params, folder):
    """The model's DAC forced through the loop-DAC bench's patterns: the charge held and sum's
    voltage at every rising edge, before its decision acts."""
    bits, currents, _ = loopdac_clocks()
    path = Path(folder) / "model_patterns.txt"
    path.write_text("".join(f"{b} {i:.9e}\n" for b, i in zip(bits, currents)))
    out = vvp_run(vvp, ["+mode=pattern", f"+patterns={path}", f"+params={params}"])
    rows = re.findall(r"^held (\d+) (\S+) (\S+)$", out, re.M)
    if [int(r[0]) for r in rows] != list(range(len(bits) + 1)):
        raise RuntimeError(f"the model gave {len(rows)} of {len(bits) + 1} edges:\n{out[-2000:]}")
    return np.array([float(r[1]) for r in rows]), np.array([float(r[2]) for r in rows])


# ---- figures ---------------------------------------------------------------------------------
def endpoint_slope(currents, counts):
    """The points as arrays and the slope of the line through the first and last."""
    currents = np.asarray(currents, float)
    counts = np.asarray(counts, float)
    return currents, counts, (counts[-1] - counts[0]) / (currents[-1] - currents[0])


def inl_pct_fs(currents, counts, window):
    """Largest distance of the counts from the line through the first and last points, in %
    of the window."""
    if len(currents) < 3 or len(currents) != len(counts):
        raise ValueError("INL needs at least three points, one count each")
    currents, counts, slope = endpoint_slope(currents, counts)
    line = counts[0] + slope * (currents - currents[0])
    return float(np.max(np.abs(counts - line)) / window * 100)


def corrected_count(ones, held):
    """Ones of a window plus the change of charge held on Cint and the sensor between the two
    rising edges that bound it, in counts (10 uA for one clock)."""
    return ones + (held[1] - held[0]) / (FULL_SCALE * PERIOD)


def transfer_figures(currents, counts, window):
    """Gain error (%) and offset (counts) of the line through the first and last points."""
    currents, counts, slope = endpoint_slope(currents, counts)
    gain_err_pct = (slope * FULL_SCALE / window - 1) * 100
    return gain_err_pct, counts[0] - slope * currents[0]


def check_transfer(currents, counts, window):
    """A converting loop: counts rise with the input and both end points lie within 2% of full
    scale of ideal."""
    currents = np.asarray(currents, float)
    counts = np.asarray(counts, float)
    if len(currents) < 2 or len(currents) != len(counts):
        raise ValueError("the transfer check needs two points or more, one count each")
    if not np.all(np.diff(counts) > 0):
        raise RuntimeError("the counts do not rise with the input")
    ideal = currents / FULL_SCALE * window
    for k in (0, -1):
        if abs(counts[k] - ideal[k]) > 0.02 * window:
            raise RuntimeError(f"{counts[k]:.0f} counts at {currents[k] * 1e6:.3g} uA, ideal "
                               f"{ideal[k]:.0f}: more than 2% of full scale off")


# ---- the loop-DAC bench (model/decks/loopdac.sp) ---------------------------------------------
# The deck's measurements in order: name, pattern, lead-in and periods. Each pattern runs at the
# input that makes its density. Where that input changes, a lead-in of the pattern's own last
# bits comes first, because the first period after the change reads up to 2 fC off and the
# model's network does not follow that. Every pattern comes twice, after two different
# patterns, so a memory of the one before shows as a difference. The deck's bit and input
# sources follow this table (a test compares them).
LOOPDAC = [
    ("d1", "10000000", "", 1),
    ("a1", "10", "10", 1),
    ("b1", "1100", "", 1),
    ("c1", "111000", "", 1),
    ("b2", "1100", "", 1),
    ("a2", "10", "", 1),
    ("c2", "111000", "", 1),
    ("d2", "10000000", "0000", 1),
]
LOOPDAC_FIRST_EDGE = 225e-9     # rising clock edge of the deck's first pattern bit
LOOPDAC_PHASE = 1e-9            # the deck reads its state this long before a rising edge


def loopdac_clocks(table=LOOPDAC):
    """Bit and input current of each pattern clock (the current flows from the clock's rising
    edge to the next), and each measurement as (name, first clock, clocks, on-events, ones)."""
    bits, currents, marks = [], [], []
    for name, pattern, lead, periods in table:
        if not re.fullmatch(r"1+0+", pattern) or not (pattern * len(lead)).endswith(lead):
            raise ValueError(f"{name}: a pattern is one run of ones, then zeros, and its lead-in "
                             "its own last bits")
        current = FULL_SCALE * pattern.count("1") / len(pattern)
        marks.append((name, len(bits) + len(lead), periods * len(pattern), periods,
                      periods * pattern.count("1")))
        for bit in lead + pattern * periods:
            bits.append(int(bit))
            currents.append(current)
    return bits, currents, marks


def held_charge(values, v_sum, v_out, v_pin):
    """Charge held on Cint and the sensor, voltages from vref."""
    return values["cint_f"] * (v_sum - v_out) + values["c_pin_f"] * v_pin


def pattern_charge(held, mark, values):
    """Charge left on sum per on-event over a measurement's periods: the change of the held
    charge, less what an exact DAC at the clock edges would leave (idac_a's own error, which
    the model carries itself). held[k] is the charge at clock k, before its decision acts."""
    _, first, clocks, events, ones = mark
    dac_error = (FULL_SCALE - values["idac_a"]) * PERIOD * ones
    return (held[first + clocks] - held[first] - dac_error) / events


def turn_off_edges(bits, mark):
    """Clocks of a measurement whose rising edge turns the DAC off."""
    _, first, clocks, _, _ = mark
    return [k for k in range(first + 1, first + clocks + 1)
            if bits[k - 1] and not (k < len(bits) and bits[k])]


def loopdac_figures(wave_path, values):
    """From the deck's waveform (v(sum), v(vout), v(iin), v(vref)): per measurement, the charge
    left on sum per on-event and sum's voltage just before the turn-off edges (from vref)."""
    wave = np.loadtxt(wave_path)
    if wave.ndim != 2 or wave.shape[1] < 8:
        raise ValueError(f"{wave_path}: expected time and v(sum), v(vout), v(iin), v(vref)")
    t = wave[:, 0]
    v_sum, v_out, v_pin = (wave[:, c] - wave[:, 7] for c in (1, 3, 5))
    bits, _, marks = loopdac_clocks()
    edges = LOOPDAC_FIRST_EDGE + PERIOD * np.arange(len(bits) + 1) - LOOPDAC_PHASE
    if t[0] > edges[0] or t[-1] < edges[-1]:
        raise ValueError(f"{wave_path}: the waveform does not cover the patterns")
    held = held_charge(values, *(np.interp(edges, t, v) for v in (v_sum, v_out, v_pin)))
    return pattern_figures(held, np.interp(edges, t, v_sum), values)


def pattern_figures(held, v_sum, values):
    """Charge per on-event and mean sum voltage at turn-off of each measurement, from the held
    charge and sum's voltage at every rising edge of the patterns."""
    bits, _, marks = loopdac_clocks()
    return {mark[0]: (pattern_charge(held, mark, values),
                      float(np.mean(v_sum[turn_off_edges(bits, mark)]))) for mark in marks}


def loop_charge_fit(deck, own):
    """qloop_c and cdac_f that bring the model's pattern figures onto the deck's. own holds the
    model's figures without them, so the DAC's per-pulse charge (qerr_c) and the latch's delays
    are in it already; the two parameters add qloop_c - cdac_f x v(sum) at turn-off per
    on-event. Returns them and each measurement's miss (deck less fit)."""
    names = list(deck)
    if sorted(names) != sorted(own) or len(names) < 3:
        raise ValueError("the fit needs the same three or more measurements from deck and model")
    excess = np.array([deck[n][0] - own[n][0] for n in names])
    v_off = np.array([own[n][1] for n in names])
    if np.ptp(v_off) < 5e-3:
        raise ValueError("the patterns' turn-off voltages span less than 5 mV")
    fit = np.column_stack([np.ones_like(v_off), -v_off])
    (qloop, cdac), *_ = np.linalg.lstsq(fit, excess, rcond=None)
    misses = dict(zip(names, excess - fit @ [qloop, cdac]))
    return dict(qloop_c=float(qloop), cdac_f=float(cdac)), misses


# ---- block parameters ------------------------------------------------------------------------
def block_params(folder, corner, vvp):
    """Every parameter bench at this corner, the loop fit and the loop-DAC charges: params.txt
    in folder."""
    values = params.run_all(folder)
    gain = values["ota_gain"]
    fitted, rms_mv = loopfit.fit(Path(folder) / "loop_wave.txt", gain)
    if rms_mv > 2.0:
        raise RuntimeError(f"the loop fit misses the bench by {rms_mv:.2f} mV rms")
    for name in loopfit.NAMES:
        print(f"loop_{name} = {fitted[name]:.4g}")
    print(f"loop_fit_rms_mv = {rms_mv:.3g}")
    values.update(loopfit.matrices(fitted, gain))

    # the loop-DAC charges, fitted through the model's own run of the same patterns
    deck = loopdac_figures(Path(folder) / "loopdac_wave.txt", values)
    values.update(qloop_c=0.0, cdac_f=0.0)
    write_params(values, Path(folder) / "params_base.txt", f"block parameters at {corner}, "
                 "no loop-DAC charge (model/model.py)")
    held, v_sum = run_pattern(vvp, Path(folder) / "params_base.txt", folder)
    charges, misses = loop_charge_fit(deck, pattern_figures(held, v_sum, values))
    values.update(charges)
    for name, (charge, v_off) in deck.items():
        print(f"loopdac_{name}_fc = {charge * 1e15:.3f}")
        print(f"loopdac_{name}_vsum_off_mv = {v_off * 1e3:.2f}")
    print(f"qloop_fc = {values['qloop_c'] * 1e15:.3f}")
    print(f"cdac_ff = {values['cdac_f'] * 1e15:.1f}")
    print(f"loopdac_fit_worst_fc = {max(abs(m) for m in misses.values()) * 1e15:.3f}")
    path = Path(folder) / "params.txt"
    write_params(values, path, f"block parameters at {corner} (model/model.py)")
    return path


# ---- a typical parameter set ------------------------------------------------------------------
# The loop network as fitted at tt (model/decks/loop.sp, extracted OTA), an ideal DAC and
# comparator: the logic bench and the model's tests run on it.
TYPICAL_LOOP = dict(c_sum=30e-15, r_switch=1.41e3, gm=278e-6, tau_ota=2.07e-9, c_out=1.34e-12,
                    cint=5.04e-12)
TYPICAL_GAIN = 1700.0


def typical_params(**changes):
    values = dict(idac_a=FULL_SCALE, gdac_s=0.0, ileak_a=0.0, qerr_c=0.0, qloop_c=0.0, cdac_f=0.0,
                  qnoise_c=0.0, vos_v=0.0, vout_min_v=0.55, vout_max_v=1.2, vs_start_v=0.0,
                  vo_start_v=0.0, tq_latch_set_s=0.0, tq_latch_reset_s=0.0, ota_gain=TYPICAL_GAIN)
    for mv in (1, 3, 10, 30, 100):
        values[f"tq_rise_s_{mv}m"] = 2e-9
        values[f"tq_fall_s_{mv}m"] = 2e-9
    values.update(changes)
    values.update(loopfit.matrices(TYPICAL_LOOP, values["ota_gain"]))
    return values


def nominal():
    if len(sys.argv) != 3:
        fail("usage: model.py nominal FILE")
    write_params(typical_params(), sys.argv[2],
                 "typical loop, ideal DAC and comparator; generated by model/model.py nominal")


# ---- command benches -------------------------------------------------------------------------
def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set: run this as a signoff command bench")
    return value


def run_folder():
    """signoff starts a command in the project's root: work in the run's own folder."""
    folder = Path(env("SIGNOFF_DIR"))
    os.chdir(folder)
    return folder


def pattern_bench(vvp, params_path, folder):
    """The model through the loop-DAC bench's patterns, against the deck's own figures: the
    largest distance."""
    values = read_params(params_path)
    deck = loopdac_figures(Path(folder) / "loopdac_wave.txt", values)
    own = pattern_figures(*run_pattern(vvp, params_path, folder), values)
    for name, (charge, _) in own.items():
        print(f"pattern_{name}_fc = {charge * 1e15:.3f}")
    worst = max(abs(own[n][0] - deck[n][0]) for n in deck)
    print(f"pattern_worst_fc = {worst * 1e15:.3f}")
    return worst


def inl_bench(vvp, params_path, folder, currents=INL_INPUTS, window=INL_WINDOW):
    """Transfer curve and INL; fails unless the loop converts."""
    counts, _ = run_long(vvp, params_path, currents, window, folder)
    with open(Path(folder) / "model_inl.txt", "w") as f:
        f.write(f"# iin_a count (model, {window} clocks)\n")
        for i, c in zip(currents, counts):
            f.write(f"{i:.6e} {c}\n")
    gain_err_pct, offset = transfer_figures(currents, counts, window)
    print(f"gain_err_pct = {gain_err_pct:.4f}")
    print(f"offset_counts = {offset:.2f}")
    print(f"inl_pct_fs = {inl_pct_fs(currents, counts, window):.4f}")
    check_transfer(currents, counts, window)


def bench():
    corner = env("SIGNOFF_CORNER")
    folder = run_folder()
    vvp = compile_bench(folder)
    params_path = block_params(folder, corner, vvp)
    inl_bench(vvp, params_path, folder)


def patterns():
    corner = env("SIGNOFF_CORNER")
    folder = run_folder()
    vvp = compile_bench(folder)
    pattern_bench(vvp, block_params(folder, corner, vvp), folder)


def conv_deck(iin):
    text = (ROOT / "benches/conv.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    return (f"{title}\n.include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
            f".param iin={iin:.9e}\n{body}")


def conv():
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    iin = float(env("SIGNOFF_IIN").replace("u", "e-6"))
    folder = run_folder()

    # transistors
    (folder / "conv.sp").write_text(conv_deck(iin))
    r = subprocess.run(["ngspice", "-b", "conv.sp"], capture_output=True, text=True)
    (folder / "conv.log").write_text(r.stdout + r.stderr)
    figures = dict(re.findall(r"^(count|err_counts|pavdd_uw) = (\S+)$", r.stdout, re.M))
    if r.returncode != 0 or len(figures) != 3:
        fail(f"the transistor run failed or printed no count (conv.log)")
    for name in ("count", "err_counts", "pavdd_uw"):
        print(f"{name} = {figures[name]}")
    count_circuit = int(round(float(figures["count"])))
    bits = circuit_bits(folder / "conv_wave.txt", folder / "conv_logic.txt", vdd)
    window = residue.corrected_count(folder, iin, vdd)
    on_circuit = window.on_events
    print(f"err_corr_circuit = {window.error:.4f}")

    # model
    vvp = compile_bench(folder)
    params_path = block_params(folder, corner, vvp)
    count_model, bits_model, held = run_conv(vvp, params_path, iin)
    on_model = on_events(bits_model)
    print(f"count_model = {count_model}")
    ideal = iin / FULL_SCALE * CONV_WINDOW
    err_corr_model = corrected_count(count_model, held) - ideal
    print(f"err_corr_model = {err_corr_model:.4f}")
    print(f"corr_diff_counts = {err_corr_model - window.error:.4f}")
    print(f"diff_counts = {count_model - count_circuit}")
    print(f"on_events_circuit = {on_circuit}")
    print(f"on_events_model = {on_model}")
    print(f"on_events_err_pct = {(on_model - on_circuit) / max(on_circuit, 1) * 100:.2f}")
    print(f"circuit bits: {''.join(map(str, bits[1:]))}", file=sys.stderr)
    print(f"model bits:   {''.join(map(str, bits_model[1:]))}", file=sys.stderr)


if __name__ == "__main__":
    commands = {"bench": bench, "patterns": patterns, "conv": conv, "nominal": nominal}
    if len(sys.argv) < 2 or sys.argv[1] not in commands:
        fail("usage: model.py bench|patterns|conv|nominal FILE")
    try:
        commands[sys.argv[1]]()
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError,
            params.ParamError) as e:
        fail(str(e))
