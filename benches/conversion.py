# ----------------------------------------------------------------------
# conversion.py    held inputs on the whole channel, transistors
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402
from channel import codes, spice  # noqa: E402

CONVERSION = 10 * channel.PERIOD
STOP = channel.START + CONVERSION + channel.PERIOD / 2

# sclk to the last flash ready, and analog power over one conversion
PROBES = """
let p_total = -v(vdd)*i(vdd_src) - v(vrefp_ideal)*i(vvrefp_src) - v(vcm_ideal)*i(vvcm_src) - v(ladp_ideal)*i(vladp_src)
meas tran p_avg avg p_total from={start} to={stop}
let analog_power_uw = 1e6 * p_avg
echo "analog_power_uw = $&analog_power_uw"
{delays}
wrdata wave.txt v(xcore.top_p) v(xcore.top_n) v(xcore.sarclk) v(xcore.sclk)
"""


def delay_lines(vdd, start):
    lines = []
    for j in range(1, 8):
        lines.append(f"meas tran t_flash{j} trig v(xcore.sclk) val={vdd / 2:.4g} rise=1 "
                     f"targ v(xcore.ready{j}) val={vdd / 2:.4g} rise=1 from={start:.4g}")
        lines.append(f"let t_flash{j}_ns = 1e9 * t_flash{j}")
        lines.append(f'echo "t_flash{j}_ns = $&t_flash{j}_ns"')
    return "\n".join(lines)


FLASH_DELAYS = tuple(f"t_flash{j}_ns" for j in range(1, 8))


def convert(context, name, vin_v):
    folder = context["folder"] / f"conversion_{name.replace('+', 'p').replace('-', 'm').replace('.', '_')}"
    start, stop = channel.START, channel.START + CONVERSION
    probes = PROBES.format(start=f"{start:.4g}", stop=f"{stop:.4g}",
                           delays=delay_lines(context["vdd"], start))
    text = channel.deck(context, vin_v, STOP, probes=probes, title=f"conversion at {name}",
                        saves=("v(xcore.top_p)", "v(xcore.top_n)", "v(xcore.sarclk)"))
    figures = spice.run_text(text, folder, names=("analog_power_uw",) + FLASH_DELAYS,
                             timeout_s=channel.HANG_GUARD_S)
    figures["sign_to_flash_ns"] = max(figures[delay] for delay in FLASH_DELAYS)

    rows = channel.read_events(folder)
    strobes = [t for t in codes.rising_edges(rows, "drdy") if t > start]
    if not strobes:
        raise spice.SpiceError(f"{name}: no DRDY after the conversion")
    code = codes.word_at(rows, channel.DOUT, strobes[0] + 0.5e-9)
    figures["code"] = code
    figures["error"] = codes.code_error_lsb(code, vin_v)
    return figures


def main():
    context = spice.bench_context()
    if not channel.COSIM.is_file():
        raise spice.SpiceError(f"controller not built: {channel.COSIM} (make cosim)")

    inputs = codes.held_inputs()
    results = channel.run_parallel(
        [(name, lambda name=name, vin=vin: convert(context, name, vin)) for name, vin in inputs])

    for name, vin in inputs:
        result = results[name]
        print(f"# {name:10s} vin {1e3 * vin:9.3f} mV  code {result['code']:4d}  "
              f"ideal {codes.ideal_code(vin):4d}  error {result['error']:+d} LSB  "
              f"power {result['analog_power_uw']:.1f} uW  sign to flash {result['sign_to_flash_ns']:.3f} ns")

    error = max(abs(result["error"]) for result in results.values())
    power = sum(result["analog_power_uw"] for result in results.values()) / len(results)
    delay = max(result["sign_to_flash_ns"] for result in results.values())
    print(f"error_lsb = {error}")
    print(f"analog_power_uw = {power:.2f}")
    print(f"sign_to_flash_ns = {delay:.4f}")
    channel.report_cpu("conversion")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, codes.CodeError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
