"""Residue-corrected counts on synthetic conv runs with known answers."""
import shutil

import numpy as np
import pytest

from meas import residue

VDD = 1.8
CINT = 5e-12
T = 100e-9
STEP = 1e-9
VALID_EDGE = 300          # the falling edge (index k of 1.075 us + k T) that sets valid


def rise(k):
    return 1.025e-6 + k * T


def write_run(folder, t, vout, q, valid_from, vsum=None, pin=None, count=None, cint_pf=5.0,
              log="run.log"):
    vref = np.full_like(t, 0.9)
    vsum = vref.copy() if vsum is None else vsum
    pin = vref.copy() if pin is None else pin
    np.savetxt(folder / "conv_wave.txt",
               np.column_stack([t, vout, t, q, t, vsum, t, pin, t, vref]))
    valid = np.where(t >= valid_from, VDD, 0.0)
    np.savetxt(folder / "conv_logic.txt", np.column_stack([t, 0 * t, t, valid]))
    lines = []
    if count is not None:
        lines.append(f"count = {count}")
    if cint_pf is not None:
        lines.append(f"cint_pf = {cint_pf}")
    (folder / log).write_text("\n".join(["Note: no. of data rows : 99"] + lines) + "\n")


def ideal_run(folder, iin, delay=2e-9, idac=10e-6):
    """A first-order loop with an ideal integrator on a 1 ns grid: q decided on each rising
    edge from vout, the DAC following q after delay. Returns the bits q[k] decided at rise(k)."""
    t = np.arange(int(round(32e-6 / STEP))) * STEP
    q = np.zeros(VALID_EDGE + 3, int)
    dac = np.zeros_like(t)
    vout = np.empty_like(t)
    charge = 0.0
    decided = 0
    for i, now in enumerate(t):
        if decided < len(q) and now >= rise(decided) - 1e-12:
            q[decided] = int(charge > 0)              # vout below vref
            decided += 1
        if decided and now >= rise(decided - 1) + delay - 1e-12:
            dac[i] = idac * q[decided - 1]
        elif decided > 1:
            dac[i] = idac * q[decided - 2]
        vout[i] = 0.9 - charge / CINT
        charge += (iin - dac[i]) * STEP
    valid_from = 1.075e-6 + VALID_EDGE * T + 1.5e-9
    count = int(q[VALID_EDGE - 255:VALID_EDGE + 1].sum())
    write_run(folder, t, vout, VDD * dac / idac, valid_from, count=count)
    return q


def quiet_run(folder, bits, vout, vsum=None, pin=None, **log):
    """q from the given bits (decided on rising edges, q moving 2 ns later); vout, vsum and
    pin as functions of time."""
    t = np.arange(int(round(32e-6 / STEP))) * STEP
    k = np.floor((t - 1.027e-6) / T).astype(int)
    q = np.where(k >= 0, bits[np.clip(k, 0, len(bits) - 1)], 0) * VDD
    valid_from = 1.075e-6 + VALID_EDGE * T + 1.5e-9
    count = int(bits[VALID_EDGE - 255:VALID_EDGE + 1].sum())
    write_run(folder, t, vout(t), q, valid_from, count=count,
              vsum=None if vsum is None else vsum(t), pin=None if pin is None else pin(t), **log)


# ---- an ideal loop ---------------------------------------------------------------------------
@pytest.mark.parametrize("iin", [0.7e-6, 3.3e-6, 6.3e-6, 9.5e-6])
def test_ideal_loop_corrects_to_its_input(tmp_path, iin):
    q = ideal_run(tmp_path, iin, delay=2e-9)
    got = residue.corrected_count(tmp_path, iin, VDD)
    bits = q[VALID_EDGE - 256:VALID_EDGE + 1]
    assert got.ones == bits[1:].sum()
    assert got.on_events == residue.on_events(bits)
    # the DAC moves 2 ns after the edge and the charge is read 1 ns before it, so the bit
    # before the window reaches 3 ns in and the last bit's final 3 ns fall outside
    edge_term = 0.03 * (bits[0] - bits[-1])
    assert got.n_corr == pytest.approx(iin * 256 / 10e-6 - edge_term, abs=1e-6)
    assert got.error == pytest.approx(-edge_term, abs=1e-6)


def test_ideal_loop_with_a_wrong_input_shows_it(tmp_path):
    q = ideal_run(tmp_path, 3.3e-6, delay=2e-9)
    bits = q[VALID_EDGE - 256:VALID_EDGE + 1]
    got = residue.corrected_count(tmp_path, 3.2e-6, VDD)
    assert got.error == pytest.approx(2.56 - 0.03 * (bits[0] - bits[-1]), abs=1e-6)


def test_a_smaller_dac_raises_the_corrected_count(tmp_path):
    # 1 % less DAC current takes 1 % more ones for the same input charge
    ideal_run(tmp_path, 5.2e-6, delay=1e-9, idac=9.9e-6)
    got = residue.corrected_count(tmp_path, 5.2e-6, VDD)
    assert got.n_corr * 0.99 == pytest.approx(5.2e-6 * 256 / 10e-6, abs=0.03)


# ---- charge steps on quiet waveforms -----------------------------------------------------------
def window_reads():
    """Times at which the charge is read: 1 ns before the rising edges that bound the window."""
    first = rise(VALID_EDGE - 255) - 1e-9
    return first, first + 256 * T


def steps(t, where):
    """Sum of (height, time) steps, each a 1 ns ramp ending at its time."""
    v = np.zeros_like(t)
    for height, at in where:
        v += height * np.clip((t - at + 1e-9) / 1e-9, 0, 1)
    return v


def test_input_charge_on_cint_raises_the_count(tmp_path):
    # input charge into sum pulls vout down: 100 mV on 5 pF is 0.5 pC, half a count
    start, end = window_reads()
    bits = np.random.default_rng(5).integers(0, 2, 400)
    quiet_run(tmp_path, bits, lambda t: 1.0 + steps(t, [(-0.1, start + 40e-9)]))
    got = residue.corrected_count(tmp_path, 0, VDD)
    assert got.ones == bits[VALID_EDGE - 255:VALID_EDGE + 1].sum()
    assert got.n_corr - got.ones == pytest.approx(0.5, abs=1e-9)
    assert got.q_end - got.q_start == pytest.approx(0.5e-12, rel=1e-9)


def test_charge_on_the_pin_and_sum_counts_with_its_capacitance(tmp_path):
    start, end = window_reads()
    bits = np.zeros(400, int)
    quiet_run(tmp_path, bits, lambda t: np.full_like(t, 1.0),
              pin=lambda t: 0.9 + steps(t, [(0.02, start + 30e-9)]),     # 10 pF x 20 mV
              vsum=lambda t: 0.9 + steps(t, [(1e-3, end - 30e-9)]))      # 5 pF x 1 mV
    got = residue.corrected_count(tmp_path, 0, VDD)
    assert got.ones == 0
    assert got.n_corr == pytest.approx(0.2 + 0.005, abs=1e-9)


@pytest.mark.parametrize("edge, shift, inside", [
    (0, -T, False),      # a period before the start read
    (0, -2e-9, False),   # just before it
    (0, +1e-9, True),    # starting at the read
    (0, +T, True),
    (1, -T, True),
    (1, -2e-9, True),
    (1, +1e-9, False),
    (1, +T, False),
])
def test_each_read_is_at_its_own_edge(tmp_path, edge, shift, inside):
    at = window_reads()[edge] + shift
    bits = np.zeros(400, int)
    quiet_run(tmp_path, bits, lambda t: 1.0 + steps(t, [(-0.2, at)]))
    got = residue.corrected_count(tmp_path, 0, VDD)
    assert got.n_corr == pytest.approx(1.0 if inside else 0.0, abs=1e-9)


def test_cint_given_replaces_the_log(tmp_path):
    start, end = window_reads()
    bits = np.zeros(400, int)
    quiet_run(tmp_path, bits, lambda t: 1.0 + steps(t, [(-0.1, start + 40e-9)]), cint_pf=None)
    with pytest.raises(ValueError, match="cint_pf"):
        residue.corrected_count(tmp_path, 0, VDD)
    got = residue.corrected_count(tmp_path, 0, VDD, cint=10e-12)
    assert got.n_corr == pytest.approx(1.0, abs=1e-9)


def test_conv_log_of_the_model_bench_is_read(tmp_path):
    bits = np.zeros(400, int)
    quiet_run(tmp_path, bits, lambda t: np.full_like(t, 1.0), log="conv.log", cint_pf=4.8)
    assert residue.corrected_count(tmp_path, 0, VDD).n_corr == pytest.approx(0, abs=1e-12)


# ---- bits and on-events ------------------------------------------------------------------------
def test_on_events_count_rising_bits_after_the_first():
    assert residue.on_events([0, 1, 1, 0, 1, 0]) == 2
    assert residue.on_events([1, 1, 1, 0, 1, 0]) == 1      # the bit before the window was a one
    assert residue.on_events([0, 0, 0, 0]) == 0
    assert residue.on_events([0, 1, 0, 1, 0, 1]) == 3


def test_circuit_bits_sample_the_falling_edges_before_valid(tmp_path):
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 400)
    # q changes 2 ns after each rising edge (1.025 us + k T) and holds for the period
    t = np.arange(0, 45e-6, 1e-9)
    k = np.floor((t - 1.027e-6) / 100e-9).astype(int)
    q = np.where(k >= 0, bits[np.clip(k, 0, 399)], 0) * VDD
    np.savetxt(tmp_path / "wave.txt", np.column_stack([t, 0 * t, t, q]))
    # the logic sets valid half a nanosecond after the falling edge of bit 300
    t_valid = 1.075e-6 + 300 * 100e-9 + 0.5e-9
    valid = np.where(t >= t_valid, VDD, 0.0)
    np.savetxt(tmp_path / "logic.txt", np.column_stack([t, 0 * t, t, valid]))
    got = residue.circuit_bits(tmp_path / "wave.txt", tmp_path / "logic.txt", VDD)
    assert len(got) == 257
    assert list(got) == list(bits[300 - 256:301])


def test_circuit_bits_without_valid_fail(tmp_path):
    t = np.arange(0, 1e-6, 1e-9)
    np.savetxt(tmp_path / "logic.txt", np.column_stack([t, t, t, 0 * t]))
    np.savetxt(tmp_path / "wave.txt", np.column_stack([t, t, t, 0 * t]))
    with pytest.raises(ValueError, match="valid never rises"):
        residue.circuit_bits(tmp_path / "wave.txt", tmp_path / "logic.txt", VDD)


def test_the_logic_count_must_match_the_sampled_window(tmp_path):
    bits = np.random.default_rng(7).integers(0, 2, 400)
    quiet_run(tmp_path, bits, lambda t: np.full_like(t, 1.0))
    right = bits[VALID_EDGE - 255:VALID_EDGE + 1].sum()
    log = (tmp_path / "run.log").read_text().replace(f"count = {right}", f"count = {right + 1}")
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(ValueError, match="ones"):
        residue.corrected_count(tmp_path, 0, VDD)


# ---- inputs that must fail ---------------------------------------------------------------------
@pytest.fixture(scope="module")
def good_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    bits = np.random.default_rng(11).integers(0, 2, 400)
    quiet_run(folder, bits, lambda t: np.full_like(t, 1.0))
    residue.corrected_count(folder, 0, VDD)
    return folder


@pytest.fixture
def good_run(good_files, tmp_path):
    for name in ("conv_wave.txt", "conv_logic.txt", "run.log"):
        shutil.copy(good_files / name, tmp_path / name)
    return tmp_path


@pytest.mark.parametrize("name", ["conv_wave.txt", "conv_logic.txt", "run.log"])
def test_a_missing_file_fails(good_run, name):
    (good_run / name).unlink()
    with pytest.raises(FileNotFoundError):
        residue.corrected_count(good_run, 0, VDD)


def test_a_wave_without_the_charge_columns_fails(good_run):
    wave = np.loadtxt(good_run / "conv_wave.txt")
    np.savetxt(good_run / "conv_wave.txt", wave[:, :4])
    with pytest.raises(ValueError, match="columns"):
        residue.corrected_count(good_run, 0, VDD)


@pytest.mark.parametrize("name", ["conv_wave.txt", "conv_logic.txt"])
@pytest.mark.parametrize("bad", ["1.0e-0x", "nan"])
def test_a_garbled_number_fails(good_run, name, bad):
    lines = (good_run / name).read_text().splitlines()
    fields = lines[5000].split()
    fields[1] = bad
    lines[5000] = " ".join(fields)
    (good_run / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        residue.corrected_count(good_run, 0, VDD)


@pytest.mark.parametrize("line", ["cint_pf = 5.0x", "cint_pf = 5e-12", "count = many"])
def test_a_garbled_log_fails(good_run, line):
    log = (good_run / "run.log").read_text()
    name = line.split()[0]
    log = "\n".join(l for l in log.splitlines() if not l.startswith(name)) + f"\n{line}\n"
    (good_run / "run.log").write_text(log)
    with pytest.raises(ValueError):
        residue.corrected_count(good_run, 0, VDD)


def test_no_valid_fails(good_run):
    logic = np.loadtxt(good_run / "conv_logic.txt")
    logic[:, 3] = 0
    np.savetxt(good_run / "conv_logic.txt", logic)
    with pytest.raises(ValueError, match="valid never rises"):
        residue.corrected_count(good_run, 0, VDD)


def test_valid_before_a_whole_window_fails(good_run):
    logic = np.loadtxt(good_run / "conv_logic.txt")
    logic[:, 3] = np.where(logic[:, 0] > 10e-6, VDD, 0)
    np.savetxt(good_run / "conv_logic.txt", logic)
    with pytest.raises(ValueError, match="before a whole window"):
        residue.corrected_count(good_run, 0, VDD)


def test_a_wave_that_stops_before_the_window_ends_fails(good_run):
    wave = np.loadtxt(good_run / "conv_wave.txt")
    np.savetxt(good_run / "conv_wave.txt", wave[wave[:, 0] < 29e-6])
    with pytest.raises(ValueError, match="does not"):
        residue.corrected_count(good_run, 0, VDD)
