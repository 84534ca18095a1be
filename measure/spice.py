# ----------------------------------------------------------------------
# spice.py    batch ngspice runner and figure reader
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")

# Lines that void a run even when ngspice exits with 0.  A failed .meas
# prints "Error: measure ..." and keeps its old value, so it counts here.
VOID = re.compile(
    r"^\s*error\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
    r"no such vector|singular matrix|could not find",
    re.IGNORECASE)


# ----------------------------------------------------------------------
# .spiceinit
# ----------------------------------------------------------------------

def osdi_lines(pdk_root=None, pdk="ihp-sg13g2"):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    source = Path(root) / pdk / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"no kit .spiceinit at {source}")

    lines = []
    for line in source.read_text().splitlines():
        if line.strip().lower().startswith("osdi"):
            line = line.replace("$PDK_ROOT", str(root)).replace("$PDK", pdk)
            lines.append(line.strip())
    if not lines:
        raise SpiceError(f"no osdi lines in {source}")
    return lines


def write_spiceinit(folder, pdk_root=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ".spiceinit"
    path.write_text("\n".join(["set num_threads=1"] + osdi_lines(pdk_root))
                    + "\n")
    return path


# ----------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------

def check_log(text):
    for line in text.splitlines():
        if VOID.search(line):
            raise SpiceError(f"run voided: {line.strip()}")


def parse_figures(text, names=()):
    figures = {}
    garbled = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            garbled[name] = value
            continue
        if not math.isfinite(number):
            garbled[name] = value
            continue
        figures[name] = number
        garbled.pop(name, None)

    for name in names:
        if name in garbled:
            raise SpiceError(f"figure {name} is not a number: {garbled[name]}")
        if name not in figures:
            raise SpiceError(f"figure {name} missing from the output")
    return figures


# ----------------------------------------------------------------------
# Running a deck
# ----------------------------------------------------------------------

def run(deck, names=(), timeout_s=600, program="ngspice"):
    deck = Path(deck).resolve()
    folder = deck.parent
    if not (folder / ".spiceinit").is_file():
        write_spiceinit(folder)

    # The time-out only guards against a hung simulator.  Results never
    # depend on it.
    try:
        result = subprocess.run([program, "-b", deck.name], cwd=folder,
                                capture_output=True, text=True,
                                timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck.name} hung for {timeout_s} s") from error

    text = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-8:])
        raise SpiceError(f"{deck.name} exited with {result.returncode}:\n{tail}")
    check_log(text)
    return parse_figures(text, names)


def run_text(text, folder, name="deck.sp", names=(), timeout_s=600,
             program="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(text)
    return run(deck, names, timeout_s, program)


# ----------------------------------------------------------------------
# Command bench environment
# ----------------------------------------------------------------------

def bench_context():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header":  Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "folder":  Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "corner":  os.environ.get("SIGNOFF_CORNER", ""),
        "vdd":     float(os.environ.get("SIGNOFF_VDD", "nan")),
    }
