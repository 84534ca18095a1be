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
   source stepping failed. The block benches start in track with the top
   switches on. The channel benches start from the ladder taps, the
   references and the top plates with ``uic``.

1.5 Top plate below ground at ff_hot
   With R..D moved to VCM at prepare while S and U float, the positive
   top plate fell to about -0.15 V. The open 40u top switch then leaked a
   few nA at ff_hot and the residue of a near full-scale input was off by
   7 LSB. A delayed release of the bootstrap's rail switch (7.0 to 5.2
   LSB) and TG PMOS as wide as the NMOS (to 4.1 LSB) helped. The fix is a
   timing change: R..D stay floating with S and U until the SAR phase
   starts (``dac_mid`` from the clock gating), which leaves a residue
   error of 1.3 LSB at ff_hot (``cdac_settle``, schematic).

1.6 First conversion after reset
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

3. Simulator traps
==================

3.1 Inline comments
   ``*`` after a device line is not a comment in ngspice. Inline comments
   use ``$``.

3.2 Control language
   ``>`` inside ``let`` is output redirection (``gt`` is used), ``.param``
   values are not visible inside ``.control``, ``max(a, b)`` is not a
   two-argument function, and a vector named like a node (``top_p``)
   hides ``v(top_p)`` in ``meas``.

3.3 Supply current at the operating point
   The SR latch settles midway at the operating point and draws 64 uA, so
   idle currents are read from a transient or from device currents.
