* ----------------------------------------------------------------------------
* sel_driver.sp   SEL_H and SEL_L drivers from the sign's hold latch
* ----------------------------------------------------------------------------

* The held nets carry seven sel inverters, the S drivers and their wiring,
* about 110 fF each. Hung on the latch nodes themselves, behind the latch's
* three series PMOS, they slowed the flash's firing edge so much that the
* flash decided 0.2 ns later at ss_cold (design notes, section 3.14).
.subckt sel_driver held held_b sel_h sel_l VDD VSS

* 3u/1.5u: about 4 fF on each latch node
XMPH1   held_i  held    VDD    VDD    sg13_lv_pmos w=3u l=0.13u ng=1
+        as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNH1   held_i  held    VSS    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 12u/6u: about 40 ps into 110 fF at ss_cold
XMPH2   sel_h   held_i  VDD    VDD    sg13_lv_pmos w=12u l=0.13u ng=1
+        as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMNH2   sel_h   held_i  VSS    VSS    sg13_lv_nmos w=6u l=0.13u ng=1
+        as=2.04p ad=2.04p ps=12.68u pd=12.68u

XMPL1   heldb_i held_b  VDD    VDD    sg13_lv_pmos w=3u l=0.13u ng=1
+        as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNL1   heldb_i held_b  VSS    VSS    sg13_lv_nmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPL2   sel_l   heldb_i VDD    VDD    sg13_lv_pmos w=12u l=0.13u ng=1
+        as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMNL2   sel_l   heldb_i VSS    VSS    sg13_lv_nmos w=6u l=0.13u ng=1
+        as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends sel_driver
