sampler: bootstrapped TG on-resistance and tracking HD3
* ----------------------------------------------------------------------------
* sampler.sp   input TG resistance and tracking distortion
* ----------------------------------------------------------------------------

.include ../circuits/bootstrap.sp
.include ../circuits/sample_switch.sp
.include ../circuits/top_switch.sp
.include ../circuits/cdac_array.sp

* The first run (mode 0) steps VINP from 0 to 0.9 V with a test current in
* the S plate. The second (mode 1) applies the full-scale differential sine,
* whose record measure.spectrum reads from sampler_track.txt.
.param mode   = 0
.param itest  = 100u
.param f_in   = 12.4meg
.param t_sine = 2n

* ---- supplies --------------------------------------------------------------
VDD  vdd    0 {vdd}
VTOP vtop_s 0 0.225
RTOP vtop_s vtop 2.4k
XCTOP vtop 0 cap_cmim w=36.5u l=36.5u

* ---- input -----------------------------------------------------------------
* Staircase of 4 ns steps from 1 ns, then the sine on top of VCM. Each
* generator is zeroed by mode in the run that does not use it.
VSTP inp_a 0 pwl(0 {vcm}
+ 1n {vcm+(1-mode)*(0.0-vcm)}  5n {vcm+(1-mode)*(0.0-vcm)}
+ 5.05n {vcm+(1-mode)*(0.1-vcm)}  9n {vcm+(1-mode)*(0.1-vcm)}
+ 9.05n {vcm+(1-mode)*(0.2-vcm)} 13n {vcm+(1-mode)*(0.2-vcm)}
+ 13.05n {vcm+(1-mode)*(0.3-vcm)} 17n {vcm+(1-mode)*(0.3-vcm)}
+ 17.05n {vcm+(1-mode)*(0.4-vcm)} 21n {vcm+(1-mode)*(0.4-vcm)}
+ 21.05n {vcm+(1-mode)*(0.5-vcm)} 25n {vcm+(1-mode)*(0.5-vcm)}
+ 25.05n {vcm+(1-mode)*(0.6-vcm)} 29n {vcm+(1-mode)*(0.6-vcm)}
+ 29.05n {vcm+(1-mode)*(0.7-vcm)} 33n {vcm+(1-mode)*(0.7-vcm)}
+ 33.05n {vcm+(1-mode)*(0.8-vcm)} 37n {vcm+(1-mode)*(0.8-vcm)}
+ 37.05n {vcm+(1-mode)*(0.9-vcm)})
VSNP inp_s inp_a sin(0 {0.45*mode} {f_in} {t_sine})
VSNN inn_s 0 sin({vcm} {-0.45*mode} {f_in} {t_sine})
RINP inp_s inp 50
RINN inn_s inn 50

* test current into the S plate, off for the sine
ITEST 0 ps dc {(1-mode)*itest}

* ---- control edges ---------------------------------------------------------
* Each control signal comes through its own inverter pair.
.subckt edge in out vdd vss
XM1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends edge

* Track is held on for the whole run. The top switches and the TG PMOS are
* on from t = 0 so that the operating point finds no floating plate.
VTRKE trk_e_s 0 {vdd}
VTRK  trk_s   0 pwl(0 0 0.5n 0 0.55n {vdd})
VTRKB trk_b_s 0 0
XETRKE trk_e_s trk_e vdd 0 edge
XETRK  trk_s   trk   vdd 0 edge
XETRKB trk_b_s trk_b vdd 0 edge

* ---- sampling network ------------------------------------------------------
XBP inp boot_p trk vdd 0 bootstrap
XBN inn boot_n trk vdd 0 bootstrap
XTP top_p vtop trk_e vdd 0 top_switch
XTN top_n vtop trk_e vdd 0 top_switch

* Flash and sign sampler TGs on the same rails (15 a side, 1u NMOS) with
* 20 fF each of sampler capacitance, and 60 fF of rail wiring.
XFP inp flash_p boot_p trk_b vdd 0 sample_switch wn=1u wp=0.5u m=15
XFN inn flash_n boot_n trk_b vdd 0 sample_switch wn=1u wp=0.5u m=15
CFP flash_p 0 300f
CFN flash_n 0 300f
CWP boot_p  0 60f
CWN boot_n  0 60f

XSPS   inp ps   boot_p trk_b vdd 0 sample_switch wn=14u   wp=14u
XSPU1  inp pu1  boot_p trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSPU2  inp pu2  boot_p trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSPU3  inp pu3  boot_p trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSPU4  inp pu4  boot_p trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSPU5  inp pu5  boot_p trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSPU6  inp pu6  boot_p trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSPU7  inp pu7  boot_p trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSPR   inp pr   boot_p trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSPB4  inp pb4  boot_p trk_b vdd 0 sample_switch wn=1.2u  wp=1.2u
XSPB3  inp pb3  boot_p trk_b vdd 0 sample_switch wn=0.6u  wp=0.6u
XSPB2  inp pb2  boot_p trk_b vdd 0 sample_switch wn=0.3u  wp=0.3u
XSPB1  inp pb1  boot_p trk_b vdd 0 sample_switch wn=0.15u wp=0.15u
XSPB0  inp pb0  boot_p trk_b vdd 0 sample_switch wn=0.15u wp=0.15u
XSPD   inp pd   boot_p trk_b vdd 0 sample_switch wn=0.15u wp=0.15u

XSNS   inn ns   boot_n trk_b vdd 0 sample_switch wn=14u   wp=14u
XSNU1  inn nu1  boot_n trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSNU2  inn nu2  boot_n trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSNU3  inn nu3  boot_n trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSNU4  inn nu4  boot_n trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSNU5  inn nu5  boot_n trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSNU6  inn nu6  boot_n trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSNU7  inn nu7  boot_n trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSNR   inn nr   boot_n trk_b vdd 0 sample_switch wn=2.4u  wp=2.4u
XSNB4  inn nb4  boot_n trk_b vdd 0 sample_switch wn=1.2u  wp=1.2u
XSNB3  inn nb3  boot_n trk_b vdd 0 sample_switch wn=0.6u  wp=0.6u
XSNB2  inn nb2  boot_n trk_b vdd 0 sample_switch wn=0.3u  wp=0.3u
XSNB1  inn nb1  boot_n trk_b vdd 0 sample_switch wn=0.15u wp=0.15u
XSNB0  inn nb0  boot_n trk_b vdd 0 sample_switch wn=0.15u wp=0.15u
XSND   inn nd   boot_n trk_b vdd 0 sample_switch wn=0.15u wp=0.15u

XDAC top_p top_n ps pu1 pu2 pu3 pu4 pu5 pu6 pu7 pr pb4 pb3 pb2 pb1 pb0 pd
+ ns nu1 nu2 nu3 nu4 nu5 nu6 nu7 nr nb4 nb3 nb2 nb1 nb0 nd 0 cdac_array

* SAR comparator input, 30 fF a side
CCP top_p 0 30f
CCN top_n 0 30f

* ---- measurement -----------------------------------------------------------
.option method=gear reltol=1e-4
.save v(inp) v(top_p) v(top_n) v(boot_p) v(vdd)
.save v(ps) v(pu1) v(pu2) v(pu3) v(pu4) v(pu5) v(pu6) v(pu7) v(pr) v(pb4) v(pb3) v(pb2) v(pb1) v(pb0) v(pd) v(ns) v(nu1) v(nu2) v(nu3) v(nu4) v(nu5) v(nu6) v(nu7) v(nr) v(nb4) v(nb3) v(nb2) v(nb1) v(nb0) v(nd)

.control
set num_threads=1

* ---- on-resistance of the S switch -----------------------------------------
tran 10p 41n 0 10p
let ron_max_ohm = 0
let ron_min_ohm = 1e9
let vdrop = v(ps) - v(inp)
let boost = v(boot_p) - v(inp)
let boost_min_v = 10
let boost_max_v = 0
let k = 0
while k < 10
  let t_end = 5n + 4n*k
  let t_beg = t_end - 1n
  let drop = -1
  meas tran drop avg vdrop from=$&t_beg to=$&t_end
  if drop <= 0
    echo "sampler: no drop across the S switch at step $&k"
    quit 1
  end
  let lift = -1
  meas tran lift avg boost from=$&t_beg to=$&t_end
  if lift <= 0
    echo "sampler: bootstrap rail not found at step $&k"
    quit 1
  end
  if lift > boost_max_v
    let boost_max_v = lift
  end
  if lift < boost_min_v
    let boost_min_v = lift
  end
  * ITEST is 100 uA
  let ron = drop/100e-6
  if ron > ron_max_ohm
    let ron_max_ohm = ron
  end
  if ron < ron_min_ohm
    let ron_min_ohm = ron
  end
  let k = k + 1
end

* C_S at its nominal 224 x 2.17 fF
let ron_spread_ps = (ron_max_ohm - ron_min_ohm)*486e-15*1e12
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_spread_ps = $&ron_spread_ps"

* bootstrap lift against VDD over the staircase
let boost_short_pct = 100*(1 - boost_min_v/v(vdd)[0])
echo "boost_min_v = $&boost_min_v"
echo "boost_max_v = $&boost_max_v"
echo "boost_short_pct = $&boost_short_pct"

* ---- tracking of the sine --------------------------------------------------
* One period settles the network, then exactly three periods are kept as
* 1024 points for a rectangular-window spectrum.
alterparam mode=1
reset
let period  = 1/12.4e6
let step    = 3*period/1024
let t_first = 2n + period
let t_last  = t_first + 1023*step
let t_max   = step/4
tran $&step $&t_last $&t_first $&t_max
linearize v(inp) v(top_p) v(top_n) v(ps) v(pu1) v(pu2) v(pu3) v(pu4) v(pu5) v(pu6) v(pu7) v(pr) v(pb4) v(pb3) v(pb2) v(pb1) v(pb0) v(pd) v(ns) v(nu1) v(nu2) v(nu3) v(nu4) v(nu5) v(nu6) v(nu7) v(nr) v(nb4) v(nb3) v(nb2) v(nb1) v(nb0) v(nd)
* top-plate charge over the array, the value a sample would hold
let held_p = (224*v(ps) + 32*v(pu1) + 32*v(pu2) + 32*v(pu3) + 32*v(pu4)
+ + 32*v(pu5) + 32*v(pu6) + 32*v(pu7) + 32*v(pr) + 16*v(pb4) + 8*v(pb3)
+ + 4*v(pb2) + 2*v(pb1) + 1*v(pb0) + 1*v(pd))/512 - v(top_p)
let held_n = (224*v(ns) + 32*v(nu1) + 32*v(nu2) + 32*v(nu3) + 32*v(nu4)
+ + 32*v(nu5) + 32*v(nu6) + 32*v(nu7) + 32*v(nr) + 16*v(nb4) + 8*v(nb3)
+ + 4*v(nb2) + 2*v(nb1) + 1*v(nb0) + 1*v(nd))/512 - v(top_n)
let held = held_p - held_n
if length(held) ne 1024
  echo "sampler: record has the wrong length"
  quit 1
end
wrdata sampler_track.txt held
.endc

.end
