"""meas/gradient.py: known shifts, order independence, and failure on bad inputs."""
import re
import shutil
import subprocess

import pytest

from meas import gradient as gr

CELL = """.subckt cell d g s b
XMA d g s b sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMB d g s b sky130_fd_pr__pfet_01v8 L=13 W=13 nf=1 mult=1 m=1
XRA s b b sky130_fd_pr__res_high_po_0p35 L=160 mult=1 m=1
.ends
"""

# centre (0, 0): MA 100 um right of it, MB 100 um left, RA 50 um up
UNITS = [gr.Unit("master", "MA", 100.0, 0.0), gr.Unit("test", "MB", -100.0, 0.0),
         gr.Unit("master", "RA", 0.0, 50.0), gr.Unit("master", "RB", 0.0, -50.0)]


def source_of(text, device):
    """(n+, n-, value) of the gradient source in the gate lead of device."""
    match = re.search(rf"^Vgrad_{device} (\S+) (\S+) (\S+)$", text, re.M)
    assert match, f"no gradient source for {device}"
    return match.group(1), match.group(2), float(match.group(3))


def shifted(units, grad, text=CELL):
    return gr.apply_gradient(text, gr.shifts(units, grad), skip={"RB"})


def test_nmos_gate_sees_lower_drive():
    text = shifted(UNITS, gr.Gradient(gx=1e-5))
    plus, minus, value = source_of(text, "MA")
    assert (plus, minus) == ("g", "grad_MA")         # v(grad_MA) = v(g) - value
    assert value == pytest.approx(1e-3, rel=1e-9)
    assert re.search(r"^XMA d grad_MA s b sky130_fd_pr__nfet_01v8 ", text, re.M)


def test_pmos_gate_sees_lower_drive():
    text = shifted(UNITS, gr.Gradient(gx=1e-5))
    plus, minus, value = source_of(text, "MB")
    assert (plus, minus) == ("grad_MB", "g")         # v(grad_MB) = v(g) + value: less Vsg
    assert value == pytest.approx(-1e-3, rel=1e-9)   # MB sits left of the centre


def test_resistor_length_scaled():
    text = shifted(UNITS, gr.Gradient(ry=1e-4, gx=1e-5))
    assert re.search(r"^XRA s b b sky130_fd_pr__res_high_po_0p35 L=160.8 mult=1 m=1$", text, re.M)
    assert "Vgrad_RA" not in text


def test_quoted_expressions_kept():
    text = shifted(UNITS, gr.Gradient(gx=1e-5))
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in text
    assert "pd='2*int((nf+1)/2) * (W/nf + 0.29)'" in text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_current_drops_in_a_simulation(kind, tmp_path):
    # level-1 devices: Id = kp/2 (Vov)^2 exactly, Vov 0.5 V, so +0.1 V of |Vth| gives 0.16/0.25
    sign = "" if kind == "nfet" else "-"
    model = f".model mod {'nmos' if kind == 'nfet' else 'pmos'} level=1 vto={sign}0.5 kp=1e-4\n"
    wrapper = f".subckt {kind}_lvl1 d g s b\nm1 d g s b mod w=1u l=1u\n.ends\n"
    cell = f".subckt cell d g s b\nXM1 d g s b {kind}_lvl1\n.ends\n"
    text = gr.apply_gradient(cell, {"M1": (0.1, 1.0)})
    vgs = "1" if kind == "nfet" else "-1"
    currents = []
    for netlist in (cell, text):
        deck = tmp_path / "t.sp"
        deck.write_text(f"t\n{model}{wrapper}{netlist}xc d g 0 0 cell\nvd d 0 {vgs}\nvg g 0 {vgs}\n"
                        ".control\nop\nprint i(vd)\n.endc\n.end\n")
        out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
        currents.append(abs(float(re.search(r"i\(vd\) = (\S+)", out).group(1))))
    assert currents[1] / currents[0] == pytest.approx(0.16 / 0.25, rel=1e-6)


def test_order_does_not_matter():
    grad = gr.Gradient(gx=1e-5, gy=2e-5, rx=1e-4, ry=-3e-4)
    forward, backward = gr.shifts(UNITS, grad), gr.shifts(UNITS[::-1], grad)
    assert forward == backward
    assert forward["MA"] != forward["MB"]
    swapped = CELL.replace("XMA", "XMC").replace("XMB", "XMA").replace("XMC", "XMB")
    for text in (CELL, swapped):
        out = gr.apply_gradient(text, forward, skip={"RB"})
        assert source_of(out, "MA")[2] == pytest.approx(forward["MA"][0])
        assert source_of(out, "MB")[2] == pytest.approx(forward["MB"][0])


def test_centre_and_centroids_in_both_orders():
    a = [gr.Unit("master", "MNm1", 10.0, 0.0), gr.Unit("master", "MNm2", 30.0, 4.0)]
    b = [gr.Unit("output", "Ro1", 20.0, -6.0)]
    assert gr.centre(a + b) == gr.centre(b + a) == (20.0, -1.0)
    expected = {("master", "transistors"): (20.0, 2.0), ("output", "resistors"): (20.0, -6.0)}
    assert gr.centroids(a + b) == gr.centroids(b + a) == expected


def test_naive_arrangement_in_both_orders():
    units = [gr.Unit("output", "MNo1", 0, 0), gr.Unit("master", "Rm1", 5, 5),
             gr.Unit("master", "MNm1", 1, 1), gr.Unit("finger_dump", "MCfd_1", 2, 2),
             gr.Unit("finger_iout", "MCfo_1", 3, 3), gr.Unit("dummy", "MNd1", 4, 4)]
    for order in (units, units[::-1]):
        placed = {u.device: (u.x, u.y) for u in gr.naive_dac(order)}
        assert placed["MNm1"] == placed["Rm1"] == (0.0, 0.0)
        assert placed["MNo1"] == (gr.UNIT_PITCH, 0.0)
        assert placed["MCfo_1"] == (0.0, -gr.ROW_PITCH)
        assert placed["MCfd_1"] == (gr.FINGER_PITCH, -gr.ROW_PITCH)
        assert "MNd1" not in placed


@pytest.mark.parametrize("content", [
    "",
    "# only a comment\n",
    "master MNm1 1.0\n",
    "master MNm1 1.0 abc\n",
    "master MNm1 1.0 nan\n",
    "master MNm1 1.0 2.0\noutput MNm1 3.0 4.0\n",
])
def test_garbled_units_file_fails(content, tmp_path):
    path = tmp_path / "dac.units.txt"
    path.write_text(content)
    with pytest.raises(gr.GradientError):
        gr.read_units(str(path))


def test_missing_units_file_fails(tmp_path):
    with pytest.raises(gr.GradientError):
        gr.read_units(str(tmp_path / "absent.units.txt"))


@pytest.mark.parametrize("text", [
    CELL.replace("XMA", "XMZ"),                       # a listed device missing
    CELL.replace(".subckt cell d g s b\n", ""),       # no subckt
    CELL.replace("L=160", "L='lr'"),                  # resistor length not a number
    CELL.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"),
    CELL + CELL.split("\n", 1)[1],                    # a device twice
])
def test_garbled_netlist_fails(text):
    with pytest.raises(gr.GradientError):
        shifted(UNITS, gr.Gradient(gx=1e-5), text)


def test_main_fails_without_inputs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert gr.main(["gradient.py", "record.txt"]) != 0
    (tmp_path / "build/layout").mkdir(parents=True)
    (tmp_path / "build/layout/dac.units.txt").write_text("master MNm1 1.0 2.0\n")
    assert gr.main(["gradient.py", "record.txt"]) != 0          # no netlists
    (tmp_path / "build/layout/testbranch.units.txt").write_text("test MP1 x y\n")
    assert gr.main(["gradient.py", "record.txt"]) != 0          # present but garbled
    assert not (tmp_path / "record.txt").exists()


def test_device_drawn_in_pieces_takes_their_mean():
    # MB drawn as halves MBa (80 um right) and MBb (40 um left): its shift is the one at +20 um
    units = [gr.Unit("test", "MBa", 80.0, 0.0), gr.Unit("test", "MBb", -40.0, 0.0)]
    for ordered in (units, units[::-1]):
        text = gr.apply_gradient(CELL, {u.device: (1e-5 * u.x, 1.0) for u in ordered})
        assert source_of(text, "MB")[2] == pytest.approx(2e-4, rel=1e-9)


def test_piece_of_no_device_fails():
    with pytest.raises(gr.GradientError, match="not in the netlist"):
        gr.apply_gradient(CELL, {"MCa": (1e-3, 1.0)})
