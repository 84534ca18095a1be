cdac_settle: CDAC flash step and B4 step after a real sampling phase
* ----------------------------------------------------------------------------
* cdac_settle.sp   CDAC settling after the flash and B4 steps
* ----------------------------------------------------------------------------

.include ../circuits/bootstrap.sp
.include ../circuits/sample_switch.sp
.include ../circuits/top_switch.sp
.include ../circuits/cdac_driver.sp
.include ../circuits/plate_driver.sp
.include ../circuits/cdac_array.sp
.include ../circuits/sar_comparator.sp

.param vin_diff = 0.85

* ---- supplies and references -----------------------------------------------
VDD   vdd     0 {vdd}
VREFP vrefp_s 0 {vrefp}
VREFN vrefn_s 0 0
VCM   vcm_s   0 {vcm}
RREFP vrefp_s vrefp 10
RREFN vrefn_s vrefn 10
RCM   vcm_s   vcm   10

* On-chip decoupling of 14 pF on each reference, the value the channel's top
* level places.
XCREFP vrefp 0 cap_cmim w=48.3u l=48.3u m=4
XCREFN vrefn 0 cap_cmim w=48.3u l=48.3u m=4
XCCM   vcm   0 cap_cmim w=48.3u l=48.3u m=4

* VTOP stands in for ladder tap 8: 2.4 kOhm Thevenin of the 12.8 kOhm ladder
* with 2 pF of local decoupling.
VTOP  vtop_s 0 0.225
RTOP  vtop_s vtop 2.4k
XCTOP vtop 0 cap_cmim w=36.5u l=36.5u

* ---- input -----------------------------------------------------------------
* Held input near positive full scale, so that the flash sets S and every U up
* on the positive side. It steps from VCM with a 50 ps edge well before track.
VINP inp_s 0 pwl(0 {vcm} 0.5n {vcm} 0.55n {vcm+vin_diff/2})
VINN inn_s 0 pwl(0 {vcm} 0.5n {vcm} 0.55n {vcm-vin_diff/2})
RINP inp_s inp 50
RINN inn_s inn 50

* ---- control edges ---------------------------------------------------------
* Each control signal comes through its own inverter pair, so that every
* block input sees a real edge.
.subckt edge in out vdd vss
XM1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends edge

* Conversion starts at 1 ns: track to 7 ns, flash step at 10 ns, R..D to
* VCM at 11 ns as at the start of the SAR phase, B4 step at 18 ns. The top switches and the TG PMOS are on from t = 0 so that the
* operating point finds no floating plate; the bootstrap starts at 1 ns.
VTRKE  trk_e_s  0 pwl(0 {vdd} 7n {vdd} 7.05n 0)
VTRK   trk_s    0 pwl(0 0 1n 0 1.05n {vdd} 7.15n {vdd} 7.2n 0)
VTRKB  trk_b_s  0 pwl(0 0 7.15n 0 7.2n {vdd})
VMID   mid_s    0 pwl(0 0 11n 0 11.05n {vdd})
VFLASH flash_s  0 pwl(0 0 10n 0 10.05n {vdd})
VB4    b4_s     0 pwl(0 0 18n 0 18.05n {vdd})
XETRKE trk_e_s trk_e    vdd 0 edge
XETRK  trk_s   trk      vdd 0 edge
XETRKB trk_b_s trk_b    vdd 0 edge
XEMID  mid_s   dac_mid  vdd 0 edge
XEFL   flash_s en_flash vdd 0 edge
XEB4   b4_s    en_b4    vdd 0 edge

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

* ---- array and drivers -----------------------------------------------------
XDAC top_p top_n ps pu1 pu2 pu3 pu4 pu5 pu6 pu7 pr pb4 pb3 pb2 pb1 pb0 pd
+ ns nu1 nu2 nu3 nu4 nu5 nu6 nu7 nr nb4 nb3 nb2 nb1 nb0 nd 0 cdac_array

* SAR comparator as the load: preamplifier enabled, latch in reset
VCMPEN cmp_en_s 0 pwl(0 0 7n 0 7.05n {vdd})
XECMP  cmp_en_s cmp_en vdd 0 edge
ICMPB  vdd cmp_ibias 10u
XCMP   top_p top_n 0 cmp_en cmp_outp cmp_outn cmp_ready cmp_ibias vdd 0 sar_comparator

XDPS   ps   en_flash vdd 0 vrefp vrefn vdd 0 plate_driver wp=18u   wn=4.5u  wd=2u
XDPU1  pu1  en_flash vdd 0 vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDPU2  pu2  en_flash vdd 0 vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDPU3  pu3  en_flash vdd 0 vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDPU4  pu4  en_flash vdd 0 vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDPU5  pu5  en_flash vdd 0 vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDPU6  pu6  en_flash vdd 0 vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDPU7  pu7  en_flash vdd 0 vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDPR   pr   0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=2.6u  wn=0.65u wm=0.75u wd=0.6u
XDPB4  pb4  en_b4    vdd dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=1.3u  wn=0.33u wm=0.4u  wd=0.3u
XDPB3  pb3  0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=0.66u wn=0.17u wm=0.2u  wd=0.3u
XDPB2  pb2  0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=0.33u wn=0.15u wm=0.15u wd=0.3u
XDPB1  pb1  0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u
XDPB0  pb0  0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u
XDPD   pd   0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u

XDNS   ns   en_flash 0 vdd vrefp vrefn vdd 0 plate_driver wp=18u   wn=4.5u  wd=2u
XDNU1  nu1  en_flash 0 vdd vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDNU2  nu2  en_flash 0 vdd vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDNU3  nu3  en_flash 0 vdd vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDNU4  nu4  en_flash 0 vdd vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDNU5  nu5  en_flash 0 vdd vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDNU6  nu6  en_flash 0 vdd vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDNU7  nu7  en_flash 0 vdd vrefp vrefn vdd 0 plate_driver wp=2.6u  wn=0.65u wd=0.6u
XDNR   nr   0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=2.6u  wn=0.65u wm=0.75u wd=0.6u
XDNB4  nb4  en_b4    0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=1.3u  wn=0.33u wm=0.4u  wd=0.3u
XDNB3  nb3  0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=0.66u wn=0.17u wm=0.2u  wd=0.3u
XDNB2  nb2  0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=0.33u wn=0.15u wm=0.15u wd=0.3u
XDNB1  nb1  0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u
XDNB0  nb0  0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u
XDND   nd   0        0   dac_mid vrefp vcm vrefn vdd 0 cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u

* ---- measurement -----------------------------------------------------------
.option method=gear reltol=1e-4
.save v(top_p) v(top_n) v(en_flash) v(en_b4) v(vdd) v(inp_s) v(inn_s)

.control
set num_threads=1
tran 2p 26n 0 5p

let lsb   = 0.9/512
let half  = 0.5*lsb
let vmid  = 0.5*v(vdd)[0]
let vdiff = v(top_p) - v(top_n)

* enable edges
let t_flash = -1
let t_b4    = -1
meas tran t_flash when v(en_flash)=$&vmid rise=1
meas tran t_b4    when v(en_b4)=$&vmid rise=1
if t_flash < 0 or t_b4 < 0
  echo "cdac_settle: enable edge not found"
  quit 1
end

* final values, averaged over the last 0.4 ns of each window
let final_flash = -10
let final_b4    = -10
meas tran final_flash avg vdiff from=17.5n to=17.9n
meas tran final_b4    avg vdiff from=25.5n to=25.9n
if final_flash < -5 or final_b4 < -5
  echo "cdac_settle: final value not measured"
  quit 1
end

* last exit from the 0.5 LSB band
let err_flash = abs(vdiff - final_flash)
let err_b4    = abs(vdiff - final_b4)
let last_flash = -1
let last_b4    = -1
meas tran last_flash when err_flash=half cross=last from=10n to=17.9n
meas tran last_b4    when err_b4=half cross=last from=18n to=25.9n
if last_flash < 0 or last_b4 < 0
  echo "cdac_settle: settling crossing not found"
  quit 1
end

let t_settle_flash_ns = (last_flash - t_flash)*1e9
let t_settle_b4_ns    = (last_b4 - t_b4)*1e9
let t_settle_ns       = t_settle_flash_ns
if t_settle_b4_ns > t_settle_flash_ns
  let t_settle_ns = t_settle_b4_ns
end
let residue_flash_lsb = final_flash/lsb
let step_b4_lsb       = (final_b4 - final_flash)/lsb

* The steps must land where the charge balance puts them.  The share of a
* bottom-plate step that reaches the top plate is taken from the B4 step
* (16 Cu); the comparator and the switch junctions leave it between 0.5
* and 1.  A missing group is 16 LSB or more, so larger misses abort.
* Smaller ones are printed as residue_error_lsb.
let vin_source = v(inp_s) - v(inn_s)
let vin_held = -10
meas tran vin_held find vin_source at=6n
if vin_held < -5
  echo "cdac_settle: input level not measured"
  quit 1
end
let top_share = step_b4_lsb/16
if top_share < 0.5 or top_share > 1
  echo "cdac_settle: B4 step of $&step_b4_lsb LSB is not a 16 Cu step"
  quit 1
end
let residue_error_lsb = residue_flash_lsb - top_share*(448 - vin_held/lsb)
if abs(residue_error_lsb) > 12
  echo "cdac_settle: wrong final value, residue off by $&residue_error_lsb LSB"
  quit 1
end

echo "t_settle_ns = $&t_settle_ns"
echo "t_settle_flash_ns = $&t_settle_flash_ns"
echo "t_settle_b4_ns = $&t_settle_b4_ns"
echo "residue_flash_lsb = $&residue_flash_lsb"
echo "top_share = $&top_share"
echo "step_b4_lsb = $&step_b4_lsb"
echo "residue_error_lsb = $&residue_error_lsb"
.endc

.end
