"""The linearity fit and INL, and the run folders they read."""
import shutil

import numpy as np
import pytest

from meas import linearity
from tests.test_residue import VDD, quiet_run

INPUTS = np.array([0.1, 0.7, 1.3, 2.1, 3.3, 4.1, 5.2, 6.3, 7.4, 8.2, 9.5]) * 1e-6


def on_events_of(iin):
    """Roughly a first-order loop's: fewer than half the clocks, most at mid-scale."""
    ones = iin * 256 / 10e-6
    return np.round(np.minimum(ones, 256 - ones) * 0.97).astype(int)


# ---- fit -------------------------------------------------------------------------------------
def test_fit_returns_a_known_offset_gain_and_charge():
    on = on_events_of(INPUTS)
    ideal = INPUTS * 256 / 10e-6
    # 7 fC lost at each on-event, -0.2 % gain, +0.3 counts offset
    error = 0.3 - 0.002 * ideal + 7e-15 / 1e-12 * on
    fit = linearity.fit_error(INPUTS, on, error)
    assert fit.charge_fc == pytest.approx(7.0, abs=1e-9)
    assert fit.gain_pct == pytest.approx(-0.2, abs=1e-9)
    assert fit.offset == pytest.approx(0.3, abs=1e-9)
    assert fit.rms == pytest.approx(0, abs=1e-9)


def test_fit_residual_is_the_rms_of_what_it_leaves():
    on = on_events_of(INPUTS)
    bump = np.zeros(len(INPUTS))
    bump[5] = 0.05
    fit = linearity.fit_error(INPUTS, on, 4e-15 / 1e-12 * on + bump)
    assert 0 < fit.rms <= 0.05 / np.sqrt(len(INPUTS)) * 1.0001
    assert fit.charge_fc == pytest.approx(4.0, abs=0.5)


def test_fit_needs_three_inputs():
    with pytest.raises(ValueError, match="three"):
        linearity.fit_error(INPUTS[:2], [1, 2], [0.1, 0.2])
    with pytest.raises(ValueError):
        linearity.fit_error(INPUTS[:3], [1, 2], [0.1, 0.2, 0.3])


def test_fit_refuses_on_events_in_line_with_the_input():
    with pytest.raises(ValueError, match="apart"):
        linearity.fit_error(INPUTS, INPUTS * 1e7, INPUTS * 1e5)


# ---- INL -------------------------------------------------------------------------------------
def test_inl_of_a_straight_line_is_zero():
    inl = linearity.endpoint_inl(INPUTS, 0.4 + INPUTS * 256 / 10e-6 * 1.003)
    assert np.max(np.abs(inl.deviation)) == pytest.approx(0, abs=1e-9)


def test_inl_picks_the_worst_point_with_unequal_values_in_both_orders():
    i = np.arange(1.0, 6.0) * 1e-6
    line = i * 25.6e6
    up = line + np.array([0, 0.512, 0, -0.256, 0])       # +0.2 % FS, then -0.1 %
    down = line + np.array([0, -0.512, 0, 0.256, 0])
    later = line + np.array([0, 0.256, 0, -0.512, 0])    # the worst one at the other point
    for counts, iin_worst, pct in [(up, 2e-6, 0.2), (down, 2e-6, -0.2), (later, 4e-6, -0.2)]:
        for order in (slice(None), slice(None, None, -1)):
            inl = linearity.endpoint_inl(i[order], counts[order])
            assert inl.worst_iin == pytest.approx(iin_worst)
            assert inl.worst_pct_fs == pytest.approx(pct)


def test_inl_end_points_are_the_lowest_and_highest_inputs():
    i = np.array([3.0, 1.0, 5.0, 2.0, 4.0]) * 1e-6
    counts = i * 25.6e6 + np.array([0.768, 0, 0, 0, 0])
    inl = linearity.endpoint_inl(i, counts)
    assert inl.worst_iin == pytest.approx(3e-6)
    assert inl.worst_pct_fs == pytest.approx(0.3)


def test_inl_needs_three_inputs():
    with pytest.raises(ValueError):
        linearity.endpoint_inl([1e-6, 2e-6], [1, 2])


# ---- run folders -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def one_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run")
    quiet_run(folder, np.zeros(400, int), lambda t: np.full_like(t, 1.0))
    return folder


def make_runs(tmp_path, one_run, corners, inputs):
    for corner in corners:
        for text in inputs:
            shutil.copytree(one_run, tmp_path / f"{corner}_iin_{text}")
    return tmp_path


def test_runs_are_read_by_corner_and_input(tmp_path, one_run):
    runs = make_runs(tmp_path, one_run, ["tt"], ["0u", "0.0u", "0.000u"])
    results = linearity.read_runs(runs, ["tt"], ["0u", "0.0u", "0.000u"], {"tt": VDD})
    assert [w.ones for _, w in results["tt"]] == [0, 0, 0]


def test_a_missing_run_folder_fails(tmp_path, one_run):
    runs = make_runs(tmp_path, one_run, ["tt"], ["0u", "0.0u"])
    with pytest.raises(FileNotFoundError, match="0.000u"):
        linearity.read_runs(runs, ["tt"], ["0u", "0.0u", "0.000u"], {"tt": VDD})


def test_a_corner_with_fewer_than_three_inputs_fails(tmp_path, one_run):
    runs = make_runs(tmp_path, one_run, ["tt"], ["0u", "0.0u"])
    with pytest.raises(ValueError, match="three"):
        linearity.read_runs(runs, ["tt"], ["0u", "0.0u"], {"tt": VDD})


def test_a_corner_not_in_the_limits_fails(tmp_path, one_run):
    runs = make_runs(tmp_path, one_run, ["tt"], ["0u", "0.0u", "0.000u"])
    with pytest.raises(ValueError, match="limits"):
        linearity.read_runs(runs, ["tt"], ["0u", "0.0u", "0.000u"], {"ss_cold": VDD})


@pytest.mark.parametrize("text, amperes", [("0.1u", 0.1e-6), ("9.5u", 9.5e-6), ("500n", 0.5e-6),
                                           ("2e-6", 2e-6)])
def test_input_currents_are_parsed(text, amperes):
    assert linearity.parse_current(text) == pytest.approx(amperes)


@pytest.mark.parametrize("text", ["", "0.1x", "u", "1..2u"])
def test_a_garbled_input_current_fails(text):
    with pytest.raises(ValueError):
        linearity.parse_current(text)


def test_corner_supplies_come_from_the_limits_file():
    vdd = linearity.corner_vdd("signoff/alacount.limits.toml")
    assert (vdd["tt"], vdd["ss_cold"], vdd["ff_hot"]) == (1.8, 1.62, 1.98)


def test_main_writes_the_table_and_plot_and_fails_on_a_missing_run(tmp_path):
    runs = tmp_path / "runs"
    patterns = {"1u": [0, 0, 0, 0, 0, 0, 0, 1], "2.5u": [0, 0, 0, 1], "5u": [0, 1]}
    for text, pattern in patterns.items():
        (runs / f"tt_iin_{text}").mkdir(parents=True)
        quiet_run(runs / f"tt_iin_{text}", np.resize(pattern, 400), lambda t: np.full_like(t, 1.0))
    model_iin = np.linspace(0.1e-6, 9.5e-6, 50)
    np.savetxt(tmp_path / "model_inl.txt", np.column_stack([model_iin, model_iin * 6553.6e6]))
    args = ["--runs", str(runs), "--corners", "tt", "--inputs", "1u,2.5u,5u",
            "--command", "signoff sim ...", "--model", f"tt={tmp_path / 'model_inl.txt'}",
            str(tmp_path / "lin.txt"), str(tmp_path / "lin.png")]
    assert linearity.main(args) == 0
    lines = (tmp_path / "lin.txt").read_text().splitlines()
    assert "UTC" in lines[0] and lines[1] == "# signoff sim ..."
    # 32, 64 and 128 ones against 25.6, 64 and 128
    rows = [line.split() for line in lines if line.startswith("tt ")]
    assert [r[2] for r in rows[:3]] == ["32", "64", "128"]
    assert [float(r[5]) for r in rows[:3]] == pytest.approx([6.4, 0, 0])
    assert (tmp_path / "lin.png").stat().st_size > 1000
    shutil.rmtree(runs / "tt_iin_2.5u")
    assert linearity.main(args) != 0


def test_model_inl_goes_beside_and_a_short_one_fails(tmp_path):
    iin = np.linspace(0.1e-6, 9.5e-6, 50)
    np.savetxt(tmp_path / "model_inl.txt", np.column_stack([iin, np.round(iin * 6553.6e6)]),
               header="iin_a count (model, 65536 clocks)")
    got_iin, inl = linearity.read_model_inl(tmp_path / "model_inl.txt")
    assert len(got_iin) == 50 and np.max(np.abs(inl)) < 1 / 65536 * 100
    np.savetxt(tmp_path / "short.txt", np.column_stack([iin[:2], iin[:2] * 6553.6e6]))
    with pytest.raises(ValueError):
        linearity.read_model_inl(tmp_path / "short.txt")
