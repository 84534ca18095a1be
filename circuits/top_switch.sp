* ----------------------------------------------------------------------------
* top_switch.sp   CDAC top plate reset to VTOP
* ----------------------------------------------------------------------------

* Opening this switch is the sampling instant. Its channel charge does not
* depend on the input because the top plate sits at VTOP, so it lands as an
* equal common-mode step on both sides.
.subckt top_switch top vtop trk_e VDD VSS

* 40u: about 50 ohm at ss_cold, 60 ps with the 1.1 pF plate
XM1 top trk_e vtop VSS sg13_lv_nmos w=40u l=0.13u ng=1
+   as=13.6p ad=13.6p ps=80.68u pd=80.68u

.ends top_switch
