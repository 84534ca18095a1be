* ----------------------------------------------------------------------------
* plate_driver.sp   S and U bottom-plate driver, VREFP, VREFN or float
* ----------------------------------------------------------------------------

* The plate goes to VREFP while en and hi are high, to VREFN while en and lo
* are high, and floats otherwise; with both high it takes VREFN. hi and lo
* stay low until their latch decides; a U pair ties en high and moves on its
* comparator's out and out_b at once, S waits for en. Leg widths and the
* decode width wd are set at the instance. Defaults suit one 32 Cu unary
* group.
.subckt plate_driver plate en hi lo vrefp vrefn VDD VSS
+ wp=2.6u wn=0.65u wd=0.6u

* ============================================================================
* Decode
* ============================================================================
* wd sets every decode gate so that its edge into the leg gate is near 50 ps
* at ss_hot: 2u for S (an 18u leg gate), 0.6u for U

* en_b, 2:1 for equal edges, it only loads the NOR
XMA1 en_b en VDD VDD sg13_lv_pmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}
XMA2 en_b en VSS VSS sg13_lv_nmos w={wd} l=0.13u ng=1
+    as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*(wd+0.34e-6)} pd={2*(wd+0.34e-6)}

* lo_b, 4wd and wd: with the NAND input on hi, each of SEL_H and SEL_L
* carries 12u and 6u of the S drivers' gates (benches/flash_edges.py)
XMD1 lo_b lo VDD VDD sg13_lv_pmos w={4*wd} l=0.13u ng=1
+    as={4*wd*0.34e-6} ad={4*wd*0.34e-6} ps={2*(4*wd+0.34e-6)} pd={2*(4*wd+0.34e-6)}
XMD2 lo_b lo VSS VSS sg13_lv_nmos w={wd} l=0.13u ng=1
+    as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*(wd+0.34e-6)} pd={2*(wd+0.34e-6)}

* gate_p = NAND(en, hi, lo_b). Should hi and lo ever both be high, the
* VREFP leg lets go and the plate takes VREFN, so the two legs never
* conduct together. Series NMOS at 2wd, the width hi has always loaded
* its net with.
XMB1 gate_p en VDD VDD sg13_lv_pmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}
XMB2 gate_p hi VDD VDD sg13_lv_pmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}
XMB5 gate_p lo_b VDD VDD sg13_lv_pmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}
XMB3 gate_p en nand_p VSS sg13_lv_nmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}
XMB4 nand_p hi nand_q VSS sg13_lv_nmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}
XMB6 nand_q lo_b VSS VSS sg13_lv_nmos w={2*wd} l=0.13u ng=1
+    as={2*wd*0.34e-6} ad={2*wd*0.34e-6} ps={2*(2*wd+0.34e-6)} pd={2*(2*wd+0.34e-6)}

* gate_n = NOR(en_b, lo_b), series PMOS at four times wd to match one NMOS
XMC1 nor_n lo_b VDD VDD sg13_lv_pmos w={4*wd} l=0.13u ng=1
+    as={4*wd*0.34e-6} ad={4*wd*0.34e-6} ps={2*(4*wd+0.34e-6)} pd={2*(4*wd+0.34e-6)}
XMC2 gate_n en_b nor_n VDD sg13_lv_pmos w={4*wd} l=0.13u ng=1
+    as={4*wd*0.34e-6} ad={4*wd*0.34e-6} ps={2*(4*wd+0.34e-6)} pd={2*(4*wd+0.34e-6)}
XMC3 gate_n en_b VSS VSS sg13_lv_nmos w={wd} l=0.13u ng=1
+    as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*(wd+0.34e-6)} pd={2*(wd+0.34e-6)}
XMC4 gate_n lo_b VSS VSS sg13_lv_nmos w={wd} l=0.13u ng=1
+    as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*(wd+0.34e-6)} pd={2*(wd+0.34e-6)}

* ============================================================================
* Output legs
* ============================================================================
* Ron x C near 120 ps at ss_hot: about 4100 ohm um for the PMOS at 0.9 V
* and 1000 ohm um for the NMOS at 0 V

* VREFP leg
XMP plate gate_p vrefp VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}

* VREFN leg
XMN plate gate_n vrefn VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}

.ends plate_driver
