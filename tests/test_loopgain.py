"""meas/loopgain.py: Tian's probe on loops whose return ratio is known in closed form."""
import os
import shutil
import subprocess

import numpy as np
import pytest

from meas import loopgain as lg

HERE = os.path.dirname(__file__)
# the loops of tests/cases/loop_known.sp, in mode order: (r1, c1)
LOOPS = [(100e3, 1e-12), (100e3, 100e-12), (20e3, 20e-12)]
GM1 = GM2 = 1e-3
R2, C2, RL, CL = 10e3, 1e-12, 10e3, 10e-12


def exact_t(f, r1, c1):
    w = 2j * np.pi * f
    z1 = 1 / (1 / r1 + w * c1)
    z = 1 / (1 / R2 + w * C2 + 1 / RL + w * CL)
    return GM1 * GM2 * z1 * z


@pytest.fixture(scope="module")
def known_runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the loop-gain method cannot be tested")
    d = tmp_path_factory.mktemp("loop")
    subprocess.run(["ngspice", "-b", os.path.join(HERE, "cases", "loop_known.sp")],
                   cwd=d, check=True, capture_output=True, timeout=120)
    return d


def test_tian_matches_return_ratio(known_runs):
    f, vx1, ip1 = lg.read_runs(str(known_runs / "stab_v.txt"), 3)
    _, vx2, ip2 = lg.read_runs(str(known_runs / "stab_i.txt"), 3)
    for m, (r1, c1) in enumerate(LOOPS):
        t = lg.tian(vx1[m], ip1[m], vx2[m], ip2[m])
        ref = exact_t(f, r1, c1)
        assert np.max(np.abs(t - ref) / np.abs(ref)) < 1e-3


def test_margins_match_closed_form(known_runs, capsys):
    assert lg.main(["loopgain", str(known_runs)]) == 0
    pms = [float(l.split("=")[1]) for l in capsys.readouterr().out.splitlines() if l.startswith("pm_deg")]
    f = np.logspace(3, 9, 200001)
    for pm, (r1, c1) in zip(pms, LOOPS):
        ref = exact_t(f, r1, c1)
        k = np.argmin(np.abs(np.abs(ref) - 1))
        assert pm == pytest.approx(180 + np.degrees(np.angle(ref[k])), abs=0.5)


def two_crossings(first_worse):
    """|T| falls through 1 twice (a resonance between), with margins 70 and 40 deg."""
    f = np.logspace(3, 9, 601)
    lf = np.log10(f)
    mag = np.interp(lf, [3, 5, 5.5, 5.8, 6.2, 9], [3, -0.3, -0.3, 0.2, -0.3, -3])  # log10 |T|
    pm_a, pm_b = (40.0, 70.0) if first_worse else (70.0, 40.0)
    ph = np.interp(lf, [3, 4.5, 4.7, 5.6, 5.9, 6.3, 9],
                   [0, -90, -(180 - pm_a), -(180 - pm_a), -(180 - pm_b), -(180 - pm_b), -250])
    return f, 10 ** mag * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_crossing_counts_in_either_order(first_worse):
    pm, _ = lg.margin(*two_crossings(first_worse))
    assert pm == pytest.approx(40.0, abs=0.01)


def test_no_crossing_fails():
    f = np.logspace(3, 6, 50)
    with pytest.raises(lg.LoopGainError):
        lg.margin(f, 100 * np.ones_like(f) + 0j)


def test_positive_feedback_fails():
    f = np.logspace(3, 9, 100)
    with pytest.raises(lg.LoopGainError):
        lg.margin(f, -100 / (1 + 1j * f / 1e5))


def test_missing_file_fails(tmp_path):
    assert lg.main(["loopgain", str(tmp_path)]) == 2


def test_garbled_file_fails(tmp_path):
    (tmp_path / "stab_v.txt").write_text("1 2 3\nfoo bar\n")
    (tmp_path / "stab_i.txt").write_text("1 2 3\n")
    assert lg.main(["loopgain", str(tmp_path)]) == 2


# ---- a bench with its own single mode (--modes) -------------------------------------------

def figures(out):
    return {k.strip(): float(v) for k, v in (l.split("=") for l in out.splitlines())}


def write_runs(d, f, t):
    """wrdata files whose probe data give the return ratio t: with A = B = C = 0, Tian's
    formula reduces to D / (1 - D), so D = t / (1 + t) (written as -D, as ngspice would)."""
    dd = t / (1 + t)
    zero = np.zeros_like(f)
    v = np.column_stack([f, zero, zero, f, zero, zero])
    i = np.column_stack([f, zero, zero, f, -dd.real, -dd.imag])
    np.savetxt(d / "stab_v.txt", v)
    np.savetxt(d / "stab_i.txt", i)


def test_single_mode_known_loop(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the loop-gain method cannot be tested")
    subprocess.run(["ngspice", "-b", os.path.join(HERE, "cases", "loop_single.sp")],
                   cwd=tmp_path, check=True, capture_output=True, timeout=120)
    assert lg.main(["loopgain", "--modes", "follower", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert set(got) == {"pm_deg", "ugf_mhz", "dcgain_db"}
    f = np.logspace(3, 9, 200001)
    ref = exact_t(f, 50e3, 10e-12)
    k = np.argmin(np.abs(np.abs(ref) - 1))
    assert got["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(ref[k])), abs=0.5)
    assert got["ugf_mhz"] == pytest.approx(f[k] / 1e6, rel=0.01)
    assert got["dcgain_db"] == pytest.approx(20 * np.log10(abs(exact_t(1e3, 50e3, 10e-12))), abs=0.1)


@pytest.mark.parametrize("first_worse", [True, False])
def test_single_mode_worst_crossing_in_either_order(tmp_path, capsys, first_worse):
    f, t = two_crossings(first_worse)
    write_runs(tmp_path, f, t)
    assert lg.main(["loopgain", "--modes", "follower", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["pm_deg"] == pytest.approx(40.0, abs=0.01)


def test_named_modes_keep_their_order(known_runs, capsys):
    assert lg.main(["loopgain", "--modes", "a,b,c", str(known_runs)]) == 0
    names = [l.split("=")[0].strip() for l in capsys.readouterr().out.splitlines()]
    assert [n for n in names if n.startswith("ugf")] == ["ugf_a_mhz", "ugf_b_mhz", "ugf_c_mhz"]


def test_single_mode_on_three_mode_files_fails(known_runs):
    assert lg.main(["loopgain", "--modes", "follower", str(known_runs)]) == 2


def test_single_mode_garbled_file_fails(tmp_path):
    f, t = two_crossings(True)
    write_runs(tmp_path, f, t)
    (tmp_path / "stab_i.txt").write_text("1e3 0 0 1e3 0.5\n2e3 0 0 2e3 nan\n")
    assert lg.main(["loopgain", "--modes", "follower", str(tmp_path)]) == 2


@pytest.mark.parametrize("args", [["--modes"], ["--modes", "a,a"], ["--modes", "a b"],
                                  ["--modes", "a", "x", "y"]])
def test_bad_mode_arguments_fail(tmp_path, args):
    assert lg.main(["loopgain", *args]) == 2
