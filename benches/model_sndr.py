# ----------------------------------------------------------------------
# model_sndr.py    model SNDR of a near-Nyquist tone at one corner
# ----------------------------------------------------------------------

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_params  # noqa: E402
from measure import model, spectrum, spice  # noqa: E402

# 2031 cycles in 4096 conversions is 12.396 MHz at 25 MS/s. With 4063
# cycles in 8192 conversions the SNDR at ss_hot came out 0.18 dB higher
# (56.13 against 55.95 dB), so 4096 points hold it to 0.2 dB.
POINTS = 4096
CYCLES = 2031
AMPLITUDE_DBFS = -1.0
FULL_SCALE_V = 0.9

# The sine is held for 100 ps steps while the channel tracks, against a
# track time constant near 200 ps. Steps of 20 ps moved the SNDR at
# ss_hot by 0.01 dB.
STEP_PS = 100


def corner_context():
    context = spice.bench_context()
    missing = [name for name in ("SIGNOFF_TEMP", "SIGNOFF_VREFP", "SIGNOFF_VCM")
               if not os.environ.get(name)]
    if missing:
        raise spice.SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
    context["temp"] = float(os.environ["SIGNOFF_TEMP"])
    context["vrefp"] = float(os.environ["SIGNOFF_VREFP"])
    context["vcm"] = float(os.environ["SIGNOFF_VCM"])
    return context


def simulator_cpu_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    context = corner_context()
    params = context["folder"] / "model.params"
    values, comments = model_params.write(context, params)
    blocks_s = simulator_cpu_s()

    amplitude = FULL_SCALE_V * 10 ** (AMPLITUDE_DBFS / 20)
    codes = model.tone_codes(params, POINTS, CYCLES, amplitude, STEP_PS, context["folder"] / "tone")
    result = spectrum.analyse_codes(codes, CYCLES)

    for comment in comments:
        print(f"# {comment}")
    for name, value in values.items():
        print(f"# parameter {name} = {value:.6g}")
    print(f"# tone {CYCLES} cycles in {POINTS} conversions, {AMPLITUDE_DBFS} dBFS: "
          f"THD {result.thd_db:.2f} dB, HD3 {result.hd(3):.2f} dBc")
    print(f"sndr_db = {result.sndr_db:.2f}")
    total_s = simulator_cpu_s()
    print(f"# model_sndr: {total_s:.0f} s of simulator CPU, {blocks_s:.0f} s of it in block runs")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, model.ModelError, spectrum.SpectrumError,
            model_params.ParameterError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
