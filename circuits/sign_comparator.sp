* ----------------------------------------------------------------------------
* sign_comparator.sp   sign detector and SEL_H/SEL_L drivers
* ----------------------------------------------------------------------------

* The sampler needs no reference. During prepare the two bottom plates are
* shorted, so each top plate moves by half the sampled difference. A weak
* short at mid-rail (ss_cold) only lowers the gain, never flips the sign,
* and tap 16 carries no switching charge. The ref port is kept and unused.
.subckt sign_comparator vinp vinn boot_p boot_n trk_b trk_e prep ref vtop
+ sclk hold sign sign_b ready held held_b held_ready VDD VSS

* ---- control inverters -----------------------------------------------------
XMPB1   prep_b prep   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB1   prep_b prep   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB2   sclk_b sclk   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB2   sclk_b sclk   VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- sampler ---------------------------------------------------------------
* 1.8u: Ron x C about 30 ps at ss_cold, as the flash samplers
XMNIP   bp     boot_p vinp   VSS    sg13_lv_nmos w=1.8u l=0.13u ng=1
+        as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMPIP   bp     trk_b  vinp   VDD    sg13_lv_pmos w=0.9u l=0.13u ng=1
+        as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNIN   bn     boot_n vinn   VSS    sg13_lv_nmos w=1.8u l=0.13u ng=1
+        as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMPIN   bn     trk_b  vinn   VDD    sg13_lv_pmos w=0.9u l=0.13u ng=1
+        as=0.306p ad=0.306p ps=2.48u pd=2.48u
* 5.6u square, about 48 fF, as the flash samplers
XCP    tp     bp     cap_cmim w=5.6u l=5.6u
XCN    tn     bn     cap_cmim w=5.6u l=5.6u
XMNTP   tp     trk_e  vtop   VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNTN   tn     trk_e  vtop   VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- bottom plate short ----------------------------------------------------
* 2u each: the short only has to move charge between the plates, and at
* ss_cold it still delivers the right sign for a 20 mV input
XMNE    bp     prep   bn     VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPE    bp     prep_b bn     VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- top plate clamp -------------------------------------------------------
XMND1   tp     tp     tn     VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND2   tn     tn     tp     VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- input pair ------------------------------------------------------------
XMPT    tail   sclk_b VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
* keeper of about 1 uA against tail kickback, as in the flash comparator
XMPK    tail   VSS    VDD    VDD    sg13_lv_pmos w=0.15u l=4u ng=1
+        as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 4u x 0.3u: as the flash pairs; the sign tolerates 112 mV
XMPP    dp     tp     tail   VDD    sg13_lv_pmos w=4u l=0.3u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPN    dn     tn     tail   VDD    sg13_lv_pmos w=4u l=0.3u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- latch -----------------------------------------------------------------
XMPLA   op     on     dp     VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPLB   on     op     dn     VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNLA   op     on     VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNLB   on     op     VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS1   dp     sclk_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS2   dn     sclk_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS3   op     sclk_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS4   on     sclk_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- output buffers --------------------------------------------------------
* sign and sign_b set the hold latch.
XMPAP   sp_b   op     VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNAP   sp_b   op     VSS    VSS    sg13_lv_nmos w=0.7u l=0.13u ng=1
+        as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMPOP   sign   sp_b   VDD    VDD    sg13_lv_pmos w=6u l=0.13u ng=1
+        as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNOP   sign   sp_b   VSS    VSS    sg13_lv_nmos w=3u l=0.13u ng=1
+        as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPAN   sn_b   on     VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNAN   sn_b   on     VSS    VSS    sg13_lv_nmos w=0.7u l=0.13u ng=1
+        as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMPON   sign_b sn_b   VDD    VDD    sg13_lv_pmos w=6u l=0.13u ng=1
+        as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNON   sign_b sn_b   VSS    VSS    sg13_lv_nmos w=3u l=0.13u ng=1
+        as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ---- ready -----------------------------------------------------------------
XMPR1   ready  sp_b   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2   ready  sn_b   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR1   ready  sp_b   mr     VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR2   mr     sn_b   VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- hold latch ------------------------------------------------------------
* The decision is held until hold falls at the next track.  The held nets
* fire the seven flash comparators and drive the S capacitor and the
* controller.  Fired from the raw outputs, which return low with sclk, the
* flash comparators at ss_cold lost a late sign decision before they had
* decided, and the S plates floated through the SAR phase.
* Exclusive NOR latch: held = NOR(qp_b, hold_b, held_b) and held_b =
* NOR(qn_b, hold_b, held), so the first side to set locks out the other.
* 8u, 8u and 4u in series: the same pull-up as the former 4u pair, for seven
* sel inverters, the S drivers and about 60 fF of wiring on each held net.
XMPH0   hold_b hold   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH0   hold_b hold   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMPH1   hp1    hold_b VDD    VDD    sg13_lv_pmos w=8u l=0.13u ng=1
+        as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPH2   hp2    held_b hp1    VDD    sg13_lv_pmos w=8u l=0.13u ng=1
+        as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPH3   held   qp_b   hp2    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNH1   held   hold_b VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH2   held   held_b VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH3   held   qp_b   VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMPH4   hp3    hold_b VDD    VDD    sg13_lv_pmos w=8u l=0.13u ng=1
+        as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPH5   hp4    held   hp3    VDD    sg13_lv_pmos w=8u l=0.13u ng=1
+        as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPH6   held_b qn_b   hp4    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNH4   held_b hold_b VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH5   held_b held   VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH6   held_b qn_b   VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- set inputs ------------------------------------------------------------
* qp_b = NOT(sign AND sclk OR held OR dflt)
* qn_b = NOT(sign_b AND sclk OR held_b)
* The raw outputs set the latch only while sclk is high. They return low
* about 100 ps after its fall, and a late decision would otherwise pull on
* the latch against the default.
XMPQ1   qp1    sign   VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPQ2   qp1    sclk   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPQ3   qp2    dflt   qp1    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPQ4   qp_b   held   qp2    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNQ5   qp_b   sign   qs1    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNQ6   qs1    sclk   VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNQ7   qp_b   dflt   VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNQ8   qp_b   held   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMPQ9   qn1    sign_b VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPQ10  qn1    sclk   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPQ11  qn_b   held_b qn1    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNQ12  qn_b   sign_b qs2    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNQ13  qs2    sclk   VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNQ14  qn_b   held_b VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- deadline --------------------------------------------------------------
* armed is set by sclk and cleared in track (hold low). dflt = NOT(arm_b OR sclk)
* rises at the fall of sclk and stays until the next track, so an undecided sign
* sets held (the positive sign) and a decided one has locked it out.
XMPF1   af1    sclk   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPF2   arm_b  armed  af1    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNF1   arm_b  sclk   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNF2   arm_b  armed  VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPF3   af2    hold_b VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPF4   armed  arm_b  af2    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNF3   armed  hold_b VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNF4   armed  arm_b  VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPF5   af3    sclk   VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPF6   dflt   arm_b  af3    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNF5   dflt   sclk   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNF6   dflt   arm_b  VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u

* held_ready = held OR held_b
XMPR3   hr1    held   VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPR4   hr_b   held_b hr1    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNR3   hr_b   held   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR4   hr_b   held_b VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPR5   held_ready hr_b   VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNR5   held_ready hr_b   VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends sign_comparator
