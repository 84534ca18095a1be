# ----------------------------------------------------------------------
# conversion.py    held inputs on the whole channel, transistors
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402
import model_params  # noqa: E402
import model_sndr  # noqa: E402
from channel import codes, spice  # noqa: E402
from measure import model  # noqa: E402
from measure.compare import CompareError, step_left_at_comparison  # noqa: E402
from measure.deadline import DeadlineError, read_waves  # noqa: E402

# The reset, operating point and synchroniser edges cost about a third of a
# one-conversion transient, so up to four inputs share one.
PER_TRANSIENT = 4

# R is the first comparison after the SAR phase starts (10 ns), and DAC_EN[5]
# starts its own step
R_SEARCH_S = 2.5 * channel.PERIOD
SETTLE_WAVE = "settle.txt"
SETTLE_NETS = ("v(xcore.top_p)", "v(xcore.top_n)", "v(xcore.sarclk)", "v(en5)")

POWER = """
let p_total = -v(vdd)*i(vdd_src) - v(vrefp_ideal)*i(vvrefp_src) - v(vcm_ideal)*i(vvcm_src) - v(ladp_ideal)*i(vladp_src)
"""


# ----------------------------------------------------------------------
# Probes of one conversion
# ----------------------------------------------------------------------

def probe_lines(vdd, index):
    """Analog power over the conversion, and sclk to each flash ready
    (which follows the comparator's decision and its U step by two gates)."""
    start = channel.conversion_start(index)
    stop = start + channel.CONVERSION
    lines = [f"meas tran p_avg_{index} avg p_total from={start:.4g} to={stop:.4g}",
             f"let analog_power_uw_{index} = 1e6 * p_avg_{index}",
             f'echo "analog_power_uw_{index} = $&analog_power_uw_{index}"']
    for j in range(1, 8):
        lines.append(f"meas tran t_flash{j}_{index} trig v(xcore.sclk) val={vdd / 2:.4g} td={start:.4g} rise=1 "
                     f"targ v(xcore.ready{j}) val={vdd / 2:.4g} td={start:.4g} rise=1")
        lines.append(f"let t_flash{j}_{index}_ns = 1e9 * t_flash{j}_{index}")
        lines.append(f'echo "t_flash{j}_{index}_ns = $&t_flash{j}_{index}_ns"')
    return lines


def figure_names(index):
    return (f"analog_power_uw_{index}",) + tuple(f"t_flash{j}_{index}_ns" for j in range(1, 8))


# ----------------------------------------------------------------------
# One transient of back-to-back conversions
# ----------------------------------------------------------------------

def convert(context, group, inputs):
    """Convert (name, vin) inputs in one transient, one result each."""
    folder = context["folder"] / f"conversion_{group}"
    count = len(inputs)
    stop = channel.conversion_start(count) + channel.PERIOD / 2
    probes = [POWER]
    names = ()
    for index in range(count):
        probes += probe_lines(context["vdd"], index)
        names += figure_names(index)
    probes.append("wrdata wave.txt v(xcore.top_p) v(xcore.top_n) v(xcore.sarclk) v(xcore.sclk)")
    probes.append(f"wrdata {SETTLE_WAVE} " + " ".join(SETTLE_NETS))
    title = "conversion of " + ", ".join(name for name, _ in inputs)
    text = channel.deck(context, [vin for _, vin in inputs], stop, probes="\n".join(probes),
                        title=title, saves=SETTLE_NETS)
    figures = spice.run_text(text, folder, names=names, timeout_s=channel.HANG_GUARD_S)
    try:
        time, (top_p, top_n, sarclk, en_r) = read_waves(folder / SETTLE_WAVE, len(SETTLE_NETS))
    except DeadlineError as error:
        raise spice.SpiceError(str(error)) from None

    rows = channel.read_events(folder)
    results = {}
    for index, (name, vin) in enumerate(inputs):
        code = channel.code_at_end(rows, index)
        delays = [figures[f"t_flash{j}_{index}_ns"] for j in range(1, 8)]
        try:
            left = step_left_at_comparison(time, top_p, top_n, sarclk, en_r,
                                           channel.conversion_start(index) + R_SEARCH_S)
        except CompareError as error:
            raise spice.SpiceError(f"{name}: {error}") from None
        results[name] = {
            "step_left_mv": 1e3 * left,
            "code": code,
            "error": codes.code_error_lsb(code, vin),
            "analog_power_uw": figures[f"analog_power_uw_{index}"],
            "sign_to_flash_ns": max(delays),
        }
    return results


# ----------------------------------------------------------------------
# The model on the same inputs
# ----------------------------------------------------------------------

# An ngspice transient has no device noise, and the schematic and the
# extracted array carry no mismatch, so the model converts the held inputs
# without kT/C, comparator noise, jitter and unit mismatch. Every other
# parameter comes from the block runs at this corner.
QUIET = {"ktc_noise_uv": 0.0, "sar_noise_uv": 0.0, "jitter_ps": 0.0, "unit_mismatch_pct": 0.0}


def model_codes(context, inputs):
    """The model's codes of (name, vin) inputs at the bench's corner."""
    folder = context["folder"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    values, comments = model_params.parameters(context)
    values.update(QUIET)
    params = model.write_params(folder / "model.params", values, comments)
    found = model.held_codes(params, [vin for _, vin in inputs], folder)
    return {name: code for (name, _), code in zip(inputs, found)}


def main():
    context = model_sndr.corner_context()
    if not channel.COSIM.is_file():
        raise spice.SpiceError(f"controller not built: {channel.COSIM} (make cosim)")

    inputs = codes.held_inputs()
    groups = [inputs[first:first + PER_TRANSIENT] for first in range(0, len(inputs), PER_TRANSIENT)]
    jobs = [(f"group{number + 1}", lambda number=number, group=group: convert(context, number + 1, group))
            for number, group in enumerate(groups)]
    jobs.append(("model", lambda: model_codes(context, inputs)))
    done = channel.run_parallel(jobs)
    modelled = done.pop("model")
    results = {}
    for group_results in done.values():
        results.update(group_results)

    for name, vin in inputs:
        result = results[name]
        print(f"# {name:10s} vin {1e3 * vin:9.3f} mV  code {result['code']:4d}  "
              f"ideal {codes.ideal_code(vin):4d}  error {result['error']:+d} LSB  "
              f"power {result['analog_power_uw']:.1f} uW  sign to flash {result['sign_to_flash_ns']:.3f} ns  "
              f"step left at R {result['step_left_mv']:+.2f} mV")

    for name, vin in inputs:
        print(f"# {name:10s} model code {modelled[name]:4d}  transistors {results[name]['code']:4d}  "
              f"difference {modelled[name] - results[name]['code']:+d}")

    error = max(abs(result["error"]) for result in results.values())
    power = sum(result["analog_power_uw"] for result in results.values()) / len(results)
    delay = max(result["sign_to_flash_ns"] for result in results.values())
    print(f"error_lsb = {error}")
    print(f"analog_power_uw = {power:.2f}")
    print(f"sign_to_flash_ns = {delay:.4f}")
    # top-plate difference at R less the same just before R's own step
    print(f"step_left_at_r_mv = {max(abs(result['step_left_mv']) for result in results.values()):.3f}")
    print(f"model_delta_lsb = {max(abs(modelled[name] - results[name]['code']) for name, _ in inputs)}")
    channel.report_cpu("conversion")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, codes.CodeError, model.ModelError, model_params.ParameterError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
