.. ---------------------------------------------------------------------------
.. design_review.rst  findings of the plan review and their tests
.. ---------------------------------------------------------------------------

=====================================
logfoldsar design review: findings
=====================================

1. Findings
===========

The plan was reviewed by reading it against the requirements, once for
ordinary operation, once for limits and mode changes and once for the
budgets. The table below lists every finding with its failing case, its
severity, the fix taken into the plan and the test or run that covers it.
A second reading of the plan added R1 to R3, a review of the first
channel added V1 to V7, a conversion fault near the sign threshold
added V8, and a third reading added H1. Where the covering test is
not built yet, the finding stands in ``signoff/pending`` under the key
given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ss, 1.08 V, -20 C, zero input: a plain TG at 0.45 V has neither
       device on, so the S plate settles with Ron x C near 2 ns and
       tracking distortion reaches about -46 dBc.
     - blocks the specification
     - Headroom rule: bootstrapped input NMOS, VCM legs with a boosted
       gate, top plates reset to VTOP of about 0.225 V, mid-rail
       reference switches bootstrapped or sized at ss_cold.
     - ``make sampler`` (Ron over 0 to 0.9 V and tracking HD3 at ss_cold
       and ss_hot, recorded in ``doc/records.rst``); the ``conversion``
       bench at every corner.
   * - F2
     - ss_cold, PMOS preamplifier gates at 0.45 V: threshold, overdrive
       and tail need 1.22 V of a 1.08 V supply, so the tail leaves
       saturation.
     - blocks the specification
     - Every comparator works at VTOP. The preamplifier is static and on
       only in the flash and SAR phases.
     - ``sar_noise`` prints ``tail_headroom_mv`` at every corner;
       ``conversion`` prints ``sign_to_flash_ns`` at every corner.
   * - F3
     - The SAR cycle moving on the rising edge lets the next decision
       into the previous bit latch at ff, an error of 33 to 65 LSB.
     - blocks the specification
     - The cycle moves on the falling edge. The register of bit k takes
       the comparator's ready only in its cycle and while CLK is high.
     - ``tests/test_ctrl.py::test_ready_with_no_delay`` (ready with no
       delay after the edge); ``logic_bench`` (the same around the model);
       ``conversion`` at ff_hot.
   * - F4
     - The ladder's current through shared references shortens the CDAC
       span by 0.17 %, 0.7 LSB at +T7, and S switching moves comparator
       4's threshold by 3 mV.
     - costs margin
     - LADP and LADN are separate pins with their own 10 Ohm. Ideal
       codes use the 0.9 V bench reference.
     - ``conversion`` holds +T7 plus and minus 4.3 LSB; ``threshold`` at
       every corner.
   * - F5
     - RED set for every input beyond 480 LSB with a perfect flash, and
       missed for -10 LSB decided with a wrong sign.
     - costs margin
     - RED compares the SAR part with the nominal interval of the flash
       state.
     - ``tests/test_ctrl.py`` (-FS, +FS, +500 LSB, a forced sign error
       and a missed c1); ``tests/test_codes.py``; ``logic_bench`` (both
       bounds of every nominal interval and one step past each, read in
       tester frames, with the planted fault ``red_interval_bound``).
   * - F6
     - 30 runs of 15 thresholds count at 3.84 sigma, and the SAR
       comparator's offset uses the same range: 55 mV of 56.25 mV.
     - costs margin
     - Flash offset target 6 mV sigma, SAR comparator offset at most
       2.5 mV sigma, counted together in each run.
     - ``flash_mc`` rows ``flash_in_range`` and ``flash_offset_sigma``
       at ss_cold.
   * - F7
     - At the 0.6 mV comparator limit the SNDR total gives 55.5 dB, so
       the 56 dB stretch is lost.
     - costs margin
     - Comparator noise target 0.40 mV.
     - ``model_sndr`` and ``model_sndr_stretch`` (pending: the model is
       not built yet); ``sar_noise`` at every corner.
   * - F8
     - The CPU plan reaches 35 to 49 minutes of CI on 8 cores.
     - costs margin
     - The circuit fault that moves the model is aimed at
       ``model_sndr``, the tester bisection is bracketed within 6 mV of
       the comparator-alone threshold.
     - CI time and each bench's CPU time recorded in the README.
   * - R1
     - VINP = 0.9 V, VINN = 0, VDD = 1.32 V: comparator 7's negative set
       moves its P bottom plate from 0.9 V to tap 3, so its top plate
       heads for -0.59 V while the selected pair pulls the shared drain to
       VDD. A gate oxide sees 1.7 V and the top switch junction is forward
       biased, yet every row passes.
     - overstress in normal use
     - One latch a set, so an unselected pair shares no drain. An
       antiparallel pair of diode-connected NMOS clamps the two top
       plates of each sampler pair; it is off inside the correction range.
     - ``flash_stress`` at every corner, rows ``flash_overstress`` (no
       gate voltage beyond VDD) and ``flash_top_plate`` (no top plate
       below -0.3 V) of the project's configuration. Both are still
       missed: a gate sees up to 0.19 V beyond VDD (tt) and a top plate
       falls to -0.37 V (ss_cold), because the bootstrap's falling edge
       kicks a floating bottom plate between the input switch opening and
       the reference switch closing. Open, in ``signoff/pending``.
   * - R2
     - The SAR bit latches sit in the synthesised controller, so the path
       from CMP_READY and CMP_P to DAC_EN and DAC_UP lies inside each SAR
       step. A routed path of 1.0 ns at the slow corner leaves 2.1 ns for
       settling that may need 2.5 ns, while the co-simulation assumes
       0.2 ns and a 4 ns clock constraint shows positive slack.
     - blocks the specification
     - The SAR bits are registers set by CMP_READY gated with CLK, so the
       path can be timed (design notes, section 7.1). The flow bounds
       CMP_READY, CMP_P and CMP_N to DAC_EN and DAC_UP by 0.9 ns at the
       slow corner with the drivers' 47 fF, and the channel decks hold
       DAC_EN and DAC_UP for the same 0.9 ns after a comparator edge.
     - The ``flow`` bench: flow_setup_slack includes these paths, and the
       bench fails when the report holds no path from CMP_READY to DAC_EN.
       ``conversion`` at every corner. With the phases set on the falling
       edge, 0.99 ns late at the slow corner, the conversion missed at
       ss_cold (5 LSB). The phases now lead by half a clock and the clock
       gating latches them on the falling edge of CLK, and the channel
       decks carry the routed 1.25 ns on them (design notes, section 7.7).
   * - R3
     - With capacitor weights from the schematic, a drawn S group 0.5 %
       light moves codes by 1.1 LSB on either side of zero, which the
       conversion row passes, and adds about 0.86 mV rms at -1 dBFS: the
       drawn channel falls to 53.5 dB while the model reports over 56 dB.
     - blocks the specification
     - The model takes its weights from the extracted array and carries
       fixed-seed unit mismatch and kT/C noise.
     - Not built yet: the model is listed in ``signoff/pending`` with this
       rule.
   * - V1
     - Comparator 4's threshold in tester mode lies 5.16 mV below the
       comparator alone at tt. In the channel the taps t23 and t9 sit
       389.92 mV apart, 3.8 mV short of 393.75 mV, and the tester-mode
       threshold equals that difference, while alone the comparator sits
       5.2 mV above its taps. The alone bench holds sclk 1 ns longer,
       ends SEL 2.4 ns after firing and loads the ladder once.
     - blocks the specification
     - The alone bench missed the channel's tap settling: all 28 flash
       bottom plates move onto the ladder at prepare, and the flash
       fires while t23 - t9 is still 3 to 4 mV short. The direct bench is
       now the folding flash on its own ladder with the real bootstraps,
       its phase edges replayed from a tester-mode conversion of the
       channel at the same corner, read at the controller's THERM read
       with the default 0 (design notes, section 4.2).
     - ``threshold`` at every corner: 0.28 mV at tt, 1.59 mV at ss_cold
       and 0.84 mV at ff_hot, and more than 6 mV at ss_hot, outside the
       bench's bracket (design notes, section 4.2), which stays open in
       ``signoff/pending`` after three recorded attempts.
   * - V2
     - ``flash_mc`` feeds the samplers' gate rails from a behavioural
       source, and runs trapezoidal at reltol 1e-3 with a 1.5 ns track.
     - costs margin
     - The bench takes the rails from the bootstrap block with the
       channel's 6 ns of track. Its trapezoidal integration at reltol
       1e-3 stayed within 0.27 mV of gear at 1e-4 on every threshold,
       while the bench source with 1.5 ns of track had moved them by up
       to 8.5 mV (design notes, section 4.4). The comparators fire on
       the edges of a block run of the clock gating and the sign detector
       at the corner, so the channel's tap settling is in
       ``flash_in_range``, and a sample's runs share one ngspice session
       and one bisection started on the middle half of each span (design
       notes, section 4.5).
     - ``flash_mc`` at ss_cold; the block run's edges against a channel
       transient and the search against the nine-step bisection on three
       seeds (design notes, section 4.5).
   * - V3
     - At full scale the bootstrap's falling edge kicks a floating bottom
       plate of an unselected set: 0.19 V beyond VDD (tt) and a top
       plate at -0.37 V (ss_cold).
     - overstress in normal use
     - The input NMOS gates follow the bootstrap rail through an RC, so
       no bottom plate floats while the rail falls, the reference TG
       overlaps the boosted switch, and the booster releases one gate
       later (design notes, section 3.13). The top plate row is met
       (-0.28 V at ss_cold); 0.08 to 0.10 V of overstress is left, of
       which the bench's drivers put 0.05 to 0.09 V on the control gates.
     - ``flash_stress`` at every corner and at the crossed corners.
       ``flash_overstress`` stays open in ``signoff/pending`` after three
       recorded attempts.
   * - V4
     - A decision without a deadline breaks the conversion: an input of
       exactly 0 V at ss_cold leaves the sign metastable (code 64 against
       512), a flash decision after the THERM read still switches its U
       capacitor, a SAR decision that misses its clock leaves its
       capacitor at VCM, and a default on one hold latch with a late
       decision on the other drives both high.
     - blocks the specification
     - Every decision is frozen at one edge and takes a default there.
       The SAR bits have it: at the fall of its clock an undecided bit is
       taken as 0, DAC_EN drives its capacitor down and the code counts
       it the same. The sign has it too: held and held_b are one
       exclusive latch, the raw decision sets it only while sclk is high,
       and at the fall of sclk an undecided sign is set positive (design
       notes, section 3.12). The flash deadlines with exclusive latches
       were simulated (3.11) and not taken.
     - ``tests/test_ctrl.py`` (ready that never rises, ready after the
       fall); ``logic_bench`` (no ready for R, B4, B2, B0 and L around the
       model); ``make sar_deadline`` at tt and ss_cold (1 LSB, no row,
       outside CI); ``make sign_deadline`` at tt and ss_cold (exactly
       0 V converts to 512 at both, inputs timed either side of the
       deadline within 1 LSB, held and held_b never both high; no row,
       outside CI, run records section 5). The flash part is open in
       ``signoff/pending`` (``decision_deadlines``).
   * - V5
     - A channel conversion of 55 ns cost about 600 CPU seconds, and the
       eight held inputs at four corners made a CI run of 62 minutes
       (about 400 CPU minutes) against the 30-minute aim.
     - costs margin
     - S and U on a plate driver without a VCM leg (17 % less CPU a
       transient), four held inputs converted back to back in one
       transient, parallel runs sized by the CPU affinity. The channel
       transients run gear at reltol 1e-3, with xtrtol 7 for the held
       inputs, each setting validated against gear at reltol 1e-4 at
       every corner (design notes, section 5.4).
     - Each command bench prints its simulator CPU; the README records
       them with the CI time (design notes, section 5.5). The
       conversion bench meets its budget, flash_mc and threshold miss
       theirs, and ``ci_time`` stays open.
   * - V6
     - The S and U drivers carried a VCM pump that is never used (16
       pumps of about 12 MOS and a 100 fF capacitor each).
     - costs margin
     - S and U have their own ``plate_driver`` (VREFP, VREFN and float).
     - ``conversion`` at every corner; ``cdac_settle`` at ss_hot, with
       the planted fault ``driver_long_pmos`` on the plate driver's VREFP
       leg.
   * - V7
     - The noise bench's latch fixture repeated the comparator's
       first-stage sizes, so a change to the comparator would leave the
       estimate stale.
     - costs margin
     - The first stage is its own subcircuit (``sar_integrator``), used
       by the comparator and by the fixture. The channel has no feedback
       amplifier and no self-biased block (the preamplifier mirrors
       IBIAS), so no stability or start-up row applies.
     - ``sar_noise`` at every corner, which also prints the mirror's
       current (``preamp_current_ua``); ``make sampler`` now covers
       ff_hot (``doc/records.rst``).
   * - V8
     - ss_cold, +2.5 LSB: S steps 0.6 ns before the U capacitors, and
       R is decided on that swing (511 for 514).
     - blocks the specification
     - Each U pair moves on its comparator's decision and S on the first;
       SIGN and THERM buffered.
     - ``conversion`` at +-2.5 and +-3.5 LSB, printing the step left at R.
   * - H1
     - The CPU budget of 240 minutes lay below the floor of the measured
       levers: with the best setting the conversion bench alone needs
       about 110 CPU minutes, and threshold, flash_mc, the model and the
       new rows about 245 more.
     - costs margin
     - The budget of the architecture is 355 CPU minutes (45 minutes on
       8 cores, never more than 60), and the 30-minute aim stays open in
       ``ci_time`` until the control logic is made leaner. flash_mc takes
       its edges from a block run of the clock gating and the sign
       detector, not from a channel transient.
     - The README's CPU table from the CI run of 4c5dfdb: conversion
       83, threshold 61 and flash_mc 135 CPU minutes; CI took
       47 minutes, because the threshold chain starts after the
       last flash_mc sample (design notes, section 5.5).
