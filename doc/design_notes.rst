.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==========================
logfoldsar design notes
==========================

Each entry is a failure met while the first-cut transistors were brought
up, with its cause and the fix that was taken. Figures are from schematic
simulations at the corner named.

1. Sampling network and CDAC
============================

1.1 Bootstrap rail stuck at 0.32 V after turn-off
   The steer node of the bootstrap stayed low after ``on`` fell, so the
   rail switch kept draining the boost capacitor. A PMOS pull-up on the
   steer node (M15) fixed it.

1.2 Bootstrap turn-off too slow
   The rail was still at 1.65 V 250 ps after ``on`` fell. A stronger
   input inverter (4u/2u) and 8u discharge devices fixed it.

1.3 Boost short of VDD
   With a 3 pF boost capacitor the rail was 7.8 % short of VIN + VDD. The
   capacitor was raised to 4.5 pF and the S input switch reduced from 17u
   to 14u, which leaves the rail within 5 % at ss and 6 % at ff.

1.4 Operating point of the sampling network
   Top plates and floating bottom plates have no DC path, so gmin and
   source stepping failed. The CDAC benches start in track with the top
   switches on. The channel benches are described in 4.1.

1.5 Top plate below ground at ff_hot
   With R..D moved to VCM at prepare while S and U float, the positive
   top plate fell to about -0.15 V. The open 40u top switch then leaked a
   few nA at ff_hot and the residue of a near full-scale input was off by
   7 LSB. A delayed release of the bootstrap's rail switch (7.0 to 5.2
   LSB) and TG PMOS as wide as the NMOS (to 4.1 LSB) helped. The fix is a
   timing change: R..D stay floating with S and U until the SAR phase
   starts (``dac_mid`` from the clock gating), which leaves a residue
   error of 1.3 LSB at ff_hot (``cdac_settle``, schematic).

1.6 Comparator load in the settling bench
   The first ``cdac_settle`` loaded the top plates with 30 fF standing in
   for the SAR comparator and checked the final values against a typed
   top-plate share of 512/532. The comparator's input pair loads each top
   plate with about 0.27 pF, so the bench now carries the comparator
   itself and takes the share (0.80 at ss_hot) from the B4 step. Settling
   at ss_hot is 1.71 ns with it (``signoff sim`` at ss_hot, schematic).

1.7 First conversion after reset
   The controller reset left the channel in track, so the bootstraps had
   never been precharged and the bottom plates sat near 0.2 V instead of
   VIN. The reset state now opens every switch (TRACK low), and track
   starts on the falling edge before the first conversion.

2. SAR comparator
=================

2.1 Wide single-finger PMOS
   With ng = 1 and W above about 16u the model's Vsg rose with width.
   Every wide device is drawn with fingers of 8u or less.

2.2 Tail current after enable
   The first tail current after enable was 319 uA against 190 uA settled,
   from the Cgd kick of the enable switch into the mirror gate. 2 pF of
   cap_cmim on the mirror gate brought it to 7 % above settled.

2.3 StrongARM too slow at ss_cold
   A PMOS-input StrongARM took 0.95 ns at ss_cold against the 0.7 ns
   budget, because its outputs regenerate up from VSS and wait for an
   NMOS threshold at 1.08 V. A double-tail latch decides in 0.635 ns.

2.4 Latch offset
   With a clocked second stage, that stage regenerated on its own
   mismatch before the first stage had integrated, about 17 mV of offset
   sigma. Gating its NMOS feet from the first-stage outputs brought it to
   0.73 mV (8 samples at ss_cold).

2.5 IBIAS mirror in weak inversion
   A 2u/1u diode ran in weak inversion and mirrored 10.8 uA for 10 uA. A
   1u/4u pair keeps the diode's Vgs near the mirror's Vds.

2.6 Missed SAR decision
   A SAR decision that had not arrived by the fall of its clock left its
   bit latch closed and empty, so its capacitor stayed at VCM while the
   code counted the bit as 0. For R that is 32 LSB off. The controller now
   registers a missed bit on that falling edge and drives its capacitor
   down, which is what the code counts, and the latch stays closed to a
   later decision.

3. Folding flash
================

3.1 Unselected input pair on a shared latch
   With both input pairs on one StrongARM, the unselected pair, its gate
   near 0 V, drew charge from the shared drains into its own floating tail
   and moved the threshold by tens of mV. Each set now has its own
   StrongARM, and the two share the hold latch.

3.2 Drain-switch firing
   Firing a set by switching its drains with an always-on tail lost the
   input in the charge dump, about 45 mV of offset sigma. It was dropped.

3.3 Tail kick on a weakly held bottom plate
   A reference tap in the 0.42 to 0.66 V band left the P bottom plate
   nearly floating at ss_cold, so the firing tail's kick landed on one side
   and reversed decisions 6 to 56 mV from the threshold. Each bottom plate
   now reaches its tap through a plain TG and, 0.2 ns later, through an
   NMOS boosted VDD above the tap, so both plates of a pair see the same
   switch. A 1 uA keeper holds each tail near the pair threshold in reset.

3.4 Reference switches opened before firing
   Opening the reference switches ahead of the decision let charge
   injection move the floating bottom plates by up to 0.2 V. The switches
   stay closed through the decision.

3.5 Ladder too slow
   With 12.8 kOhm the taps were still about 20 mV off 2 ns after the flash
   bottom plates switched onto them. The ladder is 3.2 kOhm (280 uA, about
   250 uW), which costs power against the 65 uW line of the budget but
   keeps the channel within the 1.0 mW limit (``conversion`` at tt).

3.6 VTOP decoupling on tap 8
   With the decoupling capacitor right on tap 8 the top-plate reset charge
   shifted every tap by 8 to 15 mV for tens of ns. VTOP is now fed from
   tap 8 through 5 kOhm of rppd, and no flash reference uses tap 8.

3.7 Sign decision lost in the SAR phase
   The sign detector's outputs return low with its clock, which left the
   S plates floating through the SAR phase (a 70 mV drift of the S plate
   over 25 ns at tt) and raced the controller's capture on the same
   falling edge. A NOR hold latch, cleared by ``hold`` at the next track,
   now keeps the decision for the S drivers and the controller.

3.8 Booster and delay overshoot
   A slow inverter's output overshot the rails by 0.65 V at ff_hot through
   its gate-drain capacitance (fixed with 10 fF on the node), and the
   booster's low plate dipped to -0.25 V (fixed with a 3u pull-up and
   20 fF to ground).

3.9 Flash decision at ss_cold
   ``Vtn + |Vtp|`` exceeds 1.08 V at ss_cold, so the latches regenerate in
   weak inversion: the sign takes about 1.1 ns and a flash decision about
   1.0 ns against 0.5 ns each in the budget. This is still open.

3.10 Late flash decisions at ss_cold
   With SEL_H and SEL_L taken from the sign detector's own outputs, which
   fall with the sign clock at 10 ns, the flash comparators were reset
   before a late sign had let them decide: the input at -4.3 LSB converted
   192 LSB low at ss_cold (``conversion``, first full run). SEL_H and SEL_L
   are now the held decision. The sign to flash delay then reached 2.9 ns
   at ss_cold, past the falling edge at 10 ns on which the controller read
   the flash, and four inputs lost 64 to 448 LSB. The controller now reads
   the flash on the rising edge at 12 ns that starts the SAR phase, and the
   tester frame moves on rising edges.

3.11 Double-tail flash latches with deadlines (simulated, not taken)
   The sign detector and the flash sets were redrawn as double-tail
   latches that hold their own decision, so the two outputs of a decision
   can never both be high, with a shared flash timing block that gives
   the sign its deadline at the fall of ``sclk`` and the flash its
   deadline at least 0.5 ns before the THERM read, and pushes an
   undecided latch to its default. In schematic runs the sign clock to
   flash output at ss_cold came to 1.22 ns for large inputs and 1.76 ns
   for 7.5 mV each (2.9 ns here, 1.1 ns in the budget), an input of
   exactly 0 V converted to 511 or 512 at every corner, and the flash
   overstress fell to 0.09 to 0.13 V with the lowest top plate at
   -0.30 V. It was not taken into the channel, for three reasons. With
   seven comparators on the ladder the taps had not recovered when the
   faster flash fired, so the thresholds sat up to 10.5 mV low at ss_cold
   (flash_mc without mismatch). On the bootstrap block at the channel's
   track and integration, one mismatch sample of flash_mc cost about
   20 CPU minutes, so the 30-sample rows could not be rerun. The deadline
   runs cost about 55 CPU minutes a corner. The flash must fire later, or
   the boosters must take their charge from elsewhere than the taps,
   before it can replace the present flash.

3.12 Sign decision without a deadline
   A held input of exactly 0 V at ss_cold left the sign detector
   metastable, because the schematic is symmetric and a transient has no
   noise. The StrongARM never resolved while sclk was high, the hold latch
   was never set, no flash comparator fired and the controller registered
   64 against 512. The two NOR latches of held and held_b were also
   independent, so a partial or late decision could set both, and then S
   and every U contribute nothing (about 960 against 512).

   The decision is now frozen at the fall of sclk, with no new port on
   ``sign_comparator``. The hold latch is one exclusive NOR latch (held
   and held_b each hold the other low), so the first side to set locks
   out the other. The raw outputs reach the latch only while sclk is high.
   A small latch armed by sclk and cleared in track raises a default at
   the fall of sclk, which sets held (the positive sign) unless held_b is
   already set. The flash, the S drivers and the controller read only
   held and held_b, as before.

   The table gives sclk to held and held_b with 20 mV of input on the
   comparator-alone deck of ``benches/sign_deadline.py`` (90 fF on each
   held net, schematic). The former latch was run on the same deck and
   header outside signoff.

   ==========  ================  ================  ================  ================
   Corner      held, before      held, after       held_b, before    held_b, after
   ==========  ================  ================  ================  ================
   tt          779.5 ps          779.3 ps          777.8 ps          770.7 ps
   ss_cold     1382.8 ps         1378.3 ps         1380.2 ps         1364.2 ps
   ==========  ================  ================  ================  ================

   The raw outputs now carry the wider set gates and cross VDD/2 8 to
   13 ps later than before (505.7 against 497.4 ps at tt), which the
   shorter latch path more than takes back. The default reaches held
   about 540 ps after the fall at ss_cold and 360 ps at tt.

   The band around the sign threshold inside which the raw decision
   misses the fall of sclk follows from the regeneration time constant
   measured by ``sign_deadline`` (decision 2 ns after the rise of sclk).
   At tt the extrapolated band lies far below the transient's resolution
   and the comparator's systematic offset, so 0 V is decided there by the
   comparator's small asymmetry.

   ========  ==================  ========================
   Corner    Time constant (ps)  Band, either side (uV)
   ========  ==================  ========================
   tt        58.3                9e-8
   ss_cold   173.4               45.5
   ========  ==================  ========================

   A raw decision must cross VDD/2 about 100 to 150 ps before the fall to
   set the latch, because the sign buffer and the set gate follow it. A
   later one is replaced by the default. On the comparator-alone deck at
   ss_cold, -0.12 mV (raw decision 153 ps before the fall) set held_b and
   -0.08 mV (97 ps before) took the default, so the sign takes its default
   within about 0.1 mV of the threshold there. The redundancy covers a
   wrong sign up to about 112 mV. In ``sign_deadline`` every conversion
   stayed within 1 LSB and held and held_b were never both above VDD/2
   (run records, section 5).

3.13 Input to reference handover at full scale (third attempt, taken)
   At full scale ``flash_stress`` showed three sources of gate voltage
   beyond VDD rather than one, and a fourth mechanism set the lowest top
   plate. At the start of track a bottom plate stepped about 0.8 V from
   its tap to the input in about 60 ps, and the 0.5u top switch let its
   top plate fall to -0.19 V while ``trk_e`` was high, which was the
   largest figure at tt. When the bootstrap rail fell after sampling,
   each floating bottom plate sampled at 0 V was kicked about 0.14 V
   below ground with VDD on the gate of its reference PMOS. At the end
   of prepare the booster pull-downs, driven from ``boost_b``, pulled
   ``steer`` down with the low plate while the boost capacitor was still
   charged (0.18 V beyond VDD at ss_cold). The lowest top plate came
   later, when the falling bottom plate of a pair reached its tap ahead
   of the rising one. The plain TG was only a runt pulse at ss_cold, and
   the boosted NMOS pulls a low tap much faster than a high one.

   The following changes were made to the comparator:

   * The input NMOS of the samplers take the bootstrap rail through
     about 5 kOhm of rppd into 20 fF, so their gates fall 0.13 to 0.2 ns
     behind the rail. The sampling instant stays the opening of the top
     switches. A plate sampled at 0 V is now still driven when its TG
     closes, and the bottom-plate step at the start of track is slower.
   * The TG closes at ``prep`` and opens at ``later``, a second weak
     delay after ``late``, so it overlaps the rise of the boosted NMOS.
     Its PMOS closes first (``conn_b`` = NAND(``prep``, ``later_b``))
     and its NMOS 0.12 to 0.24 ns later through a slow inverter, so the
     rising plate of a pair starts ahead of the falling one.
   * The booster pull-downs take ``release``, one gate after ``boost``.
     An NMOS gated by the boosted gate holds ``steer`` at the low plate,
     and the low-plate capacitor is 38 fF instead of 20 fF.
   * The top-plate clamp devices are 2u instead of 1u, and the pull-ups
     of the hold latch inverters and of ``yp`` and ``yn`` are twice as
     wide.

   The table below gives both rows before and after the change
   (``flash_stress``, schematic, ``signoff sim`` at each corner).

   =========  ====================  ====================  =================  =================
   Corner     Overstress before     Overstress after      Top plate before   Top plate after
   =========  ====================  ====================  =================  =================
   tt         0.193 V               0.092 V               -0.334 V           -0.230 V
   ss_cold    0.178 V               0.101 V               -0.366 V           -0.279 V
   ss_hot     0.188 V               0.084 V               -0.333 V           -0.224 V
   ff_hot     0.160 V               0.091 V               -0.273 V           -0.177 V
   =========  ====================  ====================  =================  =================

   At the six crossed corners of ``make crossed`` (``flash_stress`` only)
   the overstress came to 0.082 to 0.103 V and the lowest top plate to
   -0.172 to -0.267 V.

   Comparator 4's direct threshold was taken from ``flash_direct`` on one
   set of fixed phase edges (``trk_e`` from 0 to 6 ns, the sign clock
   from 8 to 10 ns, the read at 12 ns) with 0.12 mV steps. It moved by
   one step of the search, as the table below shows.

   =========  ==========  ==========
   Corner     Before      After
   =========  ==========  ==========
   tt         394.75 mV   394.63 mV
   ss_cold    393.93 mV   394.04 mV
   =========  ==========  ==========

   The change was taken because it improves both rows at every corner
   and meets ``flash_top_plate`` at the four corners and the six crossed
   corners. ``flash_overstress`` is still missed. Its floor is set by the bench
   itself, because the inverter pairs that drive ``trk_e``, ``trk_b``,
   ``prep``, ``hold`` and the select lines overshoot VDD by 0.05 V
   (ff_hot) to 0.09 V (ss_cold) on their own edges, and those nets are
   gates of the comparator. Above that floor, the hold latch, the output
   NAND, the booster's ``steer`` devices and the reference PMOS each add
   up to about 0.04 V.

   The bootstrap rails now also carry seven comparators' 20 fF through
   5 kOhm each. With two comparators on the rail in ``flash_stress`` the
   boost fell by about 19 mV at tt. The conversion at tt
   (``signoff sim``, schematic) still gave codes within 1 LSB of ideal at
   all eight inputs, at 755 uW. The sampler bench and the model's sampler
   run carry no flash load on the rail, and the held inputs of the
   conversion bench do not show a tracking error, so the effect of the
   seven comparators' load on the CDAC switches was not measured. It is
   open in ``signoff/pending`` (``boot_rail_load``).

3.14 S step ahead of the U steps near the sign threshold
   Held inputs 2.5 and 3.5 LSB from the sign threshold converted 3 to
   4 LSB off at ss_cold and at ss_hot (codes 511 and 512 for inputs whose
   ideal codes are 514, 515, 509 and 508). The bench's inputs, 4.3 LSB
   from each threshold, had passed with little margin. Near the sign
   threshold the SAR's R decision lies at the sign threshold too, and no
   step after R is redundant. S was driven as soon as the sign was held
   (``sign_ready``), and the U capacitors only when their own comparators
   had decided, 0.5 to 0.7 ns later. S and the U capacitors move in
   opposite directions there, so the top-plate difference swung by about
   290 mV toward the wrong side for that time. At ss_cold that swing
   ended at 11.2 ns, and the SAR preamplifier still carried it at 12.13 ns
   (106 mV at its output against about -13 mV for the settled residue),
   so R was decided on the wrong side. With one ``sg13g2_inv_1`` and
   30 fF on each core output, the last flash decision at ss_hot came
   0.23 ns later as well, because SIGN and THERM were the hold latches'
   own nodes.

   Each run below is one transient of two to four conversions of the
   whole channel at ss_cold unless another corner is named (schematic with
   the extracted CDAC, the conversion bench's deck with 30 fF on each core
   output unless said), run outside signoff on signoff's corner header.
   Inputs are in LSB from zero.

   * First attempt: S enabled by the first flash decision (OR of the
     seven readies) and buffers from the hold latches to SIGN and THERM.
     The inputs of +-2.5 and +-3.5 LSB converted exactly at ss_cold and
     at ss_hot. So did +-61.5 and +-66.5 LSB at ss_cold, where R's
     threshold lies halfway between T1 and T2, as on the former
     circuits. The S enable came 160 ps after the first ready, through a
     4u NAND into both S drivers.
   * Second attempt, taken: the same with a 10u NAND. The S enable came
     136 ps after the first ready, and +-2.5, +61.5 and -66.5 LSB
     converted exactly at ss_cold.
   * Doubling the PMOS legs of the S and U drivers on top of that
     (``wp`` 36u and 5.2u) put +61.5 LSB 3 LSB high and was not taken.
   * Third attempt, simulated and taken out: the sign detector's hold
     latch drove the held nets (about 110 fF, which the latch's three
     series PMOS charge slowly) through 12u/6u inverters. The flash
     decided 0.2 ns earlier at ss_cold, +-2.5, +61.5 and -66.5 LSB
     converted exactly, and at +-445.5 and +-450.5 LSB, where R's
     threshold lies halfway between T7 and full scale, -445.5 LSB
     converted 1 LSB high, as on the former circuits. On the faster SEL
     edge the flash fired before the taps had settled as far, and
     comparator 4's positive threshold moved by -1.9, -1.4 and -1.1 mV
     in three samples of ``flash_mc`` at ss_cold. In ``.ci/run`` on a
     fresh clone of 8d3d5e8, stopped after ``flash_mc``, the sigma of
     that threshold over the first 28 of the 30 samples came to 8.21 mV
     against the limit of 8 mV, where the former circuits gave 7.87 mV
     over 30, so the drivers were taken out.

   Drawn inside ``sign_comparator`` first, the drivers had also changed
   the mismatch bench's samples, because that bench instantiates the sign
   detector ahead of the seven flash comparators and every device takes
   its mismatch draw in deck order. Comparator 4's positive threshold then
   moved by -0.5, -3.8 and +5.5 mV in three samples while the sign
   detector's stayed. A circuit change ahead of the flash comparators in
   that deck changes the draws of every sample.

   * Fourth attempt, taken: each U pair moves on its comparator's out and
     out_b, which stay low until it decides, and no longer on its ready,
     which follows them by two gates (0.34 ns at ss_cold). The plate
     driver takes hi and lo for its former up input, with en tied high
     for U. S is enabled by the OR of the fourteen outputs instead of the
     seven readies. These runs used the conversion bench's deck as it is
     now (one inverter and 50 fF on each core output). In the run of the
     second attempt the top-plate
     difference at R for +-2.5 LSB lay 9.4 to 10.4 mV from its value just
     before R's own step at ss_cold; with these two changes it lay 2.9 to
     3.1 mV (U steps 0.3 ns and S 0.25 ns earlier), and at ss_hot 0.4 to
     0.5 mV. The twelve held inputs of the bench
     converted within 1 LSB at every corner, as before.
   * Widening S's VREFP leg from 18u to 27u on top of that, its decode
     unchanged, left 34 mV at R at ss_cold and put +61.5 LSB 3 LSB high.
     The S plate rose more slowly than with 18u and stopped 15 mV short of
     VREFP at 12.9 ns; the cause was not found, and it was not taken.

   The flash hold latches are not exclusive, so a U pair whose out and
   out_b were both high would have turned on both legs of its drivers
   between VREFP and VREFN. The plate driver's NAND takes lo_b as a third
   input, so that the VREFP leg lets go and the plate takes VREFN. The
   series NMOS stack of three slows the VREFP leg's gate: in the same
   runs the step left at R for +-2.5 and +-3.5 LSB came to 2.6 to
   3.7 mV at ss_cold and 0.5 to 0.6 mV at ss_hot, and the held inputs
   converted as before. So did +-61.5 and +-66.5 LSB at ss_cold (exact)
   and +-445.5 and +-450.5 LSB (-445.5 LSB 1 LSB high, as on the former
   circuits). Every gate that the S drivers put on SEL_H and SEL_L keeps
   its width, so ``flash_edges`` and ``flash_mc`` are unchanged.

   The step at R has not settled at ss_cold. In the CI runs of 23d9b83
   and 4c5dfdb the conversion bench left 2.4 to 3.9 mV at R at ss_cold
   for the inputs 2.5 to 4.3 LSB from the sign threshold, and up to
   0.7 mV at ss_hot.
   3.9 mV at the top plates is 5.3 mV, or 3 LSB, at the input through the
   array's top-plate share of 0.728 (``cdac_settle`` at ss_hot), over the
   5 mV that the flash error budget gives a step still settling
   (architecture, section 6). The leftover lies on the side of the
   settled residue for these inputs, so it pushes R toward the right
   decision. What is left is the
   sign decision itself (1.3 ns from the sign clock at ss_cold for an
   input 2.5 LSB from the threshold), its hold latch (0.4 ns), the flash
   decision (0.8 ns) and the S plate's VREFP leg, whose time constant is
   about 0.3 ns at ss_cold. The SEL edge sets the flash thresholds that
   ``flash_mc`` measures, with 0.08 mV left against its limit (third
   attempt), so the sign path was not made faster. The conversion bench
   prints the step left at R for every held input (``step_left_at_r_mv``,
   the top-plate difference at R less the same just before R's own
   step), and ``signoff/pending`` (``flash_timing``) gives its figures.
   ``make sign_deadline`` and ``make sar_deadline`` on these circuits
   kept every conversion within 1 LSB (run records, sections 3 and 5).

   The conversion bench now converts these four inputs at every corner,
   and every channel deck loads SIGN, THERM[7:1], CMP_P, CMP_N and
   CMP_READY with one ``sg13g2_inv_1`` and 50 fF. The routed controller
   puts 1.4 to 5.7 fF of cell inputs and up to 13.6 fF of its own wiring
   on such a port (``make flow``, slow corner), and about 200 um of wire
   from the core adds 34.6 fF. The model moves S with the first flash
   decision too.

4. Channel benches
==================

4.1 Operating point of the whole channel
   Gmin and source stepping failed on the floating plates, the bootstraps
   and the latches. With ``uic`` instead, the SAR preamplifier's 2 pF
   mirror decoupling started at VDD and took about 100 ns to charge from
   10 uA, so the preamplifier was off for the whole conversion. The
   channel benches use ``.option rshunt=1e10`` (10 GOhm from every node to
   ground), with which the operating point converges.

4.2 Tester-mode threshold below the comparator-alone threshold
   In tester mode on the whole channel, comparator 4's positive threshold
   was 389.94 mV at tt, 5.16 mV below the 395.10 mV that the same
   comparator gave on its own bench (``threshold`` in the CI run of the
   first channel), and more than 6 mV below it at ss_hot. Short runs at
   tt on the schematic, one change at a time on the comparator-alone
   bench, gave these thresholds:

   ==================================================  ==============
   Comparator-alone bench at tt                        Threshold (mV)
   ==================================================  ==============
   as it was (SEL from 2.6 to 5.0 ns after sampling)   395.13
   SEL held until after the read                       395.13
   six more comparators and one bootstrap a side       395.07
   prepare and SEL at the channel's delays             394.78
   both of the above                                   392.96
   channel in tester mode (CI run)                     390.50
   ==================================================  ==============

   The SEL pulse and the single load were not the cause on their own.
   The bottom plates of all 28 flash samplers move from the input to
   their taps at prepare, and the ladder taps then dip by up to 40 mV.
   In the channel prepare comes 0.67 ns after the sampling instant (0.3 ns
   on the alone bench) and the sign fires the flash 2.4 ns after it, when
   t23 - t9 is still 3 to 4 mV short (probe of the channel at 392 mV, tt).
   The comparator's threshold in the channel includes that settling, and
   the alone bench, with one load on its ladder and earlier edges, did
   not see it. Two circuit changes were tried at tt and not taken. A VTOP
   divider of its own across LADP and LADN, so that the top plates'
   reset charge no longer flows through the ladder, moved the channel's
   tap difference at sampling by 0.55 mV only. With it, a smaller
   booster capacitor (7 um square) left the dip as it was and raised the
   alone threshold by 3.05 mV.

   The direct bench (``benches/flash_direct.py``) is now the folding flash
   (``circuits/folding_flash.sp``: sign detector and seven comparators) on
   its own ladder with the real bootstraps. Its phases come from bench
   sources whose edges replay those of a tester-mode conversion of the
   channel at the nominal threshold, at the same corner, and THERM[4] is
   read at the controller's read instant with the default 0. With it
   the tester-mode threshold came 1.78 mV below the direct one at tt
   (390.50 against 392.29 mV) and 1.78 mV above it at ss_hot (387.15
   against 385.37 mV), against 3 mV (``signoff sim`` of ``threshold``,
   schematic with the extracted CDAC, before the bridge delays of
   section 7 were set). The direct threshold lies 1.5 mV (tt) to 8.4 mV
   (ss_hot) below nominal from the tap settling. ``flash_mc`` still fires
   its comparators on its own edges, so that shift is not yet in
   ``flash_in_range``.

   With the phase latches (7.7), the sign deadline (3.12) and the flash
   handover (3.13) together, the tester-mode threshold came 0.28 mV from
   the direct one at tt, 1.59 mV at ss_cold and 0.84 mV at ff_hot, but
   more than 6 mV above it at ss_hot, outside the bench's bracket, so
   that the bench stops without a figure there (``signoff sim`` of
   ``threshold`` at each corner, schematic with the extracted CDAC). The
   direct threshold at ss_hot fell from 385.37 to 382.44 mV and the
   tester-mode one rose above 388.44 mV. Which of the three changes moved
   them was not run apart, so the cause is still open.

4.3 Power of the first conversion after reset
   With four conversions a transient, a first conversion after reset
   reads 740 to 745 uW at tt and the ones that follow it 714 to 731 uW
   (CI run),
   because the bootstraps and the reference decoupling start from their
   operating point. The bench averages all eight conversions, six of
   which follow another conversion as in operation.

4.4 Shortcuts of the mismatch bench
   ``flash_mc`` fed the flash samplers' gate rails from a bench source
   (the input plus VDD through 200 Ohm) with 1.5 ns of track, integrated
   trapezoidally at reltol 1e-3. One sample without mismatch at ss_cold
   (the sign and flash comparators before sections 3.12 and 3.13) was run
   four ways by a script outside the repository that calls the bench's own
   search on the schematic, each with the bench's 9-step search of every threshold (0.27
   mV steps). The table gives the largest threshold difference against the
   bootstrap block with the channel's 6 ns of track and gear at reltol
   1e-4, whose thresholds all lay within 0.68 mV of nominal.

   ========================================  ===================  ==========
   Rails, track, integration                 Largest difference   CPU (s)
   ========================================  ===================  ==========
   block, 6 ns, gear, reltol 1e-4            reference            1135
   bench source, 1.5 ns, trapezoidal, 1e-3   +8.48 mV (c7_pos)    370
   block, 1.5 ns, trapezoidal, 1e-3          -43.2 mV (c3_neg)    485
   block, 6 ns, trapezoidal, 1e-3            -0.27 mV (c3_pos)    474
   ========================================  ===================  ==========

   The short track did not let the bootstraps and the bottom plates
   settle, so the bench's own systematic errors of up to 8.5 mV were
   counted in ``flash_in_range``. The bench now takes its rails from the
   bootstrap block with 6 ns of track and keeps the trapezoidal
   integration, which stays within one step of the reference.
   On the comparators of sections 3.12 and 3.13 the same comparison
   again gave at most 0.27 mV (c2_neg), at 1187 and 544 s of CPU.

4.5 Mismatch bench on the channel's edges
   ``flash_mc`` fired its comparators on edges of its own (prepare
   0.3 ns and SEL 2.6 ns after sampling), so the tap settling of
   section 4.2 was not in ``flash_in_range``, and a sample took 477 to
   637 s of CPU in nine or ten fresh ngspice sessions. A sample now
   starts with a block run of the clock gating and the sign detector
   (``benches/flash_edges.py``): the bench clock, the controller's
   phases at 1.25 ns from the clock as in the channel decks, an input at
   comparator 4's threshold, and every gated net loaded with the core's
   wire capacitor and lumped gates of the widths that the channel hangs
   on it. Its edges at VDD/2 and the rise of the held sign (SEL) are
   replayed into the flash deck through the bench's inverter drivers.
   Against one tester-mode transient of the channel (schematic CDAC,
   gear at reltol 1e-3 with xtrtol 7) the block run's edges lay within
   25 ps at ss_cold and 11 ps at tt, and its SEL 3.6 ps (ss_cold) and
   37 ps (tt) late. The cause of the difference at tt was not found, and
   the bench runs at ss_cold only.

   Every run of a sample now shares one ngspice session driven through a
   pipe (``alter`` of the input sources, then ``tran``), so the deck is
   parsed once and keeps its mismatch draw. The device order of the deck
   is that of the earlier bench, so each seed draws the same mismatch as
   before. The search is the nine-step bisection over the same spans,
   started on the middle half of each span with eight steps
   (``measure.bisect.bisect_inside_out``). That keeps the grid of
   0.273 mV, and a threshold beyond the middle half goes on in its outer
   quarter, so the result equals the nine-step bisection with one run
   fewer.

   Three seeds at ss_cold (``signoff sim signoff/logfoldsar.toml
   flash_mc --corner ss_cold --samples 3``, schematic) were run four ways
   on a machine loaded with about 20 other simulations. The table gives
   the CPU of a sample and the largest threshold difference against the
   nine-step bisection on the channel's edges.

   ==============================================  ===========  ==========================
   Edges, sessions, search                         CPU (s)      Largest difference
   ==============================================  ===========  ==========================
   own edges, a session a step, nine steps         474 to 527   see the next table
   channel's edges, one session, nine steps        534 to 589   reference
   channel's edges, one session, interpolated      371 to 624   0.563 mV (c5_pos, seed 1)
   channel's edges, one session, middle half       402 to 446   none (0.0005 mV, printing)
   ==============================================  ===========  ==========================

   The reference runs also measured the latch differentials at 15
   instants after firing, which costs some of their CPU.

   The interpolated search estimated each threshold from the latch
   differentials of two pairs of runs and confirmed it with a decision
   0.125 mV either side. It was not taken. The zero of every latch
   differential moves by 1 to 10 mV during the first 0.5 ns of
   regeneration and settles on the decision threshold only within about
   2 mV of it, so a coarse pair of runs was needed before the fine one,
   and failed confirmations cost up to five more runs. On seed 1
   comparator 3's positive set decided both ways at the same input in two
   runs in which only the other comparators' inputs differed, which was
   reproduced in a fresh session, so the comparators couple through the
   shared ladder and controls by a few tenths of a mV.

   The channel's edges move every flash threshold towards zero, as in
   section 4.2. The table gives the mean over the three seeds of the
   threshold on the channel's edges less the threshold on the bench's own
   edges (mV). The sign moves by less than 0.01 mV and the SAR offset by
   -0.08 mV.

   ==========  ========  ========
   Comparator  Positive  Negative
   ==========  ========  ========
   1           -1.19     +1.18
   2           -3.28     +3.46
   3           -4.38     +5.01
   4           -6.47     +6.20
   5           -7.29     +6.56
   6           -5.92     +5.56
   7           -4.10     +4.01
   ==========  ========  ========

   ``range_used_pct`` of the three seeds went from 20.5, 23.9 and 23.7 %
   to 24.5, 23.7 and 30.1 %.

   Two other ways to shorten a run were tried on the same three seeds and
   not taken. A maximum step of 100 ps in place of 50 ps moved 13 or 14
   thresholds of each seed, by up to 1.9 mV (comparator 3's positive set,
   seed 1), and saved no CPU (425 to 474 s against 402 to 446 s). A
   maximum step of 200 ps had flipped decisions 0.14 mV from the
   thresholds of seed 1 already.

5. Simulator traps
==================

5.1 Inline comments
   ``*`` after a device line is not a comment in ngspice. Inline comments
   use ``$``.

5.2 Control language
   ``>`` inside ``let`` is output redirection (``gt`` is used), ``.param``
   values are not visible inside ``.control``, ``max(a, b)`` is not a
   two-argument function, and a vector named like a node (``top_p``)
   hides ``v(top_p)`` in ``meas``.

5.3 Supply current at the operating point
   The SR latch settles midway at the operating point and draws 64 uA, so
   idle currents are read from a transient or from device currents.

5.4 Tolerances of the channel transient
   One conversion of sign+4.3 at tt (schematic) was first rerun with
   looser settings, against 489 CPU seconds at gear, reltol=1e-4 and the
   50 ps maximum step. The CPU time of one deck varies by up to 15% from
   run to run on the shared machine.

   ==================  ========  ===========  ==================
   Setting             CPU (s)   Power (uW)   Sign to flash (ns)
   ==================  ========  ===========  ==================
   as used             489       731.913      1.59330
   trtol=10            500       731.913      1.59330
   itl4=40             494       731.825      1.59330
   abstol=1e-10        462       731.876      1.59426
   vntol=1e-5          480       732.771      1.59323
   maximum step 200p   476       731.845      1.59438
   reltol=1e-3         277       732.425      1.57429
   ==================  ========  ===========  ==================

   The trtol row measured nothing. Every channel log prints "Reducing
   trtol to 1 for xspice 'A' devices", and ngspice then ignores
   ``.option trtol``, so that run repeated the first. Only ``set xtrtol``
   in the control block raises it (the log then reads "Override trtol to
   7"). One conversion of +T3+4.3 LSB at tt (schematic with the extracted
   CDAC, one run each, side by side on a loaded machine) gave the CPU
   below as a share of the 402.7 s of gear at reltol 1e-4. Every run gave
   code 676, and the top-plate difference before each comparison moved
   by at most 4.2 uV. KLU left 87 nodes in the other state at the
   operating point and is not used.

   ==================================  ===========  =================
   Setting                             CPU share    Newton iterations
   ==================================  ===========  =================
   gear, reltol 1e-4                   1            21,532
   gear, reltol 1e-3                   0.51         11,106
   trapezoidal, reltol 1e-4            0.80         16,992
   gear, reltol 1e-4, xtrtol 7         0.68         13,090
   gear, reltol 1e-3, xtrtol 7         0.37         6,471
   trapezoidal, reltol 1e-3, xtrtol 7  0.54         10,192
   KLU                                 0.91         20,569
   ==================================  ===========  =================

   The held inputs decide far from every deadline, so a setting was
   validated on four things at every corner against gear at reltol 1e-4
   (the reference, which the CI run of e493202 used): the codes of the
   eight held inputs, the top-plate difference just before each of the
   56 comparisons of the conversion bench, the tester-mode threshold,
   and at ss_cold the cases of ``make sign_deadline`` and ``make
   sar_deadline``. The reference runs used the tree of c4634de, whose
   circuits are those of e493202, and every run was a ``signoff sim`` of
   the bench on the schematic with the extracted CDAC. The plate
   difference was compared with ``python3 -m measure.compare`` on the
   two conversion folders of each corner. The tester-mode decisions of
   the reference were made by a script outside the repository that calls
   the threshold bench's own ``tester_decision`` with the reference
   setting, at the inputs named below.

   Gear at reltol 1e-3 with xtrtol 7 kept every code and every plate.
   The table gives the codes of both settings, which are the same, the
   largest change of the plate difference before a comparison, and the
   simulator CPU of the conversion bench with the model's block runs.
   Both settings ran with 15 to 25 simulations on the 8 cores.

   ========  =======================================  ==============  ================
   Corner    Codes, both settings                     Plate change    CPU (s), ref/new
   ========  =======================================  ==============  ================
   tt        507 516 540 548 284 292 923 931          16.0 uV         4486 / 1469
   ss_hot    507 516 540 548 284 292 923 931          17.2 uV         4003 / 1271
   ss_cold   507 516 540 547 284 292 923 931          22.1 uV         4448 / 1349
   ff_hot    507 516 540 547 284 292 923 931          4.3 uV          4038 / 1367
   ========  =======================================  ==============  ================

   The inputs are sign-4.3, sign+4.3, +T1-4.3, +T1+4.3, -T4-4.3,
   -T4+4.3, +T7-4.3 and +T7+4.3 in that order. The largest plate change,
   22.1 uV, is 0.013 LSB. At ss_cold ``make sign_deadline`` gave codes
   511 for all four of its conversions in both settings, and the held
   latch took the positive default 540 to 549 ps after the fall of sclk
   in each, at 719 against 2406 s of CPU. The raw decisions moved by up
   to 117 ps, all after the fall. ``make sar_deadline`` gave code 576
   with the R decision 52 ps before the fall and code 575 with the
   default 50 ps after it in both, at 471 against 1375 s, but the R
   decision itself came 738.6 ps after the clock against 776.1 ps.

   The same setting moved the gated phase edges. In the tester-mode run
   that gives the direct bench its edges, prepare rose 8 to 22 ps and
   track fell 4 to 11 ps later than in the reference, so the direct
   threshold fell by 0.12 mV (tt, ff_hot), 0.47 mV (ss_cold) and
   0.59 mV (ss_hot), and the tester-mode threshold by 0.2 to 0.6 mV. One
   short channel transient at ss_cold (the first conversion of a
   tester-mode run at the nominal threshold) gave the largest edge
   change below for each setting.

   ==================================  ===================
   Setting                             Largest edge change
   ==================================  ===================
   gear, reltol 1e-3, xtrtol 7         22.5 ps (prepare)
   gear, reltol 1e-3                   3.8 ps
   gear, reltol 1e-4, xtrtol 7         3.1 ps
   trapezoidal, reltol 1e-3, xtrtol 7  14.9 ps
   ==================================  ===================

   The held-input decks (conversion and the deadline targets) therefore
   run gear at reltol 1e-3 with xtrtol 7, and the tester-mode decks of
   ``threshold`` gear at reltol 1e-3 with trtol left at 1. The table
   gives the tester-mode threshold of each setting and the interval in
   which the reference's lies, from its decisions at the inputs of both
   searches and a few more.

   ========  ==============  ============================  ============================  ==========  ==========
   Corner    Reference       xtrtol 7                      trtol 1                       Direct      Direct,
             (mV)            (mV)                          (mV)                          reference   trtol 1
   ========  ==============  ============================  ============================  ==========  ==========
   tt        392.54..392.67  392.043                       392.410                       392.285     392.285
   ss_cold   389.13..389.23  388.754                       389.106                       387.598     387.480
   ff_hot    392.20..392.37  391.996                       392.613                       392.988     392.988
   ss_hot    above 388.44    above 385.86 (bracket end)    above 386.32 (bracket end)    382.441     382.324
   ========  ==============  ============================  ============================  ==========  ==========

   With trtol left at 1 the direct threshold is that of the reference at
   tt and ff_hot and one step of its search (0.117 mV) lower at ss_cold
   and ss_hot. The tester-mode search made the reference's decisions at
   ss_cold and ss_hot, but at tt it decided 1 at 392.535 mV where the
   reference decides 0, and at ff_hot 0 at 392.488 mV where the
   reference decides 1. Its figure is therefore one step (0.25 mV) below
   the reference's search at tt and one or two steps above it at ff_hot,
   and the row's figure moves with it (0.125 against 0.375 mV at tt,
   0.375 against 0.625 or 0.875 mV at ff_hot). That misses the 0.2 mV
   that the validation allows, at both corners. The reference setting
   would cost about twice the CPU of the tester-mode runs (about 60 CPU
   minutes more over the four corners), which the CI time cannot carry
   (section 5.5), so the tester-mode decks keep gear at reltol 1e-3 and
   the miss is listed with ``tester_threshold`` in ``signoff/pending``.

5.5 CI time
   In the CI run of b35b04e (``.ci/run`` on a fresh clone with an empty
   HOME, 8 cores) the benches printed the simulator CPU below, against
   the budget of the architecture (CPU minutes as printed under full
   load).

   ================================  ==============  ======  ===========================
   Bench                             CPU (minutes)   Budget  Runs
   ================================  ==============  ======  ===========================
   conversion, four corners          93              110     two transients a corner
   threshold, four corners           97              50      edges, eight direct, five or six tester
   flash_mc, 30 samples              239             100     eight a sample, one session
   model_sndr, four corners          10              40      block runs and the tone; its fault as much again
   ================================  ==============  ======  ===========================

   ``signoff run`` dispatches the benches in the order of the rows of the
   limits file, eight jobs at a time. The four conversions and the first
   flash_mc samples started first, the last flash_mc sample about 40
   minutes into the run, and the threshold bench, whose row comes after
   those, only then. Its serial chain (a tester-mode run for the edges,
   eight direct runs and five or six tester-mode runs) took about
   28 minutes more, and with the planted faults after it the run took
   77 minutes (4601 s).
   Even with the best order the run cannot end before its CPU over 8
   cores, about 58 minutes, and flash_mc alone takes 2.4 times its
   budget. Three attempts at the mismatch bench are recorded in section
   4.5: the interpolated search (not taken), the larger maximum step (not
   taken) and the bisection started on the middle half with one session
   a sample (taken, 17 % less CPU for the 30 samples than before, with the channel's
   edges added). The remaining ways are fewer MOS in the flash deck (the
   control logic of the flash comparators) and a threshold chain short
   enough to start last.

6. CDAC layout
==============

Figures in this section are from ``signoff run signoff/cdac.toml`` at
ss_hot on the extracted array unless stated otherwise.

6.1 Tracks of both sides side by side
   The first drawing ran the P and N bottom-plate tracks of a row
   interleaved under the plates, and put a VSS shield of Metal5 in every
   gap between columns. PS then carried 920 fF of wiring (431 fF of it to
   NS, which switches the other way), each U group about 130 fF on 69 fF of
   MIM, and ``cdac_settle`` gave 6.03 ns. The top plates now run as one
   TopMetal1 strip a column, over the plates and the gaps between rows
   only, while the tracks run only under the plates and through the gaps
   between columns. The two never cross inside the ring, so the shields
   were dropped, and P tracks lie below the row centre and N tracks above.
   Settling came to 2.36 ns.

6.2 Binary tracks beside the S track
   With B4 to B0 and D sharing their rows with S on the next track, PB1
   had 38 fF of wiring to PS (4.4 fF of MIM). Each binary group now shares
   a row with S of its own side only, the other side's row holding a U
   group, and its track ends at its last unit. The binary tracks are on
   Metal3 with Metal2 buses, 0.43 um from the S track.

6.3 Bus pitch
   Buses 1 um apart put 8 fF between neighbouring U buses. At a 2 um pitch
   each U group has about 46 fF of wiring besides the 9 fF that adds to
   its weight, and ``cdac_settle`` gives 2.29 ns.

6.4 Floating substrate node
   With no substrate tie in the cell, Magic gave the substrate its own
   node (``untied_substrate``), so every plate's capacitance to the
   substrate became coupling to every other net. A ptap1 at each corner,
   stacked up to the Metal5 ring, ties it to VSS.

6.5 Short end rows
   When the strips ended at the end units' own TopMetal1 pads, the group
   in the outermost rows (R) came out 1.41 % below its ratio, because
   those units lack the fringe from the strip beyond their plates. The
   strips now run 0.53 um past the end plates, for which the row pitch
   went from 3.5 to 4.0 um to keep the TopMetal1 space to the dummy ring.
   R is still 0.85 % low (0.27 LSB), and the rows next to it (S) a little
   high.

6.6 TopVia2 enclosure
   TopVia2 needs 0.5 um of TopMetal2 around it (TV2.d). A stub drawn from
   the via's centre leaves the inner half of the via outside TopMetal2,
   and the kit's KLayout deck does not flag it: its enclosure check
   measures only where a TopMetal2 edge faces the via from outside. Each
   stub starts 0.95 um inside the array from the via's centre (half the
   0.9 um via and the 0.5 um enclosure), and ``tests/test_layout.py``
   draws the array and fails on any via piece outside either layer that
   the via joins. With these stubs R is 0.854 % light on the P side
   (``measure.weights`` on the extracted array of 4c5dfdb).

6.7 Codes on the extracted array
   With the extracted array in the channel, the comparator sees 0.73 of
   the sampled signal instead of 0.80, the P top plate carries 18 fF more
   to ground than the N one, and R is 0.84 % light. The conversion bench
   at tt then gives +1, +1 and -1 LSB on three of its eight inputs, where
   the schematic array gave 0 (``signoff sim ... conversion --corner tt``).

7. Controller and its flow
==========================

Figures in this section are from the flow bench (``make flow``) after
routing and extraction unless stated otherwise.

7.1 Bit latches could not be timed
   Each SAR bit was a latch enabled by its cycle, CLK and CMP_READY, so
   OpenSTA took CMP_READY for clock network and a bound from CMP_READY to
   DAC_EN matched no path. The bits are now registers. CMP_READY, gated
   with CLK, clocks one register a bit, and the path from CMP_READY to
   DAC_EN is one gate, a register and one gate: 0.83 ns at the slow corner
   with the drivers' 47 fF and a 5 % derate, against the 0.2 ns that the
   co-simulation's bridges assumed. DAC_EN and DAC_UP now reach the
   drivers 0.9 ns after a comparator edge (7.7).

7.2 CMP_P follows CMP_READY
   Ready and the comparator's SR outputs leave the same NAND stage. In the
   comparator's transient deck with crossing times added (schematic, run
   at ff_hot, tt and ss_cold) the output that rises crosses VDD/2 7 to
   14 ps after ready and the one that falls 50 to 115 ps after it, so a
   register clocked by CMP_READY would sample CMP_P before it moves and
   keep the previous decision. The value is taken from CMP_P
   and CMP_N with the previous decision, which tells which output moves
   first, and frozen on the falling edge.

7.3 Late ready in the next cycle
   With the cycle alone selecting the register, a ready 50 ps after the
   fall set the register of the next cycle, whose capacitor then moved
   before its own comparison (two failures in the controller's testbench,
   ready after the fall). The ready is gated with CLK.

7.4 CLK as data
   Gating the register's input with CLK instead of its clock put CLK
   through the clock tree into the data path, 0.6 ns at the slow corner,
   behind a fast ready that would then be lost. The floorplan repair also
   sized the shared clock inverter of the falling-edge registers as data
   (inv_16), and the clones of it left a 0.8 ns tree. In the clock path
   the gate only delays a ready that arrives ahead of CLK.

7.5 Clock gate and tree
   A tree built under the gate added 0.3 ns for seven registers, and the
   gate at drive 1 took 0.3 ns, because timing repair does not size clock
   network. The tree is built for CLK alone and the gate is set to drive 2
   before it (``flow/ready_gate.tcl``), 0.19 ns. A tree with non-default
   rules stopped the repair after it with ODB-0445.

7.6 Recovery against the reset synchroniser
   The decision registers were first cleared by reset or TRACK, and the
   recovery check from the synchroniser's rising edge to the CMP_READY
   edge 0.7 ns later failed by 0.72 ns. The clear is now its own register,
   set in reset and released on the falling edge that ends track.

7.7 Flash step late at ss_cold behind the controller's delay
   With 0.9 ns in the bridges the inputs at sign-4.3 and sign+4.3 LSB
   converted to 512 and 511 against 507 and 516 at ss_cold, 5 LSB off
   (``signoff sim ... conversion --corner ss_cold``, extracted CDAC). The
   bridges delay the phases too, and the routed controller itself takes
   0.99 ns from the falling edge of CLK to TRACK at the slow corner. Track
   then ends near 6.9 ns, the prepare phase shrinks from about 1.75 ns to
   1.1 ns, and the sign and flash decisions of these two inputs took 3.26
   and 3.43 ns from the sign clock. The S and U step landed near 11.3 ns,
   and the top-plate difference still moved by 45 and 112 mV in the last
   0.3 ns before the R comparison, so R was decided on the step and the
   later bits could not recover. With the clock and the phases through
   the former 0.15 ns bridges, and only the comparator and DAC lines
   through the new ones, both inputs converted exactly (sign to flash 2.78
   and 2.82 ns, one transient at ss_cold). The same run at tt gives 1 LSB.
   The controller now sets TRACK, FLASH and SAR on the rising edge half a
   clock ahead of the falling edge that moves them, and the clock gating
   takes each in a latch that is open while CLK is low (``phase_latch`` in
   ``circuits/clock_gate.sp``). Every phase edge then follows the falling
   edge of CLK through a transmission gate and two inverters, and the
   controller only has to deliver its phases within half a clock. The
   routed path from CLK to TRACK is 1.22 ns at the slow corner, under the
   1.7 ns that the SDC allows (0.3 ns ahead of the falling edge). The
   channel decks now carry 1.25 ns on the phases and 0.9 ns on DAC_EN and
   DAC_UP, with the clock through the 0.15 ns input bridge.
   With that, every held input converted within 1 LSB at ss_cold (sign
   to flash 2.91 ns, 4085 s of CPU) and at tt (1.59 ns, 4359 s), in
   ``signoff sim`` runs of the conversion bench with the extracted CDAC,
   before the changes of sections 3.12 and 3.13.
