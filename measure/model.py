# ----------------------------------------------------------------------
# model.py    channel model in Icarus: build, run, read codes
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "logfoldsar_ctrl.sv"
MODEL = ROOT / "model" / "logfoldsar_model.sv"

# The time-out only guards against a hung simulator.
HANG_GUARD_S = 1800

CODE = re.compile(r"^code (\d+) (\d+)$")


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------

def write_params(path, values, comments=()):
    """A parameter file of 'name = value' lines, comments first."""
    lines = [f"# {comment}" for comment in comments]
    width = max(len(name) for name in values)
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"parameter {name} is not a number: {value!r}")
        text = str(value) if isinstance(value, int) else f"{value:.9g}"
        lines.append(f"{name:{width}s} = {text}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        try:
            values[name] = float(value)
        except ValueError:
            equals = ""
        if not equals or not name or " " in name:
            raise ModelError(f"{path} line {number} is not 'name = value': {line}")
    return values


# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

def build(bench, folder):
    """Compile the controller, the model and one bench into folder."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / (Path(bench).stem + ".vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image),
                             str(CONTROLLER), str(MODEL), str(bench)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {bench}:\n{result.stderr[-2000:]}")
    return image


def run(image, *plusargs, folder=None):
    try:
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder,
                                capture_output=True, text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{image} hung for {HANG_GUARD_S} s") from error
    text = result.stdout + result.stderr
    if folder is not None:
        (Path(folder) / (Path(image).stem + ".log")).write_text(text)
    if result.returncode != 0 or "FATAL" in text:
        tail = "\n".join(text.splitlines()[-6:])
        raise ModelError(f"{Path(image).name} failed:\n{tail}")
    return text


def parse_codes(text, count):
    """Codes of conversions 0 to count - 1, in order, from 'code i c' lines."""
    found = {}
    for line in text.splitlines():
        match = CODE.match(line.strip())
        if not match:
            continue
        index, code = int(match.group(1)), int(match.group(2))
        if index in found:
            raise ModelError(f"conversion {index} reported twice")
        if not 0 <= code < 1024:
            raise ModelError(f"conversion {index}: {code} is not a 10-bit code")
        found[index] = code
    missing = [index for index in range(count) if index not in found]
    if missing or len(found) != count:
        raise ModelError(f"{len(found)} codes for {count} conversions (missing {missing[:5]})")
    return [found[index] for index in range(count)]


# ----------------------------------------------------------------------
# Held inputs
# ----------------------------------------------------------------------

HELD_BENCH = ROOT / "model" / "model_held_tb.sv"


def held_codes(params, inputs, folder):
    """Codes of the model for a list of held differential inputs (V)."""
    folder = Path(folder)
    image = build(HELD_BENCH, folder)
    listing = folder / "held_inputs.txt"
    listing.write_text("".join(f"{float(vin):.12g}\n" for vin in inputs))
    text = run(image, f"+model_params={Path(params).resolve()}",
               f"+inputs={listing.resolve()}", folder=folder)
    return parse_codes(text, len(inputs))


# ----------------------------------------------------------------------
# Coherent tone
# ----------------------------------------------------------------------

TONE_BENCH = ROOT / "model" / "model_tone_tb.sv"


def read_codes(path, count):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no codes at {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text.isdigit() or not 0 <= int(text) < 1024:
            raise ModelError(f"{path} line {number} is not a 10-bit code: {line!r}")
        found.append(int(text))
    if len(found) != count:
        raise ModelError(f"{path} holds {len(found)} codes for {count}")
    return found


def tone_codes(params, points, cycles, amplitude_v, step_ps, folder):
    """Codes of the model for a sine of cycles periods in points
    conversions, held in steps of step_ps while the channel tracks."""
    folder = Path(folder)
    image = build(TONE_BENCH, folder)
    listing = folder / "tone_codes.txt"
    run(image, f"+model_params={Path(params).resolve()}", f"+points={points}",
        f"+cycles={cycles}", f"+amplitude_v={amplitude_v:.9g}", f"+step_ps={step_ps:g}",
        f"+codes={listing.resolve()}", folder=folder)
    return read_codes(listing, points)
