sar_comparator_tran: decision time, offset, kickback and supply current
* ----------------------------------------------------------------------
* sar_comparator_tran.sp    SAR comparator transient bench
* ----------------------------------------------------------------------

.include ../circuits/sar_comparator.sp

.param step   = 1m
.param tedge  = 50p

* Control signal driver in place of the clock gate
.subckt driver in out VDD VSS
XMP1 mid in  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 mid in  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 out mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 out mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends driver

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

VDD   vdd   0 {vdd}
VSS   vss   0 0
VDRV  vdrv  0 {vdd}
VIB   vib   0 {vdd}
IBIAS vib   ibias 10u

* VTOP from ladder tap 8, its Thevenin resistance and on-chip decoupling
VTOP  vtop_ideal 0 0.225
RTOP  vtop_ideal vtop 2.4k
CTOP  vtop 0 2p

* ----------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------

VTRK  trk_e_in 0 pulse(0 {vdd} -1n {tedge} {tedge} 6.95n 40n)
VEN   en_in    0 pulse(0 {vdd} 6n  {tedge} {tedge} 32n 40n)
VCLK  clk_in   0 pulse(0 {vdd} 12n {tedge} {tedge} 1.95n 4n 7)
XDTRK trk_e_in trk_e vdrv vss driver
XDEN  en_in    en    vdrv vss driver
XDCLK clk_in   clk   vdrv vss driver

* ----------------------------------------------------------------------
* CDAC top plates
* ----------------------------------------------------------------------

* Each top plate is 1.1 pF of MIM from a bottom plate driven through
* 50 Ohm.  The bottom plates step by the differential step 1 ns before
* every clock edge and alternate its sign, so every decision differs
* from the one before.
VBP   bot_p_ideal 0 pwl(0 {vcm} 11n {vcm} 11.05n {vcm+step/2} 15n {vcm+step/2} 15.05n {vcm-step/2}
+ 19n {vcm-step/2} 19.05n {vcm+step/2} 23n {vcm+step/2} 23.05n {vcm-step/2}
+ 27n {vcm-step/2} 27.05n {vcm+step/2} 31n {vcm+step/2} 31.05n {vcm-step/2}
+ 35n {vcm-step/2} 35.05n {vcm+step/2})
VBN   bot_n_ideal 0 pwl(0 {vcm} 11n {vcm} 11.05n {vcm-step/2} 15n {vcm-step/2} 15.05n {vcm+step/2}
+ 19n {vcm+step/2} 19.05n {vcm-step/2} 23n {vcm-step/2} 23.05n {vcm+step/2}
+ 27n {vcm+step/2} 27.05n {vcm-step/2} 31n {vcm-step/2} 31.05n {vcm+step/2}
+ 35n {vcm+step/2} 35.05n {vcm-step/2})
RBP   bot_p_ideal bot_p 50
RBN   bot_n_ideal bot_n 50
XCP   top_p bot_p cap_cmim w=27u l=27u
XCN   top_n bot_n cap_cmim w=27u l=27u

* top plate reset switches
XMTP  top_p trk_e vtop vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTN  top_n trk_e vtop vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------

XDUT  top_p top_n clk en outp outn ready ibias vdd vss sar_comparator

* bit latch inputs and wiring, 10 fF each
COUTP outp  0 10f
COUTN outn  0 10f
CRDY  ready 0 10f

.option method=gear reltol=1e-4
.save v(vdd) v(top_p) v(top_n) v(clk) v(ready) v(outp) v(outn) i(VDD)

.control
set num_threads=1

* Vectors that must outlive a transient are made here, in the constant
* plot, because every analysis starts a plot of its own.
let lsb   = 0.9/512
let half  = 0
let share = 0

* ----------------------------------------------------------------------
* Offset by bisection on the first decision
* ----------------------------------------------------------------------

* The bracket ends also give the share of a bottom-plate step that
* reaches the top plates, which sets the step for 0.5 LSB below.
let low   = -16*lsb
let high  =  16*lsb
let low_top  = 0
let high_top = 0
let runs = 0
let middle = high
while runs lt 11
  if runs eq 0
    let middle = low
  end
  if runs eq 1
    let middle = high
  end
  if runs gt 1
    let middle = (low + high)/2
  end
  alterparam step = $&middle
  reset
  tran 2p 13.6n
  let half = v(vdd)[0]/2
  let decided = -1e3
  let plate_p = -1
  let plate_n = -1
  meas tran decided find v(outp)  at=13.5n
  meas tran plate_p find v(top_p) at=11.95n
  meas tran plate_n find v(top_n) at=11.95n
  if decided lt -1 or plate_p lt 0 or plate_n lt 0
    echo "error: offset run $&runs has no result"
    quit 1
  end
  let top = plate_p - plate_n
  if runs eq 0 and decided gt half
    echo "error: offset below the bracket"
    quit 1
  end
  if runs eq 1 and decided lt half
    echo "error: offset above the bracket"
    quit 1
  end
  if runs eq 0
    let low_top = top
  end
  if runs eq 1
    let high_top = top
    let share = (high_top - low_top)/(high - low)
  end
  if runs gt 1 and decided gt half
    let high = middle
    let high_top = top
  end
  if runs gt 1 and decided lt half
    let low = middle
    let low_top = top
  end
  let runs = runs + 1
end
let offset_mv = (low_top + high_top)/2*1000
let resolution_mv = abs(high_top - low_top)*1000
echo "offset_mv = $&offset_mv"
echo "offset_resolution_mv = $&resolution_mv"
echo "top_share = $&share"
if share lt 0.5 or share gt 1
  echo "error: top plate share out of range"
  quit 1
end

* ----------------------------------------------------------------------
* Conversion with seven decisions at 0.5 LSB
* ----------------------------------------------------------------------

let half_lsb_step = 0.5*lsb/share
alterparam step = $&half_lsb_step
reset
tran 2p 40n
if length(time) lt 10
  echo "error: transient did not run"
  quit 1
end

let lsb_mv     = lsb*1000
let worst_ns   = 0
let worst_kick = 0
let least_in   = 1
let errors     = 0
let k = 1
while k le 7
  let edge = 8n + 4n*k
  let t_clk   = -1
  let t_ready = -1
  meas tran t_clk when v(clk)=$&half rise=$&k
  meas tran t_ready when v(ready)=$&half rise=$&k
  if t_clk lt 0 or t_ready lt 0
    echo "error: no clock or ready edge in decision $&k"
    quit 1
  end
  let delay = t_ready - t_clk
  if delay gt worst_ns*1e-9
    let worst_ns = delay*1e9
  end

  * Kickback is read while the decision is held and after the reset.
  * The last decision is read only while held, because en falls with
  * its clock and moves both plates.
  let t_before  = edge - 0.05n
  let t_decided = edge + 1.5n
  let t_held    = edge + 1.9n
  let t_reset   = edge + 2.9n
  if k eq 7
    let t_reset = t_held
  end
  let before_p = -1
  let before_n = -1
  let held_p   = -1
  let held_n   = -1
  let reset_p  = -1
  let reset_n  = -1
  let decided  = -1e3
  meas tran before_p find v(top_p) at=$&t_before
  meas tran before_n find v(top_n) at=$&t_before
  meas tran held_p   find v(top_p) at=$&t_held
  meas tran held_n   find v(top_n) at=$&t_held
  meas tran reset_p  find v(top_p) at=$&t_reset
  meas tran reset_n  find v(top_n) at=$&t_reset
  meas tran decided  find v(outp)  at=$&t_decided
  if before_p lt 0 or before_n lt 0 or held_p lt 0 or held_n lt 0 or reset_p lt 0 or reset_n lt 0 or decided lt -1
    echo "error: missing sample in decision $&k"
    quit 1
  end
  let before = before_p - before_n
  let kick_held  = abs(held_p - held_n - before)*1000/lsb_mv
  let kick_reset = abs(reset_p - reset_n - before)*1000/lsb_mv
  if kick_held gt worst_kick
    let worst_kick = kick_held
  end
  if kick_reset gt worst_kick
    let worst_kick = kick_reset
  end
  let input = abs(before)*1000
  if input lt least_in
    let least_in = input
  end
  let want = before gt 0
  let got  = decided gt half
  let errors = errors + abs(want - got)
  let k = k + 1
end

let supply = 1
meas tran supply avg i(VDD) from=0 to=40n
if supply gt 0
  echo "error: no supply current"
  quit 1
end
let supply_ua = -supply*1e6
echo "decision_ns = $&worst_ns"
echo "input_mv = $&least_in"
echo "decision_errors = $&errors"
echo "kickback_lsb = $&worst_kick"
echo "supply_current_ua = $&supply_ua"
.endc

.end
