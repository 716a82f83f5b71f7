"""The model's measurement code and known answers of the model itself (Icarus)."""
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loopfit  # noqa: E402
import model  # noqa: E402


# ---- INL -------------------------------------------------------------------------------------
def test_inl_of_a_straight_line_is_zero():
    i = np.linspace(1e-7, 9.5e-6, 20)
    assert model.inl_pct_fs(i, 3 + 6553.6e6 * i, 65536) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_known_bow_both_signs():
    i = np.linspace(0, 1, 21)
    bow = 65.536 * 4 * i * (1 - i)           # 65.536 counts at mid-scale: 0.1 % of 65536
    for sign in (1, -1):
        counts = 1000 + 60000 * i + sign * bow
        assert model.inl_pct_fs(i, counts, 65536) == pytest.approx(0.1, rel=1e-6)


def test_inl_picks_the_largest_distance_in_either_order():
    i = np.arange(5.0)
    a = np.array([0, 10, 23, 30, 40])        # +3 at the middle
    b = np.array([0, 7, 20, 30, 40])         # -3 at the second point
    assert model.inl_pct_fs(i, a, 100) == pytest.approx(3)
    assert model.inl_pct_fs(i, b, 100) == pytest.approx(3)
    assert model.inl_pct_fs(i[::-1], a[::-1], 100) == pytest.approx(3)


def test_inl_needs_points():
    with pytest.raises(ValueError):
        model.inl_pct_fs([1, 2], [1, 2], 10)
    with pytest.raises(ValueError):
        model.inl_pct_fs([1, 2, 3], [1, 2], 10)


# ---- parameter file --------------------------------------------------------------------------
def test_params_round_trip(tmp_path):
    values = model.typical_params(idac_a=9.9e-6)
    model.write_params(values, tmp_path / "p.txt", "test")
    back = model.read_params(tmp_path / "p.txt")
    assert back["idac_a"] == pytest.approx(9.9e-6)
    assert back.keys() == values.keys()


@pytest.mark.parametrize("text", ["idac_a = 1e-5\nidac_a = 1e-5\n", "idac_a 1e-5\n",
                                  "idac_a = nan\n", "idac_a = 1e-5x\n"])
def test_params_garbled_fail(tmp_path, text):
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(ValueError):
        model.read_params(tmp_path / "p.txt")


def test_params_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_params(tmp_path / "none.txt")


# ---- loop fit --------------------------------------------------------------------------------
def test_loop_fit_recovers_a_known_network(tmp_path):
    truth = dict(c_sum=60e-15, r_switch=3e3, gm=300e-6, tau_ota=3e-9, c_out=1e-12, cint=5.5e-12)
    gain = 2000.0
    t = np.arange(0, 3.9e-6, 1e-9)
    steps = np.array(loopfit.STEPS)
    u = np.interp(t + 0.5e-9, steps[:, 0], steps[:, 1])
    x = loopfit.simulate([truth[n] for n in loopfit.NAMES], gain, u, 1e-9)
    vref = 0.9 + 0 * t
    np.savetxt(tmp_path / "w.txt", np.column_stack([t, x[:, 0] + 0.9, t, x[:, 2] + 0.9, t, vref]))
    fitted, rms_mv = loopfit.fit(tmp_path / "w.txt", gain)
    assert rms_mv < 0.05
    for name in ("gm", "cint", "r_switch"):
        assert fitted[name] == pytest.approx(truth[name], rel=0.05)


def test_loop_fit_garbled_wave_fails(tmp_path):
    (tmp_path / "w.txt").write_text("0 0.9\n1e-9 0.9\n")
    with pytest.raises(ValueError):
        loopfit.fit(tmp_path / "w.txt", 1000)


# ---- the model in Icarus ---------------------------------------------------------------------
@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    return model.compile_bench(tmp_path_factory.mktemp("icarus"))


def counts_at(vvp, tmp_path, currents, window, **changes):
    model.write_params(model.typical_params(**changes), tmp_path / "p.txt", "test")
    return model.run_long(vvp, tmp_path / "p.txt", currents, window, tmp_path)


def test_ideal_dac_is_linear_within_a_count(vvp, tmp_path):
    currents = np.array([0.1, 2.0, 4.7, 7.3, 9.5]) * 1e-6
    counts, _ = counts_at(vvp, tmp_path, currents, 65536)
    # start and end state cost a count, the OTA's finite gain a little more
    assert np.all(np.abs(counts - currents / 10e-6 * 65536) <= 2.0)
    # each window's count is exact only to its start and end state, a count at each end, so
    # the endpoint line can leave up to two counts even with a perfect DAC
    assert model.inl_pct_fs(currents, counts, 65536) * 65536 / 100 < 2.0


def test_per_pulse_error_costs_its_charge_at_each_on_event(vvp, tmp_path):
    # 10 fC more removed at each on-event: 0.01 count each, so at 5 uA (alternate bits,
    # about 16384 on-events in 65536 clocks) the count falls by about 164; near full scale,
    # where on-events are rare, by far less: the bow that the endpoint line cannot remove
    currents = np.array([5.0, 9.9]) * 1e-6
    ideal, on_ideal = counts_at(vvp, tmp_path, currents, 65536)
    error, on_error = counts_at(vvp, tmp_path, currents, 65536, qerr_c=10e-15)
    shift = ideal - error
    assert shift[0] == pytest.approx(0.01 * on_error[0], abs=3)
    assert shift[0] > 100
    assert shift[1] == pytest.approx(0.01 * on_error[1], abs=3)
    assert shift[1] < 20


def test_model_refuses_a_missing_parameter(vvp, tmp_path):
    values = model.typical_params()
    del values["qerr_c"]
    model.write_params(values, tmp_path / "p.txt", "test")
    with pytest.raises(RuntimeError):
        model.run_long(vvp, tmp_path / "p.txt", [1e-6], 256, tmp_path)


def test_model_refuses_a_garbled_file(vvp, tmp_path):
    (tmp_path / "p.txt").write_text("idac_a = 1e-5\nthis is not a parameter\n")
    with pytest.raises(RuntimeError):
        model.run_long(vvp, tmp_path / "p.txt", [1e-6], 256, tmp_path)


# ---- the loop-DAC bench ----------------------------------------------------------------------
def test_loopdac_clocks_follow_the_table():
    bits, currents, marks = model.loopdac_clocks([("x", "10", "", 2), ("y", "1110", "10", 1)])
    assert bits == [1, 0, 1, 0, 1, 0, 1, 1, 1, 0]
    assert currents == pytest.approx([5e-6] * 4 + [7.5e-6] * 6)
    assert marks == [("x", 0, 4, 2, 2), ("y", 6, 4, 1, 3)]


@pytest.mark.parametrize("pattern, lead", [("1010", ""), ("0110", ""), ("000", ""), ("", ""),
                                           ("1100", "01"), ("1100", "000")])
def test_loopdac_clocks_refuse_two_pulses_none_or_a_foreign_lead_in(pattern, lead):
    with pytest.raises(ValueError):
        model.loopdac_clocks([("x", pattern, lead, 1)])


def pwl_value(line_text, t):
    words = line_text.split("pwl(", 1)[1].rsplit(")", 1)[0].replace("+", " ").split()
    times = [float(w[:-1]) * 1e-9 if w.endswith("n") else float(w) for w in words[0::2]]
    values = [float(w[:-1]) * 1e-6 if w.endswith("u") else float(w) for w in words[1::2]]
    return np.interp(t, times, values)


def test_loopdac_deck_sources_follow_the_table():
    text = (ROOT / "model/decks/loopdac.sp").read_text()
    joined = text.replace("\n+", " ")
    vbit = next(l for l in joined.splitlines() if l.startswith("vbit "))
    isens = next(l for l in joined.splitlines() if l.startswith("isens "))
    bits, currents, _ = model.loopdac_clocks()
    edges = model.LOOPDAC_FIRST_EDGE + model.PERIOD * np.arange(len(bits))
    assert list(np.round(pwl_value(vbit, edges)).astype(int)) == bits
    # the input holds from just after each reading point to the next
    assert np.allclose(pwl_value(isens, edges), currents, rtol=1e-9)
    assert np.allclose(pwl_value(isens, edges + 98e-9), currents, rtol=1e-9)
    # the run covers the last reading point
    stop = float(re.search(r"^tran \S+ (\d+)n", text, re.M).group(1)) * 1e-9
    assert stop > edges[-1] + model.PERIOD - model.LOOPDAC_PHASE


def test_pattern_charge_known_answer():
    values = dict(idac_a=10e-6)
    held = np.array([0.0, 1.0, 2.0, 3.0, 8.0, 9.0]) * 1e-15
    # clocks 1 to 4 hold two on-events: 7 fC in all
    assert model.pattern_charge(held, ("x", 1, 3, 2, 2), values) == pytest.approx(3.5e-15)


def test_pattern_charge_leaves_out_the_dac_full_scale():
    # a DAC 0.1 % low leaves 1 fC a one on Cint by itself: that part is idac_a's, not the loop's
    values = dict(idac_a=9.99e-6)
    held = np.array([0.0, 3e-15])
    assert model.pattern_charge(held, ("x", 0, 1, 1, 3), values) == pytest.approx(0, abs=1e-21)


def loopdac_wave(path, values, charge, v_off):
    """A waveform of the loop-DAC bench with a known charge per on-event: it enters at each
    turn-on as a step of v(vout), and sum sits at v_off before each turn-off edge."""
    bits, _, _ = model.loopdac_clocks()
    t = np.arange(0, (len(bits) + 3) * 100e-9, 0.5e-9)
    k = np.floor((t - model.LOOPDAC_FIRST_EDGE) / model.PERIOD).astype(int)
    on = np.zeros_like(t)
    starts = [j for j in range(len(bits)) if bits[j] and (j == 0 or not bits[j - 1])]
    for j in starts:
        on += k >= j
    v_out = 0.9 - charge * on / values["cint_f"]
    bit_now = np.take(bits, np.clip(k, 0, len(bits) - 1))
    v_sum = 0.9 + np.where((k >= 0) & (k < len(bits)) & (bit_now == 1), v_off, 0.0)
    v_pin = 0.9 + 0 * t
    np.savetxt(path, np.column_stack([t, v_sum, t, v_out, t, v_pin, t, 0.9 + 0 * t]))


def test_loopdac_figures_known_wave(tmp_path):
    values = dict(cint_f=5e-12, c_pin_f=10e-12, idac_a=10e-6)
    loopdac_wave(tmp_path / "w.txt", values, 6e-15, -0.02)
    figures = model.loopdac_figures(tmp_path / "w.txt", values)
    assert list(figures) == [m[0] for m in model.LOOPDAC]
    for charge, v_off in figures.values():
        assert charge == pytest.approx(6e-15, rel=1e-6)
        assert v_off == pytest.approx(-0.02, rel=1e-6)


def test_loopdac_figures_garbled_or_short_wave_fails(tmp_path):
    values = dict(cint_f=5e-12, c_pin_f=10e-12, idac_a=10e-6)
    (tmp_path / "w.txt").write_text("0 0.9 0 0.9\n1e-9 0.9 1e-9 0.9\n")
    with pytest.raises(ValueError):
        model.loopdac_figures(tmp_path / "w.txt", values)
    t = np.arange(0, 1e-6, 1e-9)
    np.savetxt(tmp_path / "w.txt", np.column_stack([t, t, t, t, t, t, t, t]))
    with pytest.raises(ValueError):
        model.loopdac_figures(tmp_path / "w.txt", values)
    with pytest.raises(OSError):
        model.loopdac_figures(tmp_path / "none.txt", values)


def test_loop_charge_fit_recovers_known_charges():
    own = {"a": (1e-15, -0.016), "b": (2e-15, -0.021), "c": (0.5e-15, -0.022), "d": (3e-15, -0.032)}
    deck = {n: (q + 4e-15 - 250e-15 * v, v) for n, (q, v) in own.items()}
    charges, misses = model.loop_charge_fit(deck, own)
    assert charges["qloop_c"] == pytest.approx(4e-15, rel=1e-6)
    assert charges["cdac_f"] == pytest.approx(250e-15, rel=1e-6)
    assert max(abs(m) for m in misses.values()) < 1e-21


def test_loop_charge_fit_reports_the_worst_miss_in_either_order():
    v_off = dict(a=-0.016, b=-0.018, c=-0.021, d=-0.022, e=-0.027, f=-0.032)
    own = {n: (0.0, v) for n, v in v_off.items()}
    for name, miss in (("c", 1e-15), ("d", -1e-15)):
        deck = dict(own)
        deck[name] = (miss, v_off[name])
        _, misses = model.loop_charge_fit(deck, own)
        assert max(misses, key=lambda n: abs(misses[n])) == name
        assert misses[name] == pytest.approx(miss, rel=0.3)


def test_loop_charge_fit_needs_points_with_spread():
    own = {"a": (0.0, -0.02), "b": (0.0, -0.021), "c": (0.0, -0.022)}
    with pytest.raises(ValueError):
        model.loop_charge_fit(dict(own), own)
    with pytest.raises(ValueError):
        model.loop_charge_fit({"a": own["a"], "b": own["b"]}, {"a": own["a"], "b": own["b"]})
    with pytest.raises(ValueError):
        model.loop_charge_fit({"a": own["a"]}, own)


# ---- the model's pattern mode (Icarus) ---------------------------------------------------------
def pattern_charges(vvp, tmp_path, **changes):
    values = model.typical_params(**changes)
    model.write_params(values, tmp_path / "p.txt", "test")
    held, v_sum = model.run_pattern(vvp, tmp_path / "p.txt", tmp_path)
    figures = model.pattern_figures(held, v_sum, values)
    return np.array([q for q, _ in figures.values()]), np.array([v for _, v in figures.values()])


def test_pattern_mode_adds_each_on_event_charge_once(vvp, tmp_path):
    base, v_off = pattern_charges(vvp, tmp_path)
    assert np.all(v_off < -0.01)
    # qloop_c enters once an on-event, qerr_c (removed beyond a quantum) with its sign
    shifted, _ = pattern_charges(vvp, tmp_path, qloop_c=5e-15)
    assert shifted - base == pytest.approx(np.full(8, 5e-15), abs=0.02e-15)
    shifted, _ = pattern_charges(vvp, tmp_path, qerr_c=2e-15)
    assert shifted - base == pytest.approx(np.full(8, -2e-15), abs=0.02e-15)
    # the node that follows sum leaves -cdac x v(sum) at turn-off
    shifted, _ = pattern_charges(vvp, tmp_path, cdac_f=200e-15)
    assert shifted - base == pytest.approx(-200e-15 * v_off, abs=0.05e-15)
    # the latch's delays: a reset 50 ps later than the set removes 0.5 fC more a pulse
    shifted, _ = pattern_charges(vvp, tmp_path, tq_latch_set_s=0.5e-9, tq_latch_reset_s=0.55e-9)
    assert shifted - base == pytest.approx(np.full(8, -0.5e-15), abs=0.02e-15)


@pytest.mark.parametrize("name", ["tq_latch_set_s", "cdac_f", "qloop_c"])
def test_pattern_mode_refuses_a_missing_loop_dac_parameter(vvp, tmp_path, name):
    values = model.typical_params()
    del values[name]
    model.write_params(values, tmp_path / "p.txt", "test")
    with pytest.raises(RuntimeError):
        model.run_pattern(vvp, tmp_path / "p.txt", tmp_path)


def test_pattern_mode_ignores_the_comparator_and_noise(vvp, tmp_path):
    base, _ = pattern_charges(vvp, tmp_path)
    other, _ = pattern_charges(vvp, tmp_path, vos_v=0.05, qnoise_c=20e-15,
                               **{f"tq_rise_s_{mv}m": 5e-9 for mv in (1, 3, 10, 30, 100)})
    assert other == pytest.approx(base, abs=1e-21)


def test_pattern_bench_gives_the_distance_to_the_deck(vvp, tmp_path):
    values = model.typical_params(qloop_c=6e-15)
    loopdac_wave(tmp_path / "loopdac_wave.txt", values, 6e-15, -0.02)
    model.write_params(values, tmp_path / "p.txt", "test")
    near = model.pattern_bench(vvp, tmp_path / "p.txt", tmp_path)
    model.write_params(model.typical_params(qloop_c=3e-15), tmp_path / "p.txt", "test")
    far = model.pattern_bench(vvp, tmp_path / "p.txt", tmp_path)
    assert near < 1e-15 < far
    assert far == pytest.approx(3e-15, abs=0.6e-15)


def test_pattern_mode_matches_the_recorded_deck_at_tt(vvp, tmp_path):
    # params.txt and the deck's figures of one tt model run (doc/blocks/model-parameters.md)
    recorded = model.read_params(ROOT / "tests/cases/loopdac_tt_deck.txt")
    values = model.read_params(ROOT / "tests/cases/model_params_tt.txt")
    held, v_sum = model.run_pattern(vvp, ROOT / "tests/cases/model_params_tt.txt", tmp_path)
    own = model.pattern_figures(held, v_sum, values)
    for name, (charge, _) in own.items():
        assert charge == pytest.approx(recorded[f"loopdac_{name}_fc"] * 1e-15, abs=1e-15)


# ---- corrected count, transfer check ----------------------------------------------------------
def test_corrected_count_known_answer():
    # 0.3 pC more held at the end: the window took in 0.3 count it did not pay back
    assert model.corrected_count(100, (0.1e-12, 0.4e-12)) == pytest.approx(100.3)
    assert model.corrected_count(100, (0.4e-12, 0.1e-12)) == pytest.approx(99.7)


def test_conv_corrected_error_of_the_model(vvp, tmp_path):
    model.write_params(model.typical_params(), tmp_path / "p.txt", "test")
    count, bits, held = model.run_conv(vvp, tmp_path / "p.txt", 3.3e-6)
    assert abs(model.corrected_count(count, held) - 3.3e-6 / 10e-6 * 256) < 0.02
    # 10 fC left at each on-event: 0.01 count each
    model.write_params(model.typical_params(qloop_c=10e-15), tmp_path / "p.txt", "test")
    count, bits, held = model.run_conv(vvp, tmp_path / "p.txt", 3.3e-6)
    error = model.corrected_count(count, held) - 3.3e-6 / 10e-6 * 256
    assert error == pytest.approx(0.01 * model.on_events(bits), abs=0.02)


def test_transfer_figures_known_answer():
    i = np.array([0.1, 5.0, 9.5]) * 1e-6
    counts = 3 + 1.01 * i / 10e-6 * 65536
    gain_err_pct, offset = model.transfer_figures(i, counts, 65536)
    assert gain_err_pct == pytest.approx(1.0)
    assert offset == pytest.approx(3.0)


def test_check_transfer_passes_a_converting_loop_and_fails_a_stuck_one():
    i = np.linspace(0.01, 0.95, 10) * 10e-6
    good = i / 10e-6 * 65536 + 5
    model.check_transfer(i, good, 65536)
    with pytest.raises(RuntimeError):
        model.check_transfer(i, 0 * i, 65536)
    for k in (0, -1):
        off = good.copy()
        off[k] += 0.03 * 65536 * (1 if k else -1)
        with pytest.raises(RuntimeError):
            model.check_transfer(i, off, 65536)
    with pytest.raises(ValueError):
        model.check_transfer(i, good[:-1], 65536)


def test_inl_bench_passes_an_ideal_loop(vvp, tmp_path, capsys):
    model.write_params(model.typical_params(), tmp_path / "p.txt", "test")
    model.inl_bench(vvp, tmp_path / "p.txt", tmp_path, model.INL_INPUTS[::7], 4096)
    out = capsys.readouterr().out
    assert re.search(r"^gain_err_pct = \S+$", out, re.M)
    assert re.search(r"^offset_counts = \S+$", out, re.M)


def test_inl_bench_fails_a_stuck_loop(vvp, tmp_path):
    # the OTA's swing keeps vout 50 mV above the comparator's threshold: every bit is 0
    model.write_params(model.typical_params(vout_min_v=0.95), tmp_path / "p.txt", "test")
    with pytest.raises(RuntimeError):
        model.inl_bench(vvp, tmp_path / "p.txt", tmp_path, model.INL_INPUTS[::7], 4096)


def test_windows_shared_among_runs_give_the_same_counts(vvp, tmp_path):
    model.write_params(model.typical_params(qnoise_c=20e-15), tmp_path / "p.txt", "test")
    currents = np.array([0.7, 3.1, 5.0, 8.8, 9.6]) * 1e-6
    one = model.run_long(vvp, tmp_path / "p.txt", currents, 4096, tmp_path, jobs=1)
    two = model.run_long(vvp, tmp_path / "p.txt", currents, 4096, tmp_path, jobs=2)
    assert list(one[0]) == list(two[0])
    assert list(one[1]) == list(two[1])
