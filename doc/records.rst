.. ---------------------------------------------------------------------------
.. records.rst  results of the longer make targets
.. ---------------------------------------------------------------------------

==========================
logfoldsar run records
==========================

Runs that CI does not make are recorded here with the command that made
them. Each section says which blocks were simulated as schematics and
which as the extracted layout.

1. Sampler (``make sampler``)
=============================

The sampler bench drives one S-group input switch and its bootstrap. Ron is
taken across inputs of 0 to 0.9 V, and HD3 from a full-scale 12.4 MHz sine
tracked through the 50 Ohm bench source into the bootstrapped switches and
the 1.1 pF array, with the top plates at VTOP. The record is exactly three
periods of 1024 points, analysed by ``measure/spectrum.py`` with a
rectangular window. The budget is HD3 below -65 dBc and a spread of
Ron x C under 29 ps. The table gives the run of ``make sampler`` on the
design as committed with this record, with the schematic CDAC array.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron min (Ohm)
     - Ron max (Ohm)
     - Ron x C spread (ps)
     - Boost short of VDD (%)
     - HD3 (dBc)
   * - ss_cold
     - 54.1
     - 61.2
     - 3.45
     - 5.0
     - -83.9
   * - ss_hot
     - 60.2
     - 68.5
     - 4.03
     - 5.0
     - -81.7
   * - tt
     - 43.4
     - 48.5
     - 2.49
     - 5.4
     - -88.1
   * - ff_hot
     - 40.3
     - 47.6
     - 3.58
     - 5.9
     - -87.8

All four corners meet the budget.

2. Crossed corners (``make crossed``)
=====================================

``make crossed`` runs the shortest bench of each block once at six
crossings of process, supply, temperature and passives that the
specification's ranges allow. They are defined in ``corners/crossed.toml``,
which includes the channel's configuration and leaves its locked corners
as they are. The crossings are given below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_fastrc
     - ss
     - 1.08
     - -20
     - fast (bcs)
   * - ff_hot_lowvdd_slowrc
     - ff
     - 1.08
     - 85
     - slow (wcs)
   * - ff_cold_highvdd
     - ff
     - 1.32
     - -20
     - typical
   * - ss_hot_highvdd
     - ss
     - 1.32
     - 85
     - typical
   * - sf_cold
     - sf
     - 1.08
     - -20
     - typical
   * - fs_cold
     - fs
     - 1.08
     - -20
     - typical

The table below gives the figures of one run of each bench. The sampler
and settling benches ran with the extracted CDAC array, the others are
schematic simulations. The limits are those of the specification and of
the budgets in the architecture (sampler HD3 below -65 dBc and a Ron x C
spread under 29 ps, SAR decision within 0.7 ns).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ron x C spread (ps)
     - HD3 (dBc)
     - CDAC settling (ns)
     - SAR noise (mV rms, estimate)
     - Preamplifier current (uA)
     - SAR decision (ns)
     - SAR decision errors
     - Flash overstress (V beyond VDD)
     - Lowest flash top plate (V)
   * - ss_cold_fastrc
     - 3.65
     - -78.7
     - 2.36
     - 0.230
     - 175.8
     - 0.600
     - 0
     - 0.159
     - -0.342
   * - ff_hot_lowvdd_slowrc
     - 5.56
     - -76.5
     - 1.86
     - 0.281
     - 188.4
     - 0.334
     - 0
     - 0.149
     - -0.275
   * - ff_cold_highvdd
     - 2.33
     - -84.7
     - 1.83
     - 0.210
     - 197.3
     - 0.205
     - 0
     - 0.193
     - -0.317
   * - ss_hot_highvdd
     - 2.06
     - -85.6
     - 2.25
     - 0.285
     - 189.9
     - 0.319
     - 0
     - 0.213
     - -0.330
   * - sf_cold
     - 4.09
     - -76.1
     - 2.30
     - 0.214
     - 182.7
     - 0.443
     - 0
     - 0.167
     - -0.353
   * - fs_cold
     - 2.80
     - -80.0
     - 1.79
     - 0.216
     - 179.2
     - 0.474
     - 0
     - 0.154
     - -0.322

The sampling network, the CDAC with its drivers and the SAR comparator
work and meet their limits at every crossing; the settling limit of
2.5 ns is stated at ss_hot and is met here too. The flash comparators
convert correctly in ``flash_stress`` (comparator 7 decides high in both
conversions) but miss the project rows ``flash_overstress`` (0 V beyond
VDD) and ``flash_top_plate`` (-0.3 V) at every crossing, as they do at
the locked corners. Both rows stand open in ``signoff/pending`` with
these figures. The whole channel (clock gating included) was not run at
the crossings, because one transient of four conversions costs about
30 CPU minutes.

3. SAR decision deadline (``make sar_deadline``)
================================================

The bench measures the R decision time on the whole channel, then
converts an input of 64.5 LSB twice in one transient with the high time
of the R cycle set so that the decision lands about 50 ps before the fall
of its clock, then about 50 ps after it. The regeneration time constant
of the SAR comparator alone is 28.1 ps at tt and 103.6 ps at ss_cold, and
at tt the decision time stops growing at about 530 ps even at 0.1 uV, so
the clock is moved rather than the input. The table gives one run at each
corner on the schematic CDAC array, with a controller that still had a
deadline register on the L bit, which drove nothing and was then removed.

.. list-table::
   :header-rows: 1

   * - Corner
     - R decision (ps)
     - 50 ps before the fall
     - 50 ps after the fall
     - Worst error (LSB)
     - CPU (s)
   * - tt
     - 388.8
     - code 576, error 0
     - code 575, error -1 (default taken)
     - 1
     - 940
   * - ss_cold
     - 774.5
     - code 576, error 0
     - code 575, error -1 (default taken)
     - 1
     - 921

Both conversions stay within the 2 LSB of the conversion row. The bench
has no row, because the two corners cost about 31 CPU minutes against the
10 CPU minutes that the plan gives all deadline runs in CI.

