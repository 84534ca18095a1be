* ----------------------------------------------------------------------------
* cdac_driver.sp   bottom-plate driver to VREFP, VCM, VREFN or float
* ----------------------------------------------------------------------------

* Leg widths are set per weight at the instance (wp, wn, wm) with the logic
* width wd. Defaults suit one 32 Cu group.
.subckt cdac_driver plate en up mid vrefp vcm vrefn VDD VSS
+ wp=2.6u wn=0.65u wm=0.75u wd=0.6u

* ---- decode ----------------------------------------------------------------
* wd sets the decode drive: 0.6u for R, 0.3u for the binary groups, each
* gate edge near 50 ps at ss_hot

* en_b
XMA1 en_b en VDD VDD sg13_lv_pmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}
XMA2 en_b en VSS VSS sg13_lv_nmos w={wd} l=0.13u ng=1
+    as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*(wd+0.34e-6)} pd={2*(wd+0.34e-6)}

* gate_p = NAND(en, up)
XMB1 gate_p en VDD VDD sg13_lv_pmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}
XMB2 gate_p up VDD VDD sg13_lv_pmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}
XMB3 gate_p en nand_p VSS sg13_lv_nmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}
XMB4 nand_p up VSS VSS sg13_lv_nmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}

* gate_n = NOR(en_b, up)
XMC1 nor_n up VDD VDD sg13_lv_pmos w={4*wd} l=0.13u ng=1
+    as={4*wd*0.34e-6} ad={4*wd*0.34e-6} ps={2*(4*wd+0.34e-6)} pd={2*(4*wd+0.34e-6)}
XMC2 gate_n en_b nor_n VDD sg13_lv_pmos w={4*wd} l=0.13u ng=1
+    as={4*wd*0.34e-6} ad={4*wd*0.34e-6} ps={2*(4*wd+0.34e-6)} pd={2*(4*wd+0.34e-6)}
XMC3 gate_n en_b VSS VSS sg13_lv_nmos w={wd} l=0.13u ng=1
+    as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*(wd+0.34e-6)} pd={2*(wd+0.34e-6)}
XMC4 gate_n up VSS VSS sg13_lv_nmos w={wd} l=0.13u ng=1
+    as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*(wd+0.34e-6)} pd={2*(wd+0.34e-6)}

* boost_b = NAND(en_b, mid), boost = its inverse. 0.6u: these only load
* the pump's small switches.
XMD1 boost_b en_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
+    as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD2 boost_b mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
+    as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD3 boost_b en_b nand_m VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
+    as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD4 nand_m mid VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
+    as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD5 boost boost_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
+    as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD6 boost boost_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+    as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- output legs -----------------------------------------------------------
* Widths give Ron x C near 120 ps at ss_hot: about 4100 ohm um for the PMOS
* at 0.9 V, 1000 for the NMOS at 0 V and 1150 for the boosted NMOS at VCM.
XMP plate gate_p vrefp VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMN plate gate_n vrefn VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMM plate gate_m vcm VSS sg13_lv_nmos w={wm} l=0.13u ng=1
+   as={wm*0.34e-6} ad={wm*0.34e-6} ps={2*(wm+0.34e-6)} pd={2*(wm+0.34e-6)}

* ---- VCM leg booster -------------------------------------------------------
* gate_m rides VDD above VCM while boost is high, so the VCM leg keeps its
* overdrive at ss_cold. The pump is the input bootstrap cut down for a DC
* source.

* 8u square, about 100 fF: ten times the leg gate and pump junctions, so
* the VCM gate stays within 10% of VDD above VCM
XCB pump_top pump_low cap_cmim w=8u l=8u

* 0.6u and 1u: the pump charges about 10 fF of gate within the 2 ns prepare
XMB3P pump_top gate_m VDD pump_top sg13_lv_pmos w=0.6u l=0.13u ng=1
+     as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB12 pump_low boost_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
+     as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB11 pump_low gate_m vcm VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
+     as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB9 gate_m steer pump_top pump_top sg13_lv_pmos w=1u l=0.13u ng=1
+    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB10 steer boost pump_low VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
+     as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB15 steer boost VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
+     as=0.204p ad=0.204p ps=1.88u pd=1.88u
* MB14 at VDD keeps the boosted gate off the drain of MB7
XMB14 gate_m VDD pump_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB7 pump_mid boost_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+    as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends cdac_driver
