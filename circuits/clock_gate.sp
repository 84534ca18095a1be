* ---------------------------------------------------------------------------
* clock_gate.sp  phase gating, non-overlap and control buffers
* ---------------------------------------------------------------------------
* Junction areas: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u), one finger.

* ---------------------------------------------------------------------------
* phase_latch: D latch open while clk is low
* ---------------------------------------------------------------------------
.subckt phase_latch d q clk clk_b VDD VSS
* input gate, on while clk is low
XM1  d     clk_b x   VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM2  d     clk   x   VDD sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM3  y     x     VSS VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM4  y     x     VDD VDD sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* keeper, closed while clk is high; minimum size so the input gate wins
XM5  z     y     VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM6  z     y     VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM7  z     clk   x   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM8  z     clk_b x   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* output: about 10 um of gate in the phase logic
XM9  q     y     VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM10 q     y     VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
.ends phase_latch

.subckt clock_gate clk track flash sar up5 up4 up3 up2 up1 up0
+ trk_e trk trk_b prep sclk sarclk pre_en dac_mid upb5 upb4 upb3 upb2 upb1 upb0 VDD VSS

* ===========================================================================
* Phase latches, open while clk is low
* ===========================================================================
* The controller sets each phase on the rising edge half a clock ahead, and
* the falling edge of clk lets it through here, so the sampling and prepare
* edges follow clk by a transmission gate and two inverters, whatever the
* controller's own delay up to half a clock.
XMK1  clk_b  clk   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMK2  clk_b  clk   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

XLT track track_l clk clk_b VDD VSS phase_latch
XLF flash flash_l clk clk_b VDD VSS phase_latch
XLS sar   sar_l   clk clk_b VDD VSS phase_latch

* ===========================================================================
* Track: trk_e to the top switches, then trk to the input switches
* ===========================================================================
* trk_e drives 16 top-switch pairs, about 0.25 pF with wiring
XM1  tkb   track_l VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM2  tkb   track_l VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM3  trk_e tkb   VSS VSS sg13_lv_nmos w=6u    l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XM4  trk_e tkb   VDD VDD sg13_lv_pmos w=12u   l=0.13u as=4.08p  ad=4.08p  ps=24.68u pd=24.68u

* delay of about 150 ps at tt: the top plates float before the inputs let go
XM5  d1    trk_e VSS VSS sg13_lv_nmos w=0.5u  l=0.3u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM6  d1    trk_e VDD VDD sg13_lv_pmos w=1u    l=0.3u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM7  d2    d1    VSS VSS sg13_lv_nmos w=0.5u  l=0.3u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM8  d2    d1    VDD VDD sg13_lv_pmos w=1u    l=0.3u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM9  d3    d2    VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM10 d3    d2    VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* trk_b: the input-switch PMOS gates, about 0.3 pF
XM11 trk_b d2    VSS VSS sg13_lv_nmos w=6u    l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XM12 trk_b d2    VDD VDD sg13_lv_pmos w=12u   l=0.13u as=4.08p  ad=4.08p  ps=24.68u pd=24.68u

* trk: the two bootstrap enables
XM13 trk   d3    VSS VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM14 trk   d3    VDD VDD sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ===========================================================================
* Prepare: NOR of trk_e and trk, so it rises after the inputs let go
* ===========================================================================
XM15 pb    trk_e VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM16 pb    trk   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM17 pm    trk_e VDD VDD sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM18 pb    trk   pm  VDD sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM19 pbb   pb    VSS VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM20 pbb   pb    VDD VDD sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* prep drives 30 reference-switch pairs, the hold latches and 14 drivers
XM21 prep  pbb   VSS VSS sg13_lv_nmos w=6u    l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XM22 prep  pbb   VDD VDD sg13_lv_pmos w=12u   l=0.13u as=4.08p  ad=4.08p  ps=24.68u pd=24.68u

* ===========================================================================
* Sign clock: clk AND flash
* ===========================================================================
XM23 sn    clk   sx  VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM24 sx    flash_l VSS VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM25 sn    clk   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM26 sn    flash_l VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* sclk drives one StrongARM, under 30 fF
XM27 sclk  sn    VSS VSS sg13_lv_nmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM28 sclk  sn    VDD VDD sg13_lv_pmos w=6u    l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

* ===========================================================================
* SAR clock: clk AND sar
* ===========================================================================
XM29 cn    clk   cx  VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM30 cx    sar_l   VSS VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM31 cn    clk   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM32 cn    sar_l   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM33 sarclk cn   VSS VSS sg13_lv_nmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM34 sarclk cn   VDD VDD sg13_lv_pmos w=6u    l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

* ===========================================================================
* Preamplifier enable: flash OR sar
* ===========================================================================
XM35 en    flash_l VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM36 en    sar_l   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM37 em    flash_l VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM38 en    sar_l   em  VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM39 pre_en en   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM40 pre_en en   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ===========================================================================
* VCM enable of the R..D drivers: the SAR phase
* ===========================================================================
* R..D stay floating with S and U until the flash has set them, and move to
* VCM when the SAR phase starts.  Moved at prepare instead, they pull the
* floating top plates below ground, and the open top switch leaks at ff_hot.
XM53 mdb   sar_l   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM54 mdb   sar_l   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM55 dac_mid mdb VSS VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM56 dac_mid mdb VDD VDD sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ===========================================================================
* Complements of DAC_UP for the N-side drivers
* ===========================================================================
XM41 upb5  up5   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM42 upb5  up5   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM43 upb4  up4   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM44 upb4  up4   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM45 upb3  up3   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM46 upb3  up3   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM47 upb2  up2   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM48 upb2  up2   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM49 upb1  up1   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM50 upb1  up1   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM51 upb0  up0   VSS VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM52 upb0  up0   VDD VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

.ends clock_gate
