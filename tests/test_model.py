"""The model's measurement code and known answers of the model itself (Icarus)."""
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
def test_loop_pulse_charges_and_current_known_answer():
    values = dict(cint_f=5e-12, idac_a=10e-6, dvint_alt_v=2e-3, dvint_pair_v=1e-3, qerr_c=-1e-15)
    alternate, pairs = model.loop_pulse_charges(values)
    assert alternate == pytest.approx(10e-15)
    assert pairs == pytest.approx(5e-15)
    # 5 fC a pattern period of four clocks, of which the DAC's own -1 fC (it removes 1 fC less)
    assert model.loop_current(values) == pytest.approx(4e-15 / 400e-9)


def test_loop_pulse_charges_leave_out_the_dac_full_scale():
    # a DAC 0.1 % low leaves 1 fC a pulse on Cint by itself: that part is idac_a's, not the loop's
    values = dict(cint_f=5e-12, idac_a=9.99e-6, dvint_alt_v=0.2e-3, dvint_pair_v=0.4e-3, qerr_c=0.0)
    alternate, pairs = model.loop_pulse_charges(values)
    assert alternate == pytest.approx(0, abs=1e-20)
    assert pairs == pytest.approx(0, abs=1e-20)


def test_windows_shared_among_runs_give_the_same_counts(vvp, tmp_path):
    model.write_params(model.typical_params(qnoise_c=20e-15), tmp_path / "p.txt", "test")
    currents = np.array([0.7, 3.1, 5.0, 8.8, 9.6]) * 1e-6
    one = model.run_long(vvp, tmp_path / "p.txt", currents, 4096, tmp_path, jobs=1)
    two = model.run_long(vvp, tmp_path / "p.txt", currents, 4096, tmp_path, jobs=2)
    assert list(one[0]) == list(two[0])
    assert list(one[1]) == list(two[1])
