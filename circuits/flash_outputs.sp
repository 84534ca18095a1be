* ----------------------------------------------------------------------------
* flash_outputs.sp   S enable and the flash's controller pins
* ----------------------------------------------------------------------------

* S moves with the first flash decision, so that S and the U capacitors
* move together. Near the sign threshold they move in opposite directions
* and the step nets to almost nothing (design notes, section 3.14).
.subckt flash_outputs sel_h sel_l outb1 outb2 outb3 outb4 outb5 outb6 outb7
+ u1 u2 u3 u4 u5 u6 u7 s_en sign therm1 therm2 therm3 therm4 therm5 therm6 therm7 VDD VSS

* ---- S enable, OR of the fourteen flash outputs -----------------------------
* out and out_b of each comparator stay low until it decides, and its U
* pair moves on them, so the OR follows the first U step by two gates.
* A rising output pulls its NOR down through one NMOS and the NAND output
* comes up through one PMOS, so the series stacks act only in track.
XMPA1   na1    u1     VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA2   na2    u2     na1    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA3   nor_a  u3     na2    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA1   nor_a  u1     VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA2   nor_a  u2     VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA3   nor_a  u3     VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMPB1   nb1    u4     VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB2   nb2    u5     nb1    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB3   nor_b  u6     nb2    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB1   nor_b  u4     VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB2   nor_b  u5     VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB3   nor_b  u6     VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMPC1   nc1    u7     VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC2   nc2    outb1  nc1    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC3   nor_c  outb2  nc2    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC1   nor_c  u7     VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC2   nor_c  outb1  VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC3   nor_c  outb2  VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMPD1   nd1    outb3  VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD2   nd2    outb4  nd1    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD3   nor_d  outb5  nd2    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND1   nor_d  outb3  VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND2   nor_d  outb4  VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND3   nor_d  outb5  VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMPE1   ne1    outb6  VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPE2   nor_e  outb7  ne1    VDD    sg13_lv_pmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNE1   nor_e  outb6  VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNE2   nor_e  outb7  VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 10u PMOS: the en inputs of both S drivers and their wiring, about 60 fF
XMPS1   s_en   nor_a  VDD    VDD    sg13_lv_pmos w=10u l=0.13u ng=1
+        as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPS2   s_en   nor_b  VDD    VDD    sg13_lv_pmos w=10u l=0.13u ng=1
+        as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPS3   s_en   nor_c  VDD    VDD    sg13_lv_pmos w=10u l=0.13u ng=1
+        as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPS4   s_en   nor_d  VDD    VDD    sg13_lv_pmos w=10u l=0.13u ng=1
+        as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPS5   s_en   nor_e  VDD    VDD    sg13_lv_pmos w=10u l=0.13u ng=1
+        as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 4u NMOS, five in series: s_en falls only in track, when every NOR is high
XMNS1   s_en   nor_a  ns1    VSS    sg13_lv_nmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNS2   ns1    nor_b  ns2    VSS    sg13_lv_nmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNS3   ns2    nor_c  ns3    VSS    sg13_lv_nmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNS4   ns3    nor_d  ns4    VSS    sg13_lv_nmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNS5   ns4    nor_e  VSS    VSS    sg13_lv_nmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- pin buffers ---------------------------------------------------------------
* The hold latches fire the flash and drive S and U, so the controller's
* pins hang on buffers.
* 1u/0.5u input: about 2 fF on a latch node
* 4u/2u output: the controller's input and 50 fF of wiring
XMPIS   sign_i sel_h  VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNIS   sign_i sel_h  VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPOS   sign   sign_i VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNOS   sign   sign_i VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the same input on sel_l, so that both nets of the sign's exclusive
* latch carry equal loads
XMPIL   sel_l_i sel_l VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNIL   sel_l_i sel_l VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMPI1   t1_i   u1     VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI1   t1_i   u1     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO1   therm1 t1_i   VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO1   therm1 t1_i   VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI2   t2_i   u2     VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI2   t2_i   u2     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO2   therm2 t2_i   VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO2   therm2 t2_i   VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI3   t3_i   u3     VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI3   t3_i   u3     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO3   therm3 t3_i   VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO3   therm3 t3_i   VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI4   t4_i   u4     VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI4   t4_i   u4     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO4   therm4 t4_i   VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO4   therm4 t4_i   VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI5   t5_i   u5     VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI5   t5_i   u5     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO5   therm5 t5_i   VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO5   therm5 t5_i   VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI6   t6_i   u6     VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI6   t6_i   u6     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO6   therm6 t6_i   VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO6   therm6 t6_i   VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI7   t7_i   u7     VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1
+        as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI7   t7_i   u7     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
+        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO7   therm7 t7_i   VDD    VDD    sg13_lv_pmos w=4u l=0.13u ng=1
+        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO7   therm7 t7_i   VSS    VSS    sg13_lv_nmos w=2u l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends flash_outputs
