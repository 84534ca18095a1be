* ----------------------------------------------------------------------------
* sample_switch.sp   input TG onto one bottom plate
* ----------------------------------------------------------------------------

* The NMOS gate is the side's bootstrapped rail, so its Ron barely moves with
* the input.
.subckt sample_switch in plate boot trk_b VDD VSS wn=2.4u wp=2.4u

* about 850 ohm um worst case at ss_cold with the PMOS: wn = 850 / (30 ps / C)
XMN in boot plate VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}

* wp = wn. When the rail falls, the NMOS overlap pulls the floating plates,
* and with them the open top plate, down by up to 0.3 V at high input. The
* PMOS turn-off charge grows with the input and cancels part of it, so the
* top plate stays off the ground-side leakage of the top switch at ff_hot.
* Half width left 2 LSB more error there.
XMP in trk_b plate VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}

.ends sample_switch
