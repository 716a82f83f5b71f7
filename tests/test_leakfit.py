"""meas/leakfit.py against ramps with a known answer."""
import numpy as np
import pytest

from meas import leakfit as lf

C = 5.3e-12  # not the nominal 5 pF: the result must not depend on it


def synth(ierr, cint=C, kick=0.0, vout0=0.9, q_rise_at=None, step=2e-9):
    """The leak bench's signals: two ramps, plus a kick at every rising clock edge that
    settles within 30 ns (the comparator's kickback), which fixed-phase sampling must ignore."""
    t = np.arange(0, lf.RAMP2[1] + 0.2e-6, step)
    i = ierr + np.where(t >= (lf.RAMP1[1] + lf.RAMP2[0]) / 2 + 0.05e-6, lf.I_CAL, 0.0)
    i = np.where(t >= 2.4e-6, i, 0.0)  # rst holds vout at vref until it falls
    v = 0.9 - np.cumsum(i) * step / cint
    since_edge = np.mod(t - lf.T_FIRST_EDGE, lf.T_CLK)
    v = v + kick * np.exp(-since_edge / 5e-9)
    vout = v + (vout0 - 0.9)
    q = np.zeros_like(t)
    if q_rise_at is not None:
        q[t >= q_rise_at] = 1.8
    return t, v, vout, q


@pytest.mark.parametrize("ierr", [0.5e-9, -0.3e-9, 0.0, 2e-9])
def test_known_current_and_sign(ierr):
    res = lf.leak_current(*synth(ierr, kick=20e-3))
    assert res.ierr == pytest.approx(ierr, abs=0.01e-9)
    assert res.cint == pytest.approx(C, rel=0.01)


def test_cal_reads_ten_na_with_nominal_cap():
    res = lf.leak_current(*synth(0.0, cint=5e-12))
    assert res.cal_na == pytest.approx(10.0, rel=0.01)


@pytest.mark.parametrize("ierr", [1.25e-6, -0.4e-6])
def test_out_of_band_gives_a_lower_bound(ierr):
    # a test current of 1.25 uA into sum (the swapped-steering fault) runs vout out of the
    # band in about a microsecond: the figure is a bound, of the right sign, far over 1 nA
    t, v, vout, q = synth(ierr)
    res = lf.leak_current(t, v, vout, q)
    assert res.bound
    assert np.sign(res.ierr) == np.sign(ierr)
    assert abs(ierr) * 0.8 < abs(res.ierr) <= abs(ierr) * 1.01


def test_vout_out_of_band_from_the_start_fails():
    with pytest.raises(lf.LeakGuardError):
        lf.leak_current(*synth(0.2e-9, vout0=1.3))


def test_railed_vout_is_no_zero():
    # a railed integrator reads dV/dt = 0: the guard must refuse it, not report 0 nA
    t, v, vout, q = synth(0.0)
    vout = np.full_like(t, 1.75)
    v = np.full_like(t, 0.85)
    with pytest.raises(lf.LeakGuardError):
        lf.leak_current(t, v, vout, q)


def test_q_not_held_fails():
    with pytest.raises(lf.LeakGuardError):
        lf.leak_current(*synth(0.2e-9, q_rise_at=10e-6))


def test_no_calibration_step_fails():
    t, v, vout, q = synth(0.2e-9)
    # the same ramp throughout: ramp 2 carries no calibration
    v = 0.9 - 0.2e-9 * t / C
    with pytest.raises(lf.LeakGuardError):
        lf.leak_current(t, v, vout, q)


def write(tmp_path, t, v, vout, q):
    p = tmp_path / "leak_samples.txt"
    np.savetxt(p, np.column_stack([t, v, t, vout, t, q]))
    return str(p)


def test_file_round_trip(tmp_path, capsys):
    p = write(tmp_path, *synth(0.4e-9))
    assert lf.main(["leakfit", p]) == 0
    out = capsys.readouterr().out
    assert "ierr_na = 0.4" in out


def test_missing_file_fails(tmp_path):
    assert lf.main(["leakfit", str(tmp_path / "none.txt")]) == 2


def test_garbled_file_fails(tmp_path):
    p = tmp_path / "leak_samples.txt"
    p.write_text("0 0.9 0 0.9 0 0\n1e-9 nan? 1e-9 0.9 1e-9 0\n")
    assert lf.main(["leakfit", str(p)]) == 2


def test_short_file_fails(tmp_path):
    t, v, vout, q = synth(0.1e-9)
    sel = t < 10e-6  # the run stopped before ramp 2
    p = write(tmp_path, t[sel], v[sel], vout[sel], q[sel])
    assert lf.main(["leakfit", p]) == 2
