"""Runs the real-number model: its block parameters at this corner, the model in Icarus, and
the figures of the model and conv benches.

  python3 model/model.py bench    block parameters, then INL over 1 to 95 % of full scale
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
    """The model sequenced by the logic as in conv: count, and the window's bits with the one
    before it."""
    out = vvp_run(vvp, ["+mode=conv", f"+iin={iin:.9e}", f"+params={params}", f"+seed={seed}"])
    m = re.search(r"^count = (\d+)$", out, re.M)
    rows = re.findall(r"^bit \d+ ([01]) ([01x]) \S+$", out, re.M)
    if not m or not rows:
        raise RuntimeError(f"the model printed no count:\n{out[-2000:]}")
    first_valid = next((i for i, r in enumerate(rows) if r[1] == "1"), None)
    if first_valid is None or first_valid < CONV_WINDOW + 1:
        raise RuntimeError("the model's logic gave no window")
    bits = [int(r[0]) for r in rows[first_valid - CONV_WINDOW - 1:first_valid]]
    return int(m.group(1)), np.array(bits)


# ---- figures ---------------------------------------------------------------------------------
def inl_pct_fs(currents, counts, window):
    """Largest distance of the counts from the line through the first and last points, in %
    of the window."""
    currents = np.asarray(currents, float)
    counts = np.asarray(counts, float)
    if len(currents) < 3 or len(currents) != len(counts):
        raise ValueError("INL needs at least three points, one count each")
    slope = (counts[-1] - counts[0]) / (currents[-1] - currents[0])
    line = counts[0] + slope * (currents - currents[0])
    return float(np.max(np.abs(counts - line)) / window * 100)


def loop_pulse_charges(values):
    """Charge into sum per on-event in the loop-DAC bench, patterns 1010 and 1100 at 5 uA:
    the change of Cint's charge per pattern period, less what an exact 10 uA DAC would not
    have left (idac_a's own error, which the model carries itself)."""
    cint, idac = values["cint_f"], values["idac_a"]
    alternate = cint * values["dvint_alt_v"] - (FULL_SCALE - idac) * PERIOD
    pairs = cint * values["dvint_pair_v"] - 2 * (FULL_SCALE - idac) * PERIOD
    return alternate, pairs


def loop_current(values):
    """The running loop's steady error current at the 1100 pattern (one on-event in four
    clocks), beyond the DAC's own per-pulse charge (qerr_c), which the model adds itself."""
    _, pairs = loop_pulse_charges(values)
    return (pairs + values["qerr_c"]) / (4 * PERIOD)


# ---- block parameters ------------------------------------------------------------------------
def block_params(folder, corner):
    """Every parameter bench at this corner, then the loop fit: params.txt in folder."""
    values = params.run_all(folder)
    gain = values["ota_gain"]
    fitted, rms_mv = loopfit.fit(Path(folder) / "loop_wave.txt", gain)
    if rms_mv > 2.0:
        raise RuntimeError(f"the loop fit misses the bench by {rms_mv:.2f} mV rms")
    for name in loopfit.NAMES:
        print(f"loop_{name} = {fitted[name]:.4g}")
    print(f"loop_fit_rms_mv = {rms_mv:.3g}")
    values.update(loopfit.matrices(fitted, gain))
    values["iloop_a"] = loop_current(values)
    alternate, pairs = loop_pulse_charges(values)
    print(f"loop_pulse_1010_fc = {alternate * 1e15:.3g}")
    print(f"loop_pulse_1100_fc = {pairs * 1e15:.3g}")
    print(f"iloop_na = {values['iloop_a'] * 1e9:.4g}")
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
    values = dict(idac_a=FULL_SCALE, gdac_s=0.0, ileak_a=0.0, iloop_a=0.0, qerr_c=0.0, qnoise_c=0.0,
                  vos_v=0.0, vout_min_v=0.55, vout_max_v=1.2, vs_start_v=0.0, vo_start_v=0.0,
                  ota_gain=TYPICAL_GAIN)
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


def bench():
    corner = env("SIGNOFF_CORNER")
    folder = run_folder()
    params_path = block_params(folder, corner)
    vvp = compile_bench(folder)
    counts, _ = run_long(vvp, params_path, INL_INPUTS, INL_WINDOW, folder)
    with open(folder / "model_inl.txt", "w") as f:
        f.write("# iin_a count (model, 65536 clocks)\n")
        for i, c in zip(INL_INPUTS, counts):
            f.write(f"{i:.6e} {c}\n")
    print(f"inl_pct_fs = {inl_pct_fs(INL_INPUTS, counts, INL_WINDOW):.4f}")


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
    if bits[1:].sum() != count_circuit:
        fail(f"the sampled window has {bits[1:].sum()} ones, the logic counted {count_circuit}")
    on_circuit = on_events(bits)

    # model
    params_path = block_params(folder, corner)
    vvp = compile_bench(folder)
    count_model, bits_model = run_conv(vvp, params_path, iin)
    on_model = on_events(bits_model)
    print(f"count_model = {count_model}")
    print(f"diff_counts = {count_model - count_circuit}")
    print(f"on_events_circuit = {on_circuit}")
    print(f"on_events_model = {on_model}")
    print(f"on_events_err_pct = {(on_model - on_circuit) / max(on_circuit, 1) * 100:.2f}")
    print(f"circuit bits: {''.join(map(str, bits[1:]))}", file=sys.stderr)
    print(f"model bits:   {''.join(map(str, bits_model[1:]))}", file=sys.stderr)


if __name__ == "__main__":
    commands = {"bench": bench, "conv": conv, "nominal": nominal}
    if len(sys.argv) < 2 or sys.argv[1] not in commands:
        fail("usage: model.py bench|conv|nominal FILE")
    try:
        commands[sys.argv[1]]()
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError,
            params.ParamError) as e:
        fail(str(e))
