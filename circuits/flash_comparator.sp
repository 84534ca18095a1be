* ----------------------------------------------------------------------------
* flash_comparator.sp   dual-sampler flash comparator with hold latch
* ----------------------------------------------------------------------------

.subckt flash_comparator vinp vinn boot_p boot_n trk_b trk_e prep
+ rhp rhn rlp rln vtop sel_h sel_l hold out out_b ready VDD VSS

* ---- control inverters -----------------------------------------------------
* each inverter is the whole load of the comparator on sel_h or sel_l
XMPB2   selh_b sel_h  VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB2   selh_b sel_h  VSS    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPB3   sell_b sel_l  VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB3   sell_b sel_l  VSS    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- reference timing ------------------------------------------------------
* Each bottom plate first reaches its tap through a plain TG (conn). The
* NMOS boosted VDD above the tap turns on at late, 0.15 to 0.35 ns after
* prep, and the TG opens at later, 0.15 to 0.35 ns after that, so no plate
* floats between the two. At the decision both plates of a pair see the same
* switch and the same ladder impedance (tap k and tap 32 - k), and the tail
* kick lands on both alike.
* Each delay is a weak inverter into 10 fF. Without the capacitor the prep
* edge kicked its output 0.65 V past the rails through the gate-drain
* capacitance at ff_hot.
XMPC0   slow    prep    VDD    VDD    sg13_lv_pmos w=0.3u l=0.26u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC0   slow    prep    VSS    VSS    sg13_lv_nmos w=0.3u l=0.26u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD    slow    VSS     cap_cmim w=2.5u l=2.5u
XMPC1   late    slow    VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u ng=1
+        as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNC1   late    slow    VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC2   late_b  late    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2   late_b  late    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC9   slow2   late    VDD    VDD    sg13_lv_pmos w=0.3u l=0.26u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC9   slow2   late    VSS    VSS    sg13_lv_nmos w=0.3u l=0.26u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD2   slow2   VSS     cap_cmim w=2.5u l=2.5u
XMPC10  later   slow2   VDD    VDD    sg13_lv_pmos w=0.6u l=0.13u ng=1
+        as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNC10  later   slow2   VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC11  later_b later   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC11  later_b later   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u

* conn_b = NAND(prep, later_b) closes the PMOS of each TG first, and conn
* follows through a slow inverter, so the plate that rises to its tap
* starts ahead of the one that falls. With the falling plate ahead, the
* top plates of a pair were pulled 0.35 V below ground at ss_cold.
* The PMOS gate edge no longer lands on floating plates (it drove them
* 0.2 V below ground once), because the input switches are still closing
* then (local input gates below).
XMPC3   conn_b  prep    VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC4   conn_b  later_b VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC3   conn_b  prep    mc1    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC4   mc1     later_b VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.3u/0.26u: conn rises 0.12 to 0.24 ns after conn_b falls, and falls fast
XMPC5   conn    conn_b  VDD    VDD    sg13_lv_pmos w=0.3u l=0.26u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC5   conn    conn_b  VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost = AND(prep, late)
XMPC6   boost_b prep    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC7   boost_b late    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC6   boost_b prep    mc2    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC7   mc2     late    VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC8   boost   boost_b VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC8   boost   boost_b VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The booster pull-downs take release, one gate after boost, so at turn-off
* steer is back at VDD before the low plate is pulled to ground. Driven
* from boost_b, they pulled steer down with the low plate while bt was
* still boosted, 0.18 V beyond VDD at ss_cold.
XMPC12  release boost   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC12  release boost   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The boosted NMOS of rln shares gate_hi with rhp, and rlp shares gate_lo
* with rhn, so rln must be the tap of rhp and rlp that of rhn (crossed sets).

* ---- boost of rhp onto gate_hi ---------------------------------------------
* 12u square, about 220 fF
XCBHI  bt_hi  bb_hi  cap_cmim w=12u l=12u
XMBHI1  bb_hi  release VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
* charges to VDD while off; well on the boosted plate. 3u holds the
* plate while the gate charges, before the low plate reaches the tap.
XMBHI2  bt_hi  gate_hi VDD    bt_hi  sg13_lv_pmos w=3u l=0.13u ng=1
+        as=1.02p ad=1.02p ps=6.68u pd=6.68u
* about 38 fF: without it both plates float and dip together below ground
* while the gate charges. 20 fF still let the low plate dip far enough for
* 0.13 V beyond VDD on the steer devices at ss_cold.
XCLHI  bb_hi  VSS    cap_cmim w=5u l=5u
XMBHI3  gate_hi steer_hi bt_hi  bt_hi  sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBHI4  steer_hi boost  bb_hi  VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1u: twice XMBHI4A, so steer still rises at turn-off
XMBHI5  steer_hi boost  VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XMBHI4A holds steer at the low plate while the gate is boosted. XMBHI4
* alone, its gate at VDD, left steer 0.14 V below the low plate at ss_cold
* and put more than VDD across XMBHI3.
XMBHI4A steer_hi gate_hi bb_hi  VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBHI6  bb_hi  gate_hi rhp    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate at VDD keeps the boosted rail off the drain below
XMBHI7  gate_hi VDD    mid_hi VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBHI8  mid_hi release VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- boost of rhn onto gate_lo ---------------------------------------------
XCBLO  bt_lo  bb_lo  cap_cmim w=12u l=12u
XMBLO1  bb_lo  release VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBLO2  bt_lo  gate_lo VDD    bt_lo  sg13_lv_pmos w=3u l=0.13u ng=1
+        as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCLLO  bb_lo  VSS    cap_cmim w=5u l=5u
XMBLO3  gate_lo steer_lo bt_lo  bt_lo  sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBLO4  steer_lo boost  bb_lo  VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBLO5  steer_lo boost  VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBLO4A steer_lo gate_lo bb_lo  VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBLO6  bb_lo  gate_lo rhn    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBLO7  gate_lo VDD    mid_lo VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBLO8  mid_lo release VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- local input gates -----------------------------------------------------
* The input NMOS of the samplers take the bootstrap rail through about
* 5 kOhm into 20 fF, so their gates fall 0.13 to 0.2 ns behind the rail.
* The sampling instant is the opening of the top switches and does not
* move. The slow edge keeps each bottom plate driven until its TG closes.
* A plate left floating there was kicked 0.14 V below ground by the
* falling rail (full-scale input). At the start of track the slow rising
* edge also keeps the bottom plate step slow enough for the 0.5u top
* switch, which let the top plate fall to -0.19 V.
XRGP   boot_p gp     VSS    rppd w=0.5u l=10u b=0
XCGP   gp     VSS    cap_cmim w=3.6u l=3.6u
XRGN   boot_n gn     VSS    rppd w=0.5u l=10u b=0
XCGN   gn     VSS    cap_cmim w=3.6u l=3.6u

* ---- positive set samplers -------------------------------------------------
* A tap in 0.42..0.66 V leaves a plain TG nearly off at ss_cold. A bottom
* plate held that weakly lets the firing tail kick its top plate alone,
* which reversed decisions 50 mV from the threshold.
* 1.8u: Ron x C about 30 ps at ss_cold, as the CDAC
XMNIHP  bhp    gp     vinp   VSS    sg13_lv_nmos w=1.8u l=0.13u ng=1
+        as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMPIHP  bhp    trk_b  vinp   VDD    sg13_lv_pmos w=0.9u l=0.13u ng=1
+        as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNRHP  bhp    conn   rhp    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRHP  bhp    conn_b rhp    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBHP  bhp    gate_hi rhp    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 5.6u square, about 48 fF: keeps the tail kick and the input pair
* load small against the sampled signal
XCHP   thp    bhp    cap_cmim w=5.6u l=5.6u
XMNTHP  thp    trk_e  vtop   VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNIHN  bhn    gn     vinn   VSS    sg13_lv_nmos w=1.8u l=0.13u ng=1
+        as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMPIHN  bhn    trk_b  vinn   VDD    sg13_lv_pmos w=0.9u l=0.13u ng=1
+        as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNRHN  bhn    conn   rhn    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRHN  bhn    conn_b rhn    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBHN  bhn    gate_lo rhn    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCHN   thn    bhn    cap_cmim w=5.6u l=5.6u
XMNTHN  thn    trk_e  vtop   VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Antiparallel diode clamp across the two top plates. It is off within the
* 56 mV correction range. A set far from its threshold would otherwise
* drive one top plate to about -0.6 V, forward biasing the top switch.
* 2u: at 1u the two top plates parted by 0.7 V while the bottom plates
* stepped to their taps at full scale, and the lower one fell to -0.31 V
* at ss_cold.
XMNDH1  thp    thp    thn    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDH2  thn    thn    thp    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- negative set samplers -------------------------------------------------
XMNILP  blp    gp     vinp   VSS    sg13_lv_nmos w=1.8u l=0.13u ng=1
+        as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMPILP  blp    trk_b  vinp   VDD    sg13_lv_pmos w=0.9u l=0.13u ng=1
+        as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNRLP  blp    conn   rlp    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRLP  blp    conn_b rlp    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBLP  blp    gate_lo rlp    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCLP   tlp    blp    cap_cmim w=5.6u l=5.6u
XMNTLP  tlp    trk_e  vtop   VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNILN  bln    gn     vinn   VSS    sg13_lv_nmos w=1.8u l=0.13u ng=1
+        as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMPILN  bln    trk_b  vinn   VDD    sg13_lv_pmos w=0.9u l=0.13u ng=1
+        as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNRLN  bln    conn   rln    VSS    sg13_lv_nmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRLN  bln    conn_b rln    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBLN  bln    gate_hi rln    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCLN   tln    bln    cap_cmim w=5.6u l=5.6u
XMNTLN  tln    trk_e  vtop   VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDL1  tlp    tlp    tln    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDL2  tln    tln    tlp    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- latches ---------------------------------------------------------------
* One StrongARM a set, sharing the hold latch. With both pairs on one latch
* the unselected pair, its gate near 0 V, drew charge from the shared
* drains into its own tail and moved the threshold by tens of mV.
XMPTH   tailh  selh_b VDD    VDD    sg13_lv_pmos w=6u l=0.13u ng=1
+        as=2.04p ad=2.04p ps=12.68u pd=12.68u
* Keeper of about 1 uA. It holds the tail near the pair threshold in reset,
* so the firing edge swings the tail by about 0.4 V instead of 1 V, and
* the kick on the top plates shrinks with it.
XMPKH   tailh  VSS    VDD    VDD    sg13_lv_pmos w=0.15u l=4u ng=1
+        as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 4u x 0.3u: pair mismatch near the 6 mV target, about 9 fF against 48 fF
XMPHP   dhp    thp    tailh  VDD    sg13_lv_pmos w=4u l=0.3u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPHN   dhn    thn    tailh  VDD    sg13_lv_pmos w=4u l=0.3u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPLHP  ohp    ohn    dhp    VDD    sg13_lv_pmos w=3u l=0.13u ng=1
+        as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPLHN  ohn    ohp    dhn    VDD    sg13_lv_pmos w=3u l=0.13u ng=1
+        as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 2u/3u: Vtn + |Vtp| exceeds VDD at ss_cold, so the latch regenerates
* in weak inversion and needs the width
XMNLHP  ohp    ohn    VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNLHN  ohn    ohp    VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNSH1  dhp    selh_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNSH2  dhn    selh_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNSH3  ohp    selh_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNSH4  ohn    selh_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u

XMPTL   taill  sell_b VDD    VDD    sg13_lv_pmos w=6u l=0.13u ng=1
+        as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPKL   taill  VSS    VDD    VDD    sg13_lv_pmos w=0.15u l=4u ng=1
+        as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPLP   dlp    tlp    taill  VDD    sg13_lv_pmos w=4u l=0.3u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPLN   dln    tln    taill  VDD    sg13_lv_pmos w=4u l=0.3u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPLLP  olp    oln    dlp    VDD    sg13_lv_pmos w=3u l=0.13u ng=1
+        as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPLLN  oln    olp    dln    VDD    sg13_lv_pmos w=3u l=0.13u ng=1
+        as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNLLP  olp    oln    VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNLLN  oln    olp    VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNSL1  dlp    sell_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNSL2  dln    sell_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNSL3  olp    sell_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNSL4  oln    sell_b VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- hold latch ------------------------------------------------------------
* Weak NMOS raises the inverter threshold, so the losing latch node never
* sets its side before it falls back. 1.2u PMOS: the rising output NAND
* kicks a high ihp..iln above VDD through its gate-drain capacitance, by
* 0.12 V at ff_hot with 0.6u.
XMPQHP  ihp    ohp    VDD    VDD    sg13_lv_pmos w=1.2u l=0.13u ng=1
+        as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNQHP  ihp    ohp    VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPQHN  ihn    ohn    VDD    VDD    sg13_lv_pmos w=1.2u l=0.13u ng=1
+        as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNQHN  ihn    ohn    VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPQLP  ilp    olp    VDD    VDD    sg13_lv_pmos w=1.2u l=0.13u ng=1
+        as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNQLP  ilp    olp    VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPQLN  iln    oln    VDD    VDD    sg13_lv_pmos w=1.2u l=0.13u ng=1
+        as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNQLN  iln    oln    VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
+        as=0.102p ad=0.102p ps=1.28u pd=1.28u
* out = NAND(ihp, ilp, yp) and yp = NAND(out, hold) hold the decision after
* sel falls. The latch clears when hold goes low, because both StrongARMs
* are then in reset and ihp, ilp are high.
* 1.5u: 10 fF driver input plus the ready gate within about 60 ps
XMPOP1  out    ihp    VDD    VDD    sg13_lv_pmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPOP2  out    ilp    VDD    VDD    sg13_lv_pmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPOP3  out    yp     VDD    VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNOP1  out    ihp    mp1    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNOP2  mp1    ilp    mp2    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNOP3  mp2    yp     VSS    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 1u pull-ups: ready rising kicks yp and yn above VDD, as for ihp..iln
XMPYP1  yp     out    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPYP2  yp     hold   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNYP1  yp     out    mp3    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNYP2  mp3    hold   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPON1  out_b  ihn    VDD    VDD    sg13_lv_pmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPON2  out_b  iln    VDD    VDD    sg13_lv_pmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPON3  out_b  yn     VDD    VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNON1  out_b  ihn    mn1    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNON2  mn1    iln    mn2    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNON3  mn2    yn     VSS    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPYN1  yn     out_b  VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPYN2  yn     hold   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNYN1  yn     out_b  mn3    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNYN2  mn3    hold   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- ready -----------------------------------------------------------------
* yp and yn are the inverse of out and out_b, so ready = NAND(yp, yn)
XMPR1   ready  yp     VDD    VDD    sg13_lv_pmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPR2   ready  yn     VDD    VDD    sg13_lv_pmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNR1   ready  yp     mr     VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNR2   mr     yn     VSS    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends flash_comparator
