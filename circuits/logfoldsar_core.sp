* ---------------------------------------------------------------------------
* logfoldsar_core.sp  analog top of the channel
* ---------------------------------------------------------------------------
* Leaf blocks are included by the benches.  Wire loads (cw_*) are estimates
* ahead of layout.  The CDAC array brings its own from its extracted netlist.

.subckt logfoldsar_core vinp vinn vrefp vrefn vcm ladp ladn ibias clk
+ track flash sar en5 en4 en3 en2 en1 en0 up5 up4 up3 up2 up1 up0
+ sign therm7 therm6 therm5 therm4 therm3 therm2 therm1 cmp_p cmp_n cmp_ready
+ VDD VSS

* ===========================================================================
* References
* ===========================================================================
* 14 pF a pin keeps the S step's 47 fC under 4 mV of droop
XCDP vrefp VSS cap_cmim w=96u l=96u
XCDN vrefn VSS cap_cmim w=96u l=96u
XCDM vcm   VSS cap_cmim w=96u l=96u

XLAD ladp ladn t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 VSS ladder

* ===========================================================================
* Clock gating
* ===========================================================================
XCG clk track flash sar up5 up4 up3 up2 up1 up0
+ trk_e trk trk_b prep sclk sarclk pre_en dac_mid upb5 upb4 upb3 upb2 upb1 upb0 VDD VSS clock_gate

CW_TRK_E trk_e VSS 100f
CW_TRK_B trk_b VSS 100f
CW_TRK   trk   VSS 20f
CW_PREP  prep  VSS 150f
CW_VTOP  t8    VSS 50f

* ===========================================================================
* Input bootstraps, one a side
* ===========================================================================
XBP vinp boot_p trk VDD VSS bootstrap
XBN vinn boot_n trk VDD VSS bootstrap
CW_BOOT_P boot_p VSS 60f
CW_BOOT_N boot_n VSS 60f

* ===========================================================================
* CDAC
* ===========================================================================
XARR top_p top_n
+ p_s p_u1 p_u2 p_u3 p_u4 p_u5 p_u6 p_u7 p_r p_b4 p_b3 p_b2 p_b1 p_b0 p_d
+ n_s n_u1 n_u2 n_u3 n_u4 n_u5 n_u6 n_u7 n_r n_b4 n_b3 n_b2 n_b1 n_b0 n_d VSS cdac_array

XTP top_p t8 trk_e VDD VSS top_switch
XTN top_n t8 trk_e VDD VSS top_switch

* input switches, Ron x C 25 to 30 ps at ss_cold
XSP_S   vinp p_s   boot_p trk_b VDD VSS sample_switch wn=14u   wp=14u
XSN_S   vinn n_s   boot_n trk_b VDD VSS sample_switch wn=14u   wp=14u
XSP_U1  vinp p_u1  boot_p trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSN_U1  vinn n_u1  boot_n trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSP_U2  vinp p_u2  boot_p trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSN_U2  vinn n_u2  boot_n trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSP_U3  vinp p_u3  boot_p trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSN_U3  vinn n_u3  boot_n trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSP_U4  vinp p_u4  boot_p trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSN_U4  vinn n_u4  boot_n trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSP_U5  vinp p_u5  boot_p trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSN_U5  vinn n_u5  boot_n trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSP_U6  vinp p_u6  boot_p trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSN_U6  vinn n_u6  boot_n trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSP_U7  vinp p_u7  boot_p trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSN_U7  vinn n_u7  boot_n trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSP_R   vinp p_r   boot_p trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSN_R   vinn n_r   boot_n trk_b VDD VSS sample_switch wn=2.4u  wp=2.4u
XSP_B4  vinp p_b4  boot_p trk_b VDD VSS sample_switch wn=1.2u  wp=1.2u
XSN_B4  vinn n_b4  boot_n trk_b VDD VSS sample_switch wn=1.2u  wp=1.2u
XSP_B3  vinp p_b3  boot_p trk_b VDD VSS sample_switch wn=0.6u  wp=0.6u
XSN_B3  vinn n_b3  boot_n trk_b VDD VSS sample_switch wn=0.6u  wp=0.6u
XSP_B2  vinp p_b2  boot_p trk_b VDD VSS sample_switch wn=0.3u  wp=0.3u
XSN_B2  vinn n_b2  boot_n trk_b VDD VSS sample_switch wn=0.3u  wp=0.3u
XSP_B1  vinp p_b1  boot_p trk_b VDD VSS sample_switch wn=0.15u wp=0.15u
XSN_B1  vinn n_b1  boot_n trk_b VDD VSS sample_switch wn=0.15u wp=0.15u
XSP_B0  vinp p_b0  boot_p trk_b VDD VSS sample_switch wn=0.15u wp=0.15u
XSN_B0  vinn n_b0  boot_n trk_b VDD VSS sample_switch wn=0.15u wp=0.15u
XSP_D   vinp p_d   boot_p trk_b VDD VSS sample_switch wn=0.15u wp=0.15u
XSN_D   vinn n_d   boot_n trk_b VDD VSS sample_switch wn=0.15u wp=0.15u

* bottom-plate drivers, Ron x C near 120 ps at ss_hot. S and U never take
* VCM, so they have the plate driver without the VCM leg and its pump.
* S takes the held sign and moves with the first flash decision (s_en).
* Each U pair takes its comparator's out and out_b, which stay low until it
* decides, so it moves with the decision itself and needs no enable.
XDP_S  p_s  s_en sel_h sel_l vrefp vrefn VDD VSS plate_driver wp=18u  wn=4.5u  wd=2u
XDN_S  n_s  s_en sel_l sel_h vrefp vrefn VDD VSS plate_driver wp=18u  wn=4.5u  wd=2u
XDP_U1 p_u1 VDD u1 outb1 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDN_U1 n_u1 VDD outb1 u1 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDP_U2 p_u2 VDD u2 outb2 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDN_U2 n_u2 VDD outb2 u2 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDP_U3 p_u3 VDD u3 outb3 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDN_U3 n_u3 VDD outb3 u3 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDP_U4 p_u4 VDD u4 outb4 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDN_U4 n_u4 VDD outb4 u4 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDP_U5 p_u5 VDD u5 outb5 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDN_U5 n_u5 VDD outb5 u5 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDP_U6 p_u6 VDD u6 outb6 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDN_U6 n_u6 VDD outb6 u6 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDP_U7 p_u7 VDD u7 outb7 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDN_U7 n_u7 VDD outb7 u7 vrefp vrefn VDD VSS plate_driver wp=2.6u wn=0.65u wd=0.6u
XDP_R  p_r  en5 up5  dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=2.6u  wn=0.65u wm=0.75u wd=0.6u
XDN_R  n_r  en5 upb5 dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=2.6u  wn=0.65u wm=0.75u wd=0.6u
XDP_B4 p_b4 en4 up4  dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=1.3u  wn=0.33u wm=0.4u  wd=0.3u
XDN_B4 n_b4 en4 upb4 dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=1.3u  wn=0.33u wm=0.4u  wd=0.3u
XDP_B3 p_b3 en3 up3  dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=0.66u wn=0.17u wm=0.2u  wd=0.3u
XDN_B3 n_b3 en3 upb3 dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=0.66u wn=0.17u wm=0.2u  wd=0.3u
XDP_B2 p_b2 en2 up2  dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=0.33u wn=0.15u wm=0.15u wd=0.3u
XDN_B2 n_b2 en2 upb2 dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=0.33u wn=0.15u wm=0.15u wd=0.3u
XDP_B1 p_b1 en1 up1  dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u
XDN_B1 n_b1 en1 upb1 dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u
XDP_B0 p_b0 en0 up0  dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u
XDN_B0 n_b0 en0 upb0 dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u
XDP_D  p_d  VSS VSS  dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u
XDN_D  n_d  VSS VSS  dac_mid vrefp vcm vrefn VDD VSS cdac_driver wp=0.15u wn=0.15u wm=0.15u wd=0.3u

* ===========================================================================
* Folding flash
* ===========================================================================
* The held sign's ready (sign_ready) and the comparators' readies drive
* nothing here: S waits for the first flash decision, and each U pair moves
* on its comparator's out and out_b.
XFLASH vinp vinn boot_p boot_n trk_b trk_e prep sclk
+ t3 t5 t7 t8 t9 t11 t13 t15 t16 t17 t19 t21 t23 t25 t27 t29
+ sel_h sel_l sign_ready u1 u2 u3 u4 u5 u6 u7
+ outb1 outb2 outb3 outb4 outb5 outb6 outb7 ready1 ready2 ready3 ready4 ready5 ready6 ready7
+ VDD VSS folding_flash

* S enable, and buffers from the hold latches to SIGN and THERM[7:1]
XFOUT sel_h sel_l outb1 outb2 outb3 outb4 outb5 outb6 outb7
+ u1 u2 u3 u4 u5 u6 u7 s_en sign therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ VDD VSS flash_outputs

* ===========================================================================
* SAR comparator
* ===========================================================================
* outp is high when top_p is higher, that is when the input is below the DAC
XSAR top_p top_n sarclk pre_en cmp_n cmp_p cmp_ready ibias VDD VSS sar_comparator

.ends logfoldsar_core
