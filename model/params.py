#!/usr/bin/env python3
"""Block parameters for the real-number model, taken from model/decks/*.sp at one corner."""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

OVERDRIVES = ["1m", "3m", "10m", "30m", "100m"]

# the order of params.txt
NAMES = (
    ["idac_a", "gdac_s", "ileak_a", "qerr_c", "ota_gain", "vout_min_v", "vout_max_v", "vos_v"]
    + [f"tq_rise_s_{od}" for od in OVERDRIVES]
    + [f"tq_fall_s_{od}" for od in OVERDRIVES]
    + ["qnoise_c", "vs_start_v", "vo_start_v", "tq_latch_set_s", "tq_latch_reset_s"]
)

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
LIST = re.compile(r"^\*\s*params:(.*)$", re.MULTILINE)

# ngspice keeps going after many of these, and still exits 0 in batch mode
FAILURE = re.compile(
    r"^[ \t]*error\b|simulation\(s\) aborted|timestep too small|no such vector|cannot open",
    re.IGNORECASE | re.MULTILINE,
)


class ParamError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParamError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParamError(f"{where}: {text} is not finite")
    return value


def deck_names(text, where="deck"):
    """The names a deck lists on its `* params:` line."""
    found = LIST.findall(text)
    if len(found) != 1:
        raise ParamError(f"{where}: needs exactly one '* params:' line, has {len(found)}")
    names = found[0].split()
    if not names:
        raise ParamError(f"{where}: the '* params:' line lists no name")
    for name in names:
        if name not in NAMES:
            raise ParamError(f"{where}: {name} is not a model parameter")
    if len(set(names)) != len(names):
        raise ParamError(f"{where}: a name is listed twice")
    return names


def compose(text, header, netlist, root=ROOT):
    """The deck as ngspice runs it: its title, the corner and the cells, then its body."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise ParamError("a deck must begin with its title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def check_log(text, where="log"):
    bad = FAILURE.search(text)
    if bad:
        start = text.rfind("\n", 0, bad.start()) + 1
        end = text.find("\n", bad.start())
        line = text[start:end if end >= 0 else len(text)]
        raise ParamError(f"{where}: ngspice reports '{line.strip()}'")


def collect(text, names, where="log"):
    """Every listed name printed exactly once as `name = value`; other lines are ignored."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in values:
            raise ParamError(f"{where}: {name} is printed twice")
        values[name] = number(match.group(2), f"{where}: {name}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ParamError(f"{where}: no value for {' '.join(missing)}")
    return values


def run_deck(deck, run_dir, header, netlist, root=ROOT):
    text = deck.read_text()
    names = deck_names(text, deck.name)
    stem = f"param_{deck.stem}"
    (run_dir / f"{stem}.sp").write_text(compose(text, header, netlist, root))

    with open(run_dir / f"{stem}.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=run_dir,
                                    stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ParamError(f"{deck.name}: ngspice does not start: {error}") from None
    output = (run_dir / f"{stem}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise ParamError(f"{deck.name}: ngspice exited {result.returncode} (see {stem}.log)")
    check_log(output, deck.name)
    return collect(output, names, deck.name)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ParamError(f"${name} is not set: run under a signoff command bench, "
                         "or point it at the header.spice or cells.spice of an earlier run")
    return value


def write(path, values, corner):
    lines = [f"# model parameters, corner {corner}"]
    lines += [f"{name} = {values[name]!r}" for name in NAMES if name in values]
    Path(path).write_text("\n".join(lines) + "\n")


def run_all(run_dir, decks=None, header=None, netlist=None, root=ROOT, log=sys.stderr):
    """Runs every deck one at a time in run_dir, writes run_dir/params.txt, returns the values."""
    run_dir = Path(run_dir).resolve()
    header = Path(header or environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(netlist or environment("SIGNOFF_NETLIST")).resolve()
    decks = sorted(decks if decks is not None else DECKS.glob("*.sp"))
    if not decks:
        raise ParamError("no deck in model/decks")

    values = {}
    for deck in decks:
        start = time.monotonic()
        found = run_deck(Path(deck), run_dir, header, netlist, root)
        for name in found:
            if name in values:
                raise ParamError(f"{Path(deck).name}: {name} comes from another deck too")
        values.update(found)
        print(f"params: {Path(deck).name} {time.monotonic() - start:.1f} s", file=log)

    write(run_dir / "params.txt", values, os.environ.get("SIGNOFF_CORNER", "unknown"))
    return values


def read(path, required=NAMES):
    """params.txt as a dict; fails on a garbled line, a duplicate, an unknown or missing name."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such file")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{path.name}:{line_number}"
        match = re.fullmatch(r"([A-Za-z_]\w*)\s*=\s*(\S+)", text)
        if not match:
            raise ParamError(f"{where}: not a 'name = value' line: {line.strip()}")
        name = match.group(1)
        if name not in NAMES:
            raise ParamError(f"{where}: {name} is not a model parameter")
        if name in values:
            raise ParamError(f"{where}: {name} is given twice")
        values[name] = number(match.group(2), where)
    missing = [name for name in required if name not in values]
    if missing:
        raise ParamError(f"{path.name}: no value for {' '.join(missing)}")
    return values


def main(argv):
    run_dir = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = run_all(run_dir)
    except ParamError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        if name in values:
            print(f"{name} = {values[name]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
