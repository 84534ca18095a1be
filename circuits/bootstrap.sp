* ----------------------------------------------------------------------------
* bootstrap.sp   gate rail held VDD above its input
* ----------------------------------------------------------------------------

.subckt bootstrap src gate on VDD VSS

* ---- control inverter ------------------------------------------------------
* 4u/2u: drives 20u of discharge gates within about 50 ps
XMI1 on_b on VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
+    as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI2 on_b on VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
+    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- delayed release of the low plate ---------------------------------------
* M12 grounds the low plate only after the rail has fallen. Released with
* on_b, it pulls the input down through M11 while the TGs still conduct and
* deepens the dip of the floating plates by about 40 mV. The NOR keeps the
* turn-off of M12 fast at the start of track.
* 0.3u/1u long-channel pair: on_late trails on by about 250 ps at ff_hot
XMI3 on_late on_b VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
+    as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI4 on_late on_b VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
+    as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2u series PMOS and 1u NMOS: M12 gate within 50 ps
XMR1 release_mid on VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
+    as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2 release on_late release_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1
+    as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR3 release on VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 release on_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+    as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- boost capacitor -------------------------------------------------------
* 55u square, about 4.5 pF: the rail load is near 250 fF with the junctions,
* so the boost stays within 5% of VDD at ss and 6% at ff
XC1 top low cap_cmim w=55u l=55u

* 4u: recharges 4.5 pF within the hold, well on the boosted plate
XM3 top gate VDD top sg13_lv_pmos w=4u l=0.13u ng=1
+   as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4u: empties 4.5 pF well within the 34 ns hold
XM12 low release VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
+    as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- boost path ------------------------------------------------------------
* 6u: lifts the low plate with the input, Vgs stays at VDD
XM11 low gate src VSS sg13_lv_nmos w=6u l=0.13u ng=1
+    as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 10u: charges the rail load in about 100 ps
XM9 gate steer top top sg13_lv_pmos w=10u l=0.13u ng=1
+   as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M10 starts the loop from the grounded low plate. M10A then holds steer at
* the input, so M9 sees exactly VDD once the input passes VDD minus Vt.
* 1u each: steer carries only the gate of M9.
XM10 steer on low VSS sg13_lv_nmos w=1u l=0.13u ng=1
+    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10A steer gate low VSS sg13_lv_nmos w=1u l=0.13u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 steer gate top top sg13_lv_pmos w=1u l=0.13u ng=1
+   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Pull steer to VDD as soon as on falls. Without it M9 stays on while the
* rail discharges and drains the boost capacitor through M14 and M7.
* 2u: twice M10A, which holds steer low until the rail is down.
XM15 steer on VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
+    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- rail discharge --------------------------------------------------------
* M14 at VDD keeps the boosted rail off the drain of M7. 8u each: the rail
* is below threshold about 250 ps after on falls.
XM14 gate VDD mid VSS sg13_lv_nmos w=8u l=0.13u ng=1
+    as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7 mid on_b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1
+   as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends bootstrap
