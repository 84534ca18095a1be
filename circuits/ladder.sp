* ----------------------------------------------------------------------------
* ladder.sp   rppd reference ladder, 32 segments
* ----------------------------------------------------------------------------

.subckt ladder ladp ladn
+ t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 VSS

* ---- segments ---------------------------------------------------------------
* 4u x 1.28u: 100 ohm at typical (257 ohm/sq plus heads), 3.2 kohm and
* 280 uA in all. At 12.8 kohm the taps were still 20 mV off 2 ns after the
* flash bottom plates switched onto them. 100 ohm segments settle them
* within the prepare phase.
XR1  n1   ladn VSS rppd w=4u l=1.28u b=0
XR2  n2   n1   VSS rppd w=4u l=1.28u b=0
XR3  t3   n2   VSS rppd w=4u l=1.28u b=0
XR4  t4   t3   VSS rppd w=4u l=1.28u b=0
XR5  t5   t4   VSS rppd w=4u l=1.28u b=0
XR6  t6   t5   VSS rppd w=4u l=1.28u b=0
XR7  t7   t6   VSS rppd w=4u l=1.28u b=0
XR8  n8   t7   VSS rppd w=4u l=1.28u b=0
XR9  t9   n8   VSS rppd w=4u l=1.28u b=0
XR10 t10  t9   VSS rppd w=4u l=1.28u b=0
XR11 t11  t10  VSS rppd w=4u l=1.28u b=0
XR12 t12  t11  VSS rppd w=4u l=1.28u b=0
XR13 t13  t12  VSS rppd w=4u l=1.28u b=0
XR14 t14  t13  VSS rppd w=4u l=1.28u b=0
XR15 t15  t14  VSS rppd w=4u l=1.28u b=0
XR16 t16  t15  VSS rppd w=4u l=1.28u b=0
XR17 t17  t16  VSS rppd w=4u l=1.28u b=0
XR18 t18  t17  VSS rppd w=4u l=1.28u b=0
XR19 t19  t18  VSS rppd w=4u l=1.28u b=0
XR20 t20  t19  VSS rppd w=4u l=1.28u b=0
XR21 t21  t20  VSS rppd w=4u l=1.28u b=0
XR22 t22  t21  VSS rppd w=4u l=1.28u b=0
XR23 t23  t22  VSS rppd w=4u l=1.28u b=0
XR24 t24  t23  VSS rppd w=4u l=1.28u b=0
XR25 t25  t24  VSS rppd w=4u l=1.28u b=0
XR26 t26  t25  VSS rppd w=4u l=1.28u b=0
XR27 t27  t26  VSS rppd w=4u l=1.28u b=0
XR28 t28  t27  VSS rppd w=4u l=1.28u b=0
XR29 t29  t28  VSS rppd w=4u l=1.28u b=0
XR30 n30  t29  VSS rppd w=4u l=1.28u b=0
XR31 n31  n30  VSS rppd w=4u l=1.28u b=0
XR32 ladp n31  VSS rppd w=4u l=1.28u b=0

* ---- VTOP ---------------------------------------------------------------------
* Port t8 is VTOP, the reset level of every top plate, and no flash reference
* uses tap 8. It hangs off the ladder through 5 kohm, so the charge that the top
* plates return at each reset settles on the capacitor and no longer shifts
* every tap for tens of ns. The P and N resets draw nearly opposite charge.
* 80u square (9.6 pF) holds an unbalanced 0.1 pC to 10 mV, and a VTOP error is
* common mode to every comparator.
XR33 n8   t8   VSS rppd w=1u l=19.2u b=0
XC1  t8   VSS  cap_cmim w=80u l=80u

.ends ladder
