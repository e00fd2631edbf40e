"""Deck assembly, ngspice runs and strict reading of their output."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURES = re.compile(r"(?i)(^error|\berror:|timestep too small|interrupted due to error|"
                      r"no convergence|singular matrix|aborted|run simulation\(s\) aborted)", re.M)

# the kit's corner sections that carry a mismatch variant
MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib",
                     "cornerCAP.lib", "cornerHBT.lib")


class SimulationError(RuntimeError):
    pass


def spiceinit(directory, pdk_root=None):
    """Write the .spiceinit that ngspice reads in a run folder: the kit's OSDI models."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    names = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
    missing = [n for n in names if not (osdi / n).is_file()]
    if missing:
        raise SimulationError(f"kit models missing in {osdi}: {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / n}" for n in names]
    Path(directory, ".spiceinit").write_text("\n".join(lines) + "\n")


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    out = []
    found = 0
    for line in header.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith(MISMATCH_SECTIONS):
            if not words[2].endswith("_mismatch"):
                words[2] += "_mismatch"
            line = " ".join(words)
            found += 1
        elif words and words[0].lower() == ".option":
            rest = [w for w in words[1:] if not w.lower().startswith("seed=")]
            line = " ".join([".option", f"seed={int(seed)}"] + rest)
        out.append(line)
    if found != len(MISMATCH_SECTIONS):
        raise SimulationError(f"header has {found} of the {len(MISMATCH_SECTIONS)} corner libraries")
    return "\n".join(out) + "\n"


def set_params(body, params):
    """Replace the deck's own '.param name = value' lines; every name must be there."""
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.M)
        if not pattern.search(body):
            raise SimulationError(f"deck has no .param {name}")
        body = pattern.sub(f".param {name} = {value:.9g}", body)
    return body


def repeat(body, count):
    """Every line that holds @ (comments aside) once for each of count samples, @ -> 1..count."""
    if count < 1:
        raise SimulationError("at least one sample is needed")
    out = []
    for line in body.splitlines():
        if "@" in line and not line.lstrip().startswith("*"):
            out += [line.replace("@", str(k)) for k in range(1, count + 1)]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def assemble(deck, header, netlist, params=None, samples=None):
    """A runnable deck: title, corner header, cells, then the deck with absolute includes."""
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"^\.include\s+((?:ip|benches)/\S+)", lambda m: f".include {ROOT / m.group(1)}", body, flags=re.M)
    body = set_params(body, params or {})
    if samples is not None:
        body = repeat(body, samples)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run(text, directory, name):
    """Run one deck in batch mode; any failure raises."""
    directory = Path(directory)
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                              stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text()
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode} (see {log})")
    bad = FAILURES.search(output)
    if bad:
        raise SimulationError(f"{name}: '{bad.group(0)}' in {log}")
    return output


def figures(log, names):
    """The 'name = number' lines of a log; every name asked for must be there and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            text = match.group(2)
            if not re.fullmatch(NUMBER, text):
                raise SimulationError(f"{match.group(1)} is not a number: {text!r}")
            value = float(text)
            if not math.isfinite(value):
                raise SimulationError(f"{match.group(1)} is not finite: {text}")
            found[match.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise SimulationError(f"missing from the log: {', '.join(missing)}")
    return found


def table(path, columns):
    """A wrdata file as an array of its columns (x, y1, x, y2, ...), checked for shape."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SimulationError(f"{path.name} is garbled: {err}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise SimulationError(f"{path.name} has shape {data.shape}, expected (n, {columns})")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return data
