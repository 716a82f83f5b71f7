"""benches/tbstab.sp: its copy of the testbranch cell differs from the netlist only by the break."""
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
NETLIST = os.path.join(ROOT, "build", "netlist", "testbranch.spice")
DECK = os.path.join(ROOT, "benches", "tbstab.sp")


def devices(lines, name):
    """Device lines of subcircuit NAME, continuations joined; and its port list."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    start = next(k for k, l in enumerate(joined) if l.split()[:2] == [".subckt", name])
    end = next(k for k in range(start, len(joined)) if joined[k].lower() == ".ends")
    ports = joined[start].split()[2:]
    body = [l for l in joined[start + 1:end] if l and not l.startswith("*")]
    return ports, body


def test_copy_matches_the_cell_but_for_the_follower_gate():
    if not os.path.isfile(NETLIST):
        pytest.fail("no testbranch netlist: run make build first")
    with open(NETLIST) as f:
        cell_ports, cell = devices(f.read().splitlines(), "testbranch")
    with open(DECK) as f:
        copy_ports, copy = devices(f.read().splitlines(), "testbranch_break")
    assert copy_ports == cell_ports + ["sfg"]

    msf = [l for l in cell if l.split()[0] == "XMSF"]
    assert len(msf) == 1 and msf[0].split()[1:4] == ["avdd", "itest", "vgp"]
    broken = msf[0].replace("XMSF avdd itest vgp ", "XMSF avdd sfg vgp ", 1)
    assert sorted(copy) == sorted(broken if l is msf[0] else l for l in cell)
