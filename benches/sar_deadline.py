# ----------------------------------------------------------------------
# sar_deadline.py    R decision at the fall of its clock, whole channel
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402
from channel import codes, spice  # noqa: E402

# 0.5 LSB above the R threshold of the +T1 interval (S = 1, c1 = 1), so
# that the R decision is slow and the default of 0 costs one LSB
VIN = 64.5 * codes.LSB
MARGIN = 50e-12

# rising edge of the R decision, counted from the first clock edge
R_EDGE = round((channel.START - channel.FIRST_EDGE) / channel.PERIOD) + 3
CYCLES_PER_CONVERSION = round(channel.CONVERSION / channel.PERIOD)


# ----------------------------------------------------------------------
# Regeneration time constant, comparator alone
# ----------------------------------------------------------------------

# Top plates of 1.1 pF driven from their bottom plates through 50 Ohm, and
# the controls through inverter pairs, as in the comparator's own bench.
# The first decision is timed at two input steps a decade and a half apart.
REGENERATION = """\
* SAR comparator regeneration
.include {header}
.include {netlist}
.param step = 1m
.subckt driver in out VDD VSS
XMP1 mid in  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 mid in  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 out mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 out mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends driver

VDD   vdd 0 {{vdd}}
IBIAS vdd ibias 10u
VTOP  vtop_ideal 0 0.225
RTOP  vtop_ideal vtop 2.4k
CTOP  vtop 0 2p

VTRK  trk_e_in 0 pulse(0 {{vdd}} -1n 50p 50p 6.95n 40n)
VEN   en_in    0 pulse(0 {{vdd}} 6n  50p 50p 32n 40n)
VCLK  clk_in   0 pulse(0 {{vdd}} 12n 50p 50p 1.95n 4n 1)
XDTRK trk_e_in trk_e vdd 0 driver
XDEN  en_in    en    vdd 0 driver
XDCLK clk_in   clk   vdd 0 driver

VBP  bot_p_ideal 0 pwl(0 {{vcm}} 11n {{vcm}} 11.05n {{vcm+step/2}})
VBN  bot_n_ideal 0 pwl(0 {{vcm}} 11n {{vcm}} 11.05n {{vcm-step/2}})
RBP  bot_p_ideal bot_p 50
RBN  bot_n_ideal bot_n 50
XCP  top_p bot_p cap_cmim w=27u l=27u
XCN  top_n bot_n cap_cmim w=27u l=27u
XMTP top_p trk_e vtop 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTN top_n trk_e vtop 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XDUT  top_p top_n clk en outp outn ready ibias vdd 0 sar_comparator
COUTP outp  0 10f
COUTN outn  0 10f
CRDY  ready 0 10f

.option method=gear reltol=1e-4
.save v(vdd) v(clk) v(ready)

.control
* made here, in the constant plot, to outlive each transient
let half = 0
let delay_large = 0
let delay_small = 0

alterparam step = 1e-3
reset
tran 2p 13.9n
let half = v(vdd)[0]/2
let t_clk = -1
let t_ready = -1
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let delay_large = t_ready - t_clk

alterparam step = 3.16e-5
reset
tran 2p 13.9n
let t_clk = -1
let t_ready = -1
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let delay_small = t_ready - t_clk

if delay_large le 0 or delay_small le delay_large
  echo "error: decision times $&delay_large and $&delay_small s"
  quit 1
end
let tau_ps = 1e12*(delay_small - delay_large)/1.5/ln(10)
echo "sar_tau_ps = $&tau_ps"
.endc
.end
"""


def regeneration_tau(context):
    text = REGENERATION.format(header=context["header"], netlist=context["netlist"])
    figures = spice.run_text(text, context["folder"] / "regeneration", names=("sar_tau_ps",),
                             timeout_s=channel.HANG_GUARD_S)
    return 1e-12 * figures["sar_tau_ps"]


# ----------------------------------------------------------------------
# R decision time with the normal clock
# ----------------------------------------------------------------------

def decision_delay(context):
    """Clock rise to CMP_READY of the R decision, at the core's pins."""
    half = context["vdd"] / 2
    rise = channel.FIRST_EDGE + R_EDGE * channel.PERIOD
    probes = "\n".join([
        f"meas tran r_delay trig v(clk) val={half:.4g} td={rise - 1e-9:.4g} rise=1 "
        f"targ v(cmp_ready) val={half:.4g} td={rise - 1e-9:.4g} rise=1",
        "let r_delay_ps = 1e12 * r_delay",
        'echo "r_delay_ps = $&r_delay_ps"',
    ])
    text = channel.deck(context, VIN, rise + channel.PERIOD / 2, probes=probes,
                        title="R decision time", saves=("v(clk)", "v(cmp_ready)"))
    figures = spice.run_text(text, context["folder"] / "decision", names=("r_delay_ps",),
                             timeout_s=channel.HANG_GUARD_S)
    return 1e-12 * figures["r_delay_ps"]


# ----------------------------------------------------------------------
# Two conversions with the fall moved to the decision
# ----------------------------------------------------------------------

def deadline_runs(context, delay):
    """Conversion 0 falls MARGIN after the R decision, conversion 1 MARGIN
    before it."""
    half = context["vdd"] / 2
    high_times = {R_EDGE: delay + MARGIN, R_EDGE + CYCLES_PER_CONVERSION: delay - MARGIN}
    # A failed measure voids the run, so the ready of conversion 1, which
    # may never rise, is not measured.
    lines = []
    for index in range(2):
        rise = channel.FIRST_EDGE + (R_EDGE + index * CYCLES_PER_CONVERSION) * channel.PERIOD
        window = f"td={rise - 1e-9:.4g}"
        if index == 0:
            lines += [f"meas tran ready_0 trig v(clk) val={half:.4g} {window} rise=1 "
                      f"targ v(cmp_ready) val={half:.4g} {window} rise=1",
                      "let ready_0_ps = 1e12 * ready_0",
                      'echo "ready_0_ps = $&ready_0_ps"']
        lines += [f"meas tran fall_{index} trig v(clk) val={half:.4g} {window} rise=1 "
                  f"targ v(clk) val={half:.4g} {window} fall=1",
                  f"let fall_{index}_ps = 1e12 * fall_{index}",
                  f'echo "fall_{index}_ps = $&fall_{index}_ps"']
    stop = channel.conversion_start(2) + 1e-9
    text = channel.deck(context, [VIN, VIN], stop, probes="\n".join(lines),
                        title="R decision at the fall of its clock",
                        saves=("v(clk)", "v(cmp_ready)"), high_times=high_times)
    folder = context["folder"] / "deadline"
    names = ("ready_0_ps", "fall_0_ps", "fall_1_ps")
    figures = spice.run_text(text, folder, names=names, timeout_s=channel.HANG_GUARD_S)
    rows = channel.read_events(folder)
    return figures, [channel.code_at_end(rows, index) for index in range(2)]


def main():
    context = spice.bench_context()
    if not channel.COSIM.is_file():
        raise spice.SpiceError(f"controller not built: {channel.COSIM} (make cosim)")

    # The decision is brought to the fall by shortening the high time of
    # its clock, not by placing the input: at 30 to 110 ps an e-fold, a
    # decision 2 ns after its edge would need an input far below what the
    # transient resolves.
    tau = regeneration_tau(context)
    print(f"sar_tau_ps = {1e12 * tau:.1f}")
    delay = decision_delay(context)
    print(f"r_decision_ps = {1e12 * delay:.1f}")

    figures, results = deadline_runs(context, delay)

    # the margin of conversion 1 is taken from the decision time of the
    # first run
    before_ps = figures["fall_0_ps"] - figures["ready_0_ps"]
    after_ps = figures["fall_1_ps"] - 1e12 * delay
    errors = [codes.code_error_lsb(code, VIN) for code in results]
    print(f"# decision {before_ps:+.1f} ps before the fall: code {results[0]}, "
          f"error {errors[0]:+d} LSB")
    print(f"# decision {-after_ps:+.1f} ps after the fall: code {results[1]}, "
          f"error {errors[1]:+d} LSB")
    print(f"decision_before_fall_ps = {before_ps:.1f}")
    print(f"decision_after_fall_ps = {-after_ps:.1f}")
    print(f"sar_deadline_error_lsb = {max(abs(error) for error in errors)}")
    channel.report_cpu("sar_deadline")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, codes.CodeError, ValueError) as error:
        print(f"sar_deadline: {error}", file=sys.stderr)
        sys.exit(1)
