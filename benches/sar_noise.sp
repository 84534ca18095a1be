sar_noise: SAR comparator input-referred noise, an estimate from .noise
* ----------------------------------------------------------------------
* sar_noise.sp    SAR comparator noise estimate and preamplifier bias
* ----------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise of the clocked comparator is an estimate.  The
* preamplifier is analysed with .noise at its operating point (en high,
* clk low, latch attached) and its output noise is integrated from 1 kHz
* to 100 GHz and referred to the top plates by the low-frequency gain.
* The latch's first-stage pair is analysed in a fixture biased as at the
* start of evaluation.  Its white input noise is taken over the noise
* bandwidth 1/(2 Tint) of a 100 ps integration window, which is shorter
* than the 150 ps that the first stage takes at ss_cold and so
* pessimistic, and is divided by the preamplifier gain.

.include ../circuits/sar_comparator.sp

* Control signal driver in place of the clock gate
.subckt driver in out VDD VSS
XMP1 mid in  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 mid in  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 out mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 out mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends driver

* ----------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------

VDD   vdd   0 {vdd}
VSS   vss   0 0
VDRV  vdrv  0 {vdd}
VIB   vib   0 {vdd}
IBIAS vib   ibias 10u

VEN   en_in  0 {vdd}
VCLK  clk_in 0 0
XDEN  en_in  en  vdrv vss driver
XDCLK clk_in clk vdrv vss driver

* ----------------------------------------------------------------------
* CDAC top plates
* ----------------------------------------------------------------------

* The top plates hang on 1.1 pF from bottom plates that the drivers hold
* at VCM.  The 1 MOhm resistors stand in for the reset level and carry
* the gate leakage.  They are noiseless, so that only the comparator is
* counted.
VTOP  vtop  0 0.225
VINP  bot_p 0 dc {vcm} ac 1
VINN  bot_n 0 dc {vcm}
XCP   top_p bot_p cap_cmim w=27u l=27u
XCN   top_n bot_n cap_cmim w=27u l=27u
RDP   top_p vtop 1meg noisy=0
RDN   top_n vtop 1meg noisy=0

XDUT  top_p top_n clk en outp outn ready ibias vdd vss sar_comparator

COUTP outp  0 10f
COUTN outn  0 10f
CRDY  ready 0 10f

* ----------------------------------------------------------------------
* Latch first-stage fixture
* ----------------------------------------------------------------------

* The comparator's own first stage, with the tail on and the drains held
* at 0.3 V through noiseless loads.  The gates are set to the
* preamplifier's output common mode after the operating point.
VFP   fin_p 0 dc 0.33 ac 1
VFN   fin_n 0 dc 0.33
VFD   fload 0 0.3
VFS   fsup  0 {vdd}
XFIX  fin_p fin_n fd_p fd_n vss fsup sar_integrator
RFA   fd_p  fload 1k noisy=0
RFB   fd_n  fload 1k noisy=0

.option sparse
.save all @n.xdut.xmp2.nsg13_lv_pmos[vdss] @n.xdut.xmp2.nsg13_lv_pmos[ids]
+ @n.xdut.xmp1.nsg13_lv_pmos[ids]

.control
set num_threads=1

* Results live in the constant plot, so that they outlive each analysis
* and a step that fails leaves -1 behind.
let preamp_gain     = -1
let preamp_noise_mv = -1
let latch_noise_mv  = -1
let noise_mv        = -1

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------

* The SR latch has no state at DC and may settle midway, so the
* preamplifier current is read from the tail and its mirror branch, not
* from the supply.
op
let supply = abs(@n.xdut.xmp2.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmp1.nsg13_lv_pmos[ids])
let vdd_v  = v(vdd)
let tail_v = v(xdut.tail)
let cm     = (v(xdut.pre_p) + v(xdut.pre_n))/2
let vdsat  = abs(@n.xdut.xmp2.nsg13_lv_pmos[vdss])
if supply lt 50e-6 or cm lt 0.05 or vdsat le 0
  echo "error: preamplifier is not biased"
  quit 1
end
let preamp_current_ua = supply*1e6
let tail_headroom_mv  = (vdd_v - tail_v - vdsat)*1000
echo "preamp_current_ua = $&preamp_current_ua"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "preamp_cm_v = $&cm"
alter VFP dc = $&cm
alter VFN dc = $&cm

* ----------------------------------------------------------------------
* Preamplifier gain
* ----------------------------------------------------------------------

ac dec 10 1meg 10meg
let gain_vector = mag(v(xdut.pre_n,xdut.pre_p)/v(top_p,top_n))
let preamp_gain = gain_vector[0]
if preamp_gain lt 1
  echo "error: preamplifier gain below 1"
  quit 1
end
echo "preamp_gain = $&preamp_gain"

* ----------------------------------------------------------------------
* Preamplifier noise
* ----------------------------------------------------------------------

noise v(xdut.pre_n,xdut.pre_p) VINP dec 20 1k 100G
setplot noise2
let preamp_noise_mv = onoise_total/preamp_gain*1000
if preamp_noise_mv le 0
  echo "error: no preamplifier noise total"
  quit 1
end
echo "preamp_noise_mv = $&preamp_noise_mv"

* ----------------------------------------------------------------------
* Latch noise
* ----------------------------------------------------------------------

noise v(fd_p,fd_n) VFP lin 3 0.9G 1.1G
setplot noise3
let tint = 100e-12
let latch_input_mv = inoise_spectrum[1]*sqrt(1/(2*tint))*1000
let latch_noise_mv = latch_input_mv/preamp_gain
if latch_noise_mv le 0
  echo "error: no latch noise density"
  quit 1
end
echo "latch_input_mv = $&latch_input_mv"
echo "latch_noise_mv = $&latch_noise_mv"

let noise_mv = sqrt(preamp_noise_mv^2 + latch_noise_mv^2)
if noise_mv le 0
  echo "error: no noise total"
  quit 1
end
echo "noise_mv = $&noise_mv"
.endc

.end
