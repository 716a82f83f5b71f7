"""Full-scale and test-ratio errors that a linear gradient leaves over the drawn positions.

The kit's mismatch model has no position term, so we put one in by hand: every device listed in a
layout's units file gets a threshold shift dVth = gx*x + gy*y (a source in its gate lead) and every
listed resistor its L scaled by 1 + rx*x + ry*y, with x, y taken from the centre of that file's
bounding box. A positive dVth raises |Vth| of an NMOS and a PMOS alike. Each case is a folder of
netlist copies under build/gradient/, simulated by benches/gradient.sp through signoff sim at tt.

Usage: python3 meas/gradient.py [RECORD]   (default doc/runs/gradient.txt), from the project root.
"""
from __future__ import annotations

import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

NETLISTS = "build/netlist"
LAYOUT = "build/layout"
OUT = "build/gradient"
CONFIG = "benches/gradient.toml"
CELLS = ["dac", "bias", "testbranch", "ota"]
DRAWN = ["dac", "testbranch"]        # cells whose layout writes a units file
OPTIONAL = {"testbranch"}            # drawn later; the run says so when its file is absent

VTH_STEP = 1e-3 / 100                # V/um: 1 mV per 100 um
RSH_STEP = 0.01 / 100                # 1/um: 1% per 100 um
DIAGONAL = 1 / math.sqrt(2)

# the naive arrangement: one row of units in this order, fingers in a row below
NAIVE_UNITS = ["master", "output", "fine", "test"]
NAIVE_FINGERS = ["finger_iout", "finger_t3", "finger_t2", "finger_t1", "finger_t0", "finger_dump"]
UNIT_PITCH = 17.2                    # the drawn array's column pitch
ROW_PITCH = 19.0
FINGER_PITCH = 5.2
MIRROR_PITCH = 20.0                  # test branch devices side by side


class GradientError(Exception):
    """A units file or netlist is missing or cannot be read as expected."""


@dataclass(frozen=True)
class Unit:
    group: str
    device: str
    x: float
    y: float


@dataclass(frozen=True)
class Gradient:
    gx: float = 0.0   # V/um
    gy: float = 0.0
    rx: float = 0.0   # 1/um
    ry: float = 0.0


# ---- units files -------------------------------------------------------------------------

def read_units(path: str) -> list[Unit]:
    if not os.path.isfile(path):
        raise GradientError(f"no units file {path}")
    units = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 4:
                raise GradientError(f"{path}:{n}: expected group device x_um y_um")
            try:
                x, y = float(parts[2]), float(parts[3])
            except ValueError:
                raise GradientError(f"{path}:{n}: position is not a number") from None
            if not (math.isfinite(x) and math.isfinite(y)):
                raise GradientError(f"{path}:{n}: position is not finite")
            units.append(Unit(parts[0], parts[1], x, y))
    if not units:
        raise GradientError(f"{path}: no units")
    names = [u.device for u in units]
    if len(set(names)) != len(names):
        raise GradientError(f"{path}: a device is listed twice")
    return units


def centroids(units: list[Unit]) -> dict[tuple[str, str], tuple[float, float]]:
    """(group, part) -> centroid, where part is resistors (R*) or transistors; dummies left out."""
    parts: dict[tuple[str, str], list[Unit]] = {}
    for u in units:
        if u.group != "dummy":
            part = "resistors" if u.device.startswith("R") else "transistors"
            parts.setdefault((u.group, part), []).append(u)
    return {key: tuple(float(v) for v in np.mean([[u.x, u.y] for u in members], axis=0))
            for key, members in parts.items()}


def centre(units: list[Unit]) -> tuple[float, float]:
    xy = np.array([[u.x, u.y] for u in units])
    return tuple(float(v) for v in (xy.min(axis=0) + xy.max(axis=0)) / 2)


def unit_key(device: str) -> str:
    """A unit's mirror MNm1 and its resistor Rm1 share the key m1."""
    match = re.fullmatch(r"(MN|R)(.+)", device)
    return match.group(2) if match else device


def naive_dac(units: list[Unit]) -> list[Unit]:
    """Made-up positions: master, output, fine and test units in one row, in that order, each
    resistor on its mirror's slot; the fine fingers in a row below, iout first, dump last."""
    known = set(NAIVE_UNITS) | set(NAIVE_FINGERS) | {"dummy"}
    unknown = {u.group for u in units} - known
    if unknown:
        raise GradientError(f"no naive place for groups {sorted(unknown)}")
    slots: dict[str, int] = {}
    placed = []
    for group in NAIVE_UNITS:
        for u in units:
            if u.group == group:
                slot = slots.setdefault(unit_key(u.device), len(slots))
                placed.append(Unit(group, u.device, slot * UNIT_PITCH, 0.0))
    fingers = [u for group in NAIVE_FINGERS for u in units if u.group == group]
    for i, u in enumerate(fingers):
        placed.append(Unit(u.group, u.device, i * FINGER_PITCH, -ROW_PITCH))
    return placed


def naive_row(units: list[Unit]) -> list[Unit]:
    """Made-up positions for the test branch: its devices side by side, in file order."""
    listed = [u for u in units if u.group != "dummy"]
    return [Unit(u.group, u.device, i * MIRROR_PITCH, 0.0) for i, u in enumerate(listed)]


# ---- netlists ----------------------------------------------------------------------------

def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_line(line: str) -> list[str]:
    """Tokens of a netlist line; a quoted expression such as ad='W/nf * 0.29' is one token."""
    return re.findall(r"(?:[^\s']|'[^']*')+", line)


def device_kind(tokens: list[str]) -> str:
    model = [t for t in tokens[1:] if "=" not in t][-1]
    if "nfet" in model:
        return "nmos"
    if "pfet" in model:
        return "pmos"
    if "res_" in model:
        return "res"
    raise GradientError(f"{tokens[0]}: unknown device model {model}")


def shift_device(line: str, dvth: float, scale: float) -> list[str]:
    """The device line with its gradient: a MOSFET's gate through a source of dvth, so that its
    Vgs (NMOS) or Vsg (PMOS) drops by dvth; a resistor's L times scale."""
    tokens = split_line(line)
    kind = device_kind(tokens)
    name = tokens[0][1:]
    if kind == "res":
        lengths = [i for i, t in enumerate(tokens) if t.upper().startswith("L=")]
        if len(lengths) != 1:
            raise GradientError(f"{tokens[0]}: expected one L=")
        try:
            length = float(tokens[lengths[0]][2:])
        except ValueError:
            raise GradientError(f"{tokens[0]}: L is not a number") from None
        tokens[lengths[0]] = f"L={length * scale:.9g}"
        return [" ".join(tokens)]
    if len(tokens) < 6:
        raise GradientError(f"{tokens[0]}: too few nodes for a MOSFET")
    gate, shifted = tokens[2], f"grad_{name}"
    tokens[2] = shifted
    if kind == "nmos":
        source = f"Vgrad_{name} {gate} {shifted} {dvth:.9e}"
    else:
        source = f"Vgrad_{name} {shifted} {gate} {dvth:.9e}"
    return [" ".join(tokens), source]


def shifts(units: list[Unit], grad: Gradient) -> dict[str, tuple[float, float]]:
    """device -> (dVth in V, resistor L factor), positions from the bounding box's centre."""
    cx, cy = centre(units)
    out = {}
    for u in units:
        x, y = u.x - cx, u.y - cy
        out[u.device] = (grad.gx * x + grad.gy * y, 1 + grad.rx * x + grad.ry * y)
    return out


def pieces_joined(device_shifts: dict[str, tuple[float, float]], present: set[str]) -> dict[str, tuple[float, float]]:
    """Netlist name -> shift. A device drawn in pieces (MP1a and MP1b for the schematic's MP1)
    takes the mean of its pieces' shifts, which is the shift at their centroid."""
    groups: dict[str, list[tuple[float, float]]] = {}
    for device, shift in device_shifts.items():
        name = f"X{device}"
        if name not in present and f"X{device[:-1]}" in present:
            name = f"X{device[:-1]}"
        groups.setdefault(name, []).append(shift)
    return {name: (float(np.mean([s[0] for s in ss])), float(np.mean([s[1] for s in ss])))
            for name, ss in groups.items()}


def apply_gradient(text: str, device_shifts: dict[str, tuple[float, float]], skip=()) -> str:
    """The netlist with every device of device_shifts shifted; a device that is not in it fails,
    except those in skip (the dummies, which the schematic does not hold)."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise GradientError("netlist has no .subckt")
    present = {line.split()[0] for line in lines if line.strip()}
    wanted = pieces_joined({d: s for d, s in device_shifts.items() if d not in skip}, present)
    out, found = [], set()
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if name in wanted:
            if name in found:
                raise GradientError(f"{name} appears twice in the netlist")
            found.add(name)
            out.extend(shift_device(line, *wanted[name]))
        else:
            out.append(line)
    missing = sorted(set(wanted) - found)
    if missing:
        raise GradientError(f"not in the netlist: {', '.join(missing)}")
    return "\n".join(out) + "\n"


# ---- cases -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    name: str
    arrangement: str   # drawn or naive
    label: str
    grad: Gradient


def cases() -> list[Case]:
    directions = {"x": (1.0, 0.0), "y": (0.0, 1.0), "diagonal": (DIAGONAL, DIAGONAL)}
    out = [Case("reference", "drawn", "none", Gradient())]
    for arrangement in ("drawn", "naive"):
        for direction, (dx, dy) in directions.items():
            out.append(Case(f"{arrangement}_vth_{direction}", arrangement, f"Vth 1 mV/100 um, {direction}",
                            Gradient(gx=VTH_STEP * dx, gy=VTH_STEP * dy)))
        for direction, (dx, dy) in directions.items():
            out.append(Case(f"{arrangement}_rsh_{direction}", arrangement, f"Rsh 1%/100 um, {direction}",
                            Gradient(rx=RSH_STEP * dx, ry=RSH_STEP * dy)))
    return out


def layouts() -> dict[str, list[Unit] | None]:
    found = {}
    for cell in DRAWN:
        path = os.path.join(LAYOUT, f"{cell}.units.txt")
        if cell in OPTIONAL and not os.path.exists(path):
            found[cell] = None
        else:
            found[cell] = read_units(path)
    return found


def arranged(cell: str, units: list[Unit], arrangement: str) -> list[Unit]:
    if arrangement == "drawn":
        return units
    return naive_dac(units) if cell == "dac" else naive_row(units)


def write_case(case: Case, drawn: dict[str, list[Unit] | None]) -> str:
    folder = os.path.join(OUT, case.name)
    os.makedirs(folder, exist_ok=True)
    for cell in CELLS:
        source = os.path.join(NETLISTS, f"{cell}.spice")
        if not os.path.isfile(source):
            raise GradientError(f"no netlist {source}")
        target = os.path.join(folder, f"{cell}.spice")
        units = drawn.get(cell)
        if units is None:
            shutil.copyfile(source, target)
            continue
        units = arranged(cell, units, case.arrangement)
        dummies = {u.device for u in units if u.group == "dummy"}
        with open(source) as f:
            text = apply_gradient(f.read(), shifts(units, case.grad), skip=dummies)
        with open(target, "w") as f:
            f.write(text)
    return folder


def simulate(case: Case) -> dict[str, float]:
    run = subprocess.run(["signoff", "sim", CONFIG, "gradient", "--corner", "tt", "-D", f"case={case.name}"],
                         capture_output=True, text=True)
    figures = dict(re.findall(r"(\w+)=(-?[0-9.eE+-]+)", run.stdout.split("\n", 1)[0]))
    needed = ("dac_fs_pct", "dac_fs_ppm", "test_ratio_err_pct")
    if run.returncode != 0 or any(k not in figures for k in needed):
        raise GradientError(f"case {case.name}: signoff sim failed\n{run.stdout}{run.stderr}")
    return {k: float(figures[k]) for k in needed}


def signed(value: float) -> str:
    return f"{round(value, 4) + 0.0:+.4f}"   # + 0.0 turns -0.0 into 0.0


def record(drawn: dict[str, list[Unit] | None], results: dict[str, dict[str, float]]) -> str:
    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    lines = [f"# make gradient: benches/gradient.sp through signoff sim, tt, "
             f"schematic netlists with the drawn positions (not a mismatch-model result), {today}"]
    lines.append("# gradient: dVth = gx*x + gy*y raises |Vth| of every listed MOSFET (gate-lead source); "
                 "a listed resistor's L times 1 + rx*x + ry*y;")
    lines.append("# x, y from the centre of each units file's bounding box; diagonal = the same magnitude at 45 deg")
    for cell, units in drawn.items():
        if units is None:
            lines.append(f"# {cell}: {LAYOUT}/{cell}.units.txt absent, so its devices carry no gradient")
        else:
            lines.append(f"# {cell}: {LAYOUT}/{cell}.units.txt, {len(units)} devices")
    lines.append("# bias: no drawn positions (its legs sit outside the array), copied unchanged")
    lines.append("# naive: positions made up by meas/gradient.py, not drawn: master, output, fine, test units "
                 f"in one row ({UNIT_PITCH} um pitch), fine fingers in a row below (iout, t3..t0, dump);")
    lines.append("# one row, so a gradient along y moves nothing there")
    lines.append("")
    lines.append("Centroids of the drawn groups (um)")
    for cell, units in drawn.items():
        if units is None:
            continue
        if cell == "dac":
            code8 = [Unit("fingers to iout at code 8", u.device, u.x, u.y)
                     for u in units if u.group in ("finger_iout", "finger_t3")]
            units = units + code8
        for (group, part), (x, y) in centroids(units).items():
            lines.append(f"  {cell:<10} {group + ', ' + part:<40} {x:8.3f} {y:8.3f}")
    lines.append("")
    ref = results["reference"]
    lines.append(f"Reference (no gradient): dac_fs_pct {100 + ref['dac_fs_ppm'] * 1e-4:.4f}, "
                 f"test_ratio_err_pct {ref['test_ratio_err_pct']:.4f}")
    lines.append("")
    header = f"{'arrangement':<12} {'gradient':<26} {'fs error vs ref (%)':>20} {'test_ratio_err_pct':>19} {'change (%)':>11}"
    lines.append(header)
    for case in cases()[1:]:
        r = results[case.name]
        fs_error = (r["dac_fs_ppm"] - ref["dac_fs_ppm"]) * 1e-4
        change = r["test_ratio_err_pct"] - ref["test_ratio_err_pct"]
        lines.append(f"{case.arrangement:<12} {case.label:<26} {signed(fs_error):>20} "
                     f"{signed(r['test_ratio_err_pct']):>19} {signed(change):>11}")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    path = argv[1] if len(argv) > 1 else "doc/runs/gradient.txt"
    try:
        drawn = layouts()
        all_cases = cases()
        for case in all_cases:
            write_case(case, drawn)
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = dict(zip([c.name for c in all_cases], pool.map(simulate, all_cases)))
    except GradientError as e:
        print(f"gradient: {e}", file=sys.stderr)
        return 1
    text = record(drawn, results)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
