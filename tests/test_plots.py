"""The datasheet plots' readers: meas/plot_values.py and meas/plot_conv.py."""
import numpy as np
import pytest

from meas import plot_conv, plot_values

VALUES = """row,where,value,unit,netlist
function_tt,tt iin=0.5u,0.2,counts,schematic
conversion,tt iin=9u,-0.4,counts,schematic
conversion,tt iin=0.5u,0.2,counts,schematic
conversion,ss_cold iin=2.5u,-1.0,counts,schematic
power,tt iin=5u,152.1,uW,schematic
"""


def test_conversion_points_sorted_by_corner(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text(VALUES)
    pts = plot_values.conversion_points(str(p))
    assert pts == {"tt": [(0.5, 0.2), (9.0, -0.4)], "ss_cold": [(2.5, -1.0)]}


def test_values_without_conversion_fail(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\npower,tt iin=5u,152.1,uW,schematic\n")
    with pytest.raises(ValueError):
        plot_values.conversion_points(str(p))


def test_garbled_values_fail(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("conversion;tt;1\n")
    with pytest.raises(ValueError):
        plot_values.conversion_points(str(p))


def test_plot_files_written(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text(VALUES)
    out = tmp_path / "c.png"
    assert plot_values.main(["x", str(p), str(out)]) == 0
    assert out.stat().st_size > 1000
    t = np.linspace(0, 1e-6, 200)
    w = tmp_path / "conv_wave.txt"
    np.savetxt(w, np.column_stack([t, 0.9 + 0.1 * np.sin(t * 1e7), t, (t > 5e-7) * 1.8]))
    t2, vout, q = plot_conv.read_wave(str(w))
    assert vout[0] == pytest.approx(0.9) and q[-1] == pytest.approx(1.8) and q[0] == 0
    out2 = tmp_path / "w.png"
    assert plot_conv.main(["x", str(w), str(out2)]) == 0
    assert out2.stat().st_size > 1000


def test_wave_of_the_conv_bench(tmp_path):
    # the bench writes vout and q first, then sum, the pin and vref, each after its time column
    t = np.linspace(0, 1e-6, 200)
    q = (t > 5e-7) * 1.8
    cols = [t, 0.9 - 0.1 * t / 1e-6, t, q, t, 0.9 + 0 * t, t, 0.8 + 0 * t, t, 0.9 + 0 * t]
    w = tmp_path / "conv_wave.txt"
    np.savetxt(w, np.column_stack(cols))
    t2, vout, q2 = plot_conv.read_wave(str(w))
    assert vout[0] == pytest.approx(0.9) and vout[-1] == pytest.approx(0.8)
    assert q2[0] == 0 and q2[-1] == pytest.approx(1.8)


def test_odd_or_misaligned_wave_fails(tmp_path):
    t = np.linspace(0, 1e-6, 200)
    w = tmp_path / "conv_wave.txt"
    np.savetxt(w, np.column_stack([t, t, t, t, t]))
    with pytest.raises(ValueError):
        plot_conv.read_wave(str(w))
    np.savetxt(w, np.column_stack([t, t, t + 1e-9, t]))
    with pytest.raises(ValueError):
        plot_conv.read_wave(str(w))


def test_short_wave_fails(tmp_path):
    w = tmp_path / "conv_wave.txt"
    w.write_text("0 0.9 0 0\n")
    with pytest.raises(ValueError):
        plot_conv.read_wave(str(w))


def test_model_inl_endpoint_line_known_bow(tmp_path):
    from meas import plot_model
    iin = np.linspace(0, 1e-5, 11)
    count = 6553.6e6 * iin + 655.36 * np.sin(np.pi * iin / 1e-5)   # 1 % FS bow, mid-scale
    p = tmp_path / "m.txt"
    np.savetxt(p, np.column_stack([iin, count]))
    x, c = plot_model.read_inl(str(p))
    inl = plot_model.endpoint_inl(x, c)
    assert inl[5] == pytest.approx(1.0, rel=1e-6)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)


def test_model_inl_garbled_fails(tmp_path):
    from meas import plot_model
    p = tmp_path / "m.txt"
    p.write_text("1e-6 10 3\n2e-6 20 4\n3e-6 30 5\n")
    with pytest.raises(ValueError):
        plot_model.read_inl(str(p))
    with pytest.raises(OSError):
        plot_model.read_inl(str(tmp_path / "none.txt"))
