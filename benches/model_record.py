# ----------------------------------------------------------------------
# model_record.py    long model records: linearity, spectrum, sweeps
# ----------------------------------------------------------------------

import argparse
import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import codes, linearity, model, spectrum  # noqa: E402

CONVERSION_RATE = 25e6
FULL_SCALE_V = 0.9
STEP_PS = 100

# 1/16 LSB a conversion over the whole range and a little beyond
RAMP_STEPS_PER_LSB = 16
RAMP_SPAN_V = 0.905

LONG_POINTS = 16384
LONG_CYCLES = 8123

SWEEP_POINTS = 4096
LEVELS_DBFS = (-40.0, -20.0, -10.0, -6.0, -3.0, -1.0)
SWEEP_CYCLES = (181, 811, 1401, 2031)
NYQUIST_CYCLES = 2031


def megahertz(cycles, points):
    return 1e-6 * CONVERSION_RATE * cycles / points


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def ramp(params, folder):
    step = codes.LSB / RAMP_STEPS_PER_LSB
    inputs = np.arange(-RAMP_SPAN_V, RAMP_SPAN_V + step / 2, step)
    found = model.held_codes(params, inputs, folder / "ramp")
    np.savetxt(folder / "ramp_codes.txt", np.column_stack([inputs, found]), fmt=["%.9f", "%d"])
    result = linearity.ramp_linearity(found)
    np.savetxt(folder / "linearity.txt", np.column_stack([np.arange(1, 1023), result.dnl, result.inl]),
               fmt=["%d", "%.4f", "%.4f"])
    return {"conversions": len(inputs), "hits_per_code": result.hits_per_code,
            "worst_dnl": result.worst_dnl(), "worst_inl": result.worst_inl(),
            "missing": result.missing}


def tone(params, folder, name, points, cycles, level_dbfs):
    amplitude = FULL_SCALE_V * 10 ** (level_dbfs / 20)
    found = model.tone_codes(params, points, cycles, amplitude, STEP_PS, folder / name)
    result = spectrum.analyse_codes(found, cycles)
    np.savetxt(folder / f"{name}_codes.txt", found, fmt="%d")
    return {"points": points, "cycles": cycles, "frequency_mhz": megahertz(cycles, points),
            "level_dbfs": level_dbfs, "sndr_db": result.sndr_db, "thd_db": result.thd_db,
            "hd3_dbc": result.hd(3), "enob": (result.sndr_db - 1.76) / 6.02}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the channel model")
    parser.add_argument("params", help="parameter file, for example from a model_sndr run")
    parser.add_argument("--out", default="build/model_record/records")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)

    params = Path(args.params).resolve()
    if not params.is_file():
        print(f"model_record: no parameter file {params}", file=sys.stderr)
        return 1
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    jobs = {"ramp": lambda: ramp(params, folder),
            "long": lambda: tone(params, folder, "long", LONG_POINTS, LONG_CYCLES, -1.0)}
    for level in LEVELS_DBFS:
        jobs[f"level_{-level:g}"] = (lambda level=level: tone(
            params, folder, f"level_{-level:g}", SWEEP_POINTS, NYQUIST_CYCLES, level))
    for cycles in SWEEP_CYCLES[:-1]:
        jobs[f"cycles_{cycles}"] = (lambda cycles=cycles: tone(
            params, folder, f"cycles_{cycles}", SWEEP_POINTS, cycles, -1.0))

    try:
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = {name: pool.submit(job) for name, job in jobs.items()}
            results = {name: future.result() for name, future in futures.items()}
    except (model.ModelError, spectrum.SpectrumError, linearity.LinearityError) as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1

    results["parameters"] = str(params)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = used.ru_utime + used.ru_stime
    (folder / "records.json").write_text(json.dumps(results, indent=2))

    ramp_result = results["ramp"]
    print(f"ramp: {ramp_result['conversions']} conversions, {ramp_result['hits_per_code']:.1f} hits a code, "
          f"DNL {ramp_result['worst_dnl']:+.2f} LSB, INL {ramp_result['worst_inl']:+.2f} LSB, "
          f"missing codes {ramp_result['missing'] or 'none'}")
    for name, result in results.items():
        if isinstance(result, dict) and "sndr_db" in result:
            print(f"{name:12s} {result['frequency_mhz']:7.3f} MHz {result['level_dbfs']:6.1f} dBFS "
                  f"{result['points']:6d} points  SNDR {result['sndr_db']:6.2f} dB  "
                  f"THD {result['thd_db']:7.2f} dB  ENOB {result['enob']:5.2f}")
    print(f"model_record: {results['cpu_s']:.0f} s of simulator CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
