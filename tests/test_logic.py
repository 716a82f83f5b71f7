"""The logic's self-checking bench in Icarus (tests/logic/tb_alacount_logic.sv)."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def run_bench(tmp_path, rtl):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the logic bench cannot run")
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp),
                    os.path.join(ROOT, "tests/logic/tb_alacount_logic.sv"), rtl],
                   check=True, capture_output=True, timeout=120)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         timeout=300, check=True).stdout
    m = re.search(r"^logic: (\d+) passed, (\d+) failed$", out, re.M)
    assert m, f"the bench printed no verdict:\n{out}"
    return int(m.group(1)), int(m.group(2)), out


def test_logic_bench_passes(tmp_path):
    passed, failed, out = run_bench(tmp_path, os.path.join(ROOT, "rtl/alacount_logic.sv"))
    assert failed == 0, out
    assert passed >= 10


def test_bench_catches_pass_window_off_by_one(tmp_path):
    # a deliberate slip in a copy: the pass window one count high (31 to 35)
    src = open(os.path.join(ROOT, "rtl/alacount_logic.sv")).read()
    bad = src.replace("parameter int PASS_LO       = 30", "parameter int PASS_LO       = 33")
    assert bad != src
    p = tmp_path / "bad.sv"
    p.write_text(bad)
    _, failed, _ = run_bench(tmp_path, str(p))
    assert failed > 0


def test_bench_catches_unreset_count(tmp_path):
    src = open(os.path.join(ROOT, "rtl/alacount_logic.sv")).read()
    bad = src.replace("      count    <= '0;\n", "", 1)
    assert bad != src
    p = tmp_path / "bad.sv"
    p.write_text(bad)
    _, failed, _ = run_bench(tmp_path, str(p))
    assert failed > 0
