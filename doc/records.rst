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

The table below gives the figures of one run of each bench on the
present circuits (``make crossed``, repeated for ``cdac_settle`` at four
crossings whose first runs hit the 30-minute limit of a deck on a loaded
machine). The sampler and settling benches ran with the extracted CDAC
array, the others are schematic simulations. The limits are those of the
specification and of the budgets in the architecture (sampler HD3 below
-65 dBc and a Ron x C spread under 29 ps, SAR decision within 0.7 ns).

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
     - 0.103
     - -0.259
   * - ff_hot_lowvdd_slowrc
     - 5.56
     - -76.5
     - 1.86
     - 0.281
     - 188.4
     - 0.334
     - 0
     - 0.082
     - -0.172
   * - ff_cold_highvdd
     - 2.33
     - -84.7
     - 1.83
     - 0.210
     - 197.3
     - 0.205
     - 0
     - 0.102
     - -0.238
   * - ss_hot_highvdd
     - 2.06
     - -85.6
     - 2.25
     - 0.285
     - 189.9
     - 0.319
     - 0
     - 0.093
     - -0.267
   * - sf_cold
     - 4.09
     - -76.1
     - 2.30
     - 0.214
     - 182.7
     - 0.443
     - 0
     - 0.094
     - -0.224
   * - fs_cold
     - 2.80
     - -80.0
     - 1.79
     - 0.216
     - 179.2
     - 0.474
     - 0
     - 0.091
     - -0.253

The sampling network, the CDAC with its drivers and the SAR comparator
work and meet their limits at every crossing, with the same figures as
before the flash and clock-gating changes; the settling limit of 2.5 ns
is stated at ss_hot and is met here too. The flash comparators convert
correctly in ``flash_stress`` (comparator 7 decides high in both
conversions) and meet ``flash_top_plate`` at every crossing, but miss the
project row ``flash_overstress`` (0 V beyond VDD) by 0.082 to 0.103 V, as
they do at the locked corners. That row stands open in
``signoff/pending``. The whole channel (clock gating included) was not
run at the crossings, because one transient of four conversions costs
about 10 CPU minutes even at the channel's present integration setting.


3. SAR decision deadline (``make sar_deadline``)
================================================

The bench measures the R decision time on the whole channel, then
converts an input of 64.5 LSB twice in one transient with the high time
of the R cycle set so that the decision lands about 50 ps before the fall
of its clock, then about 50 ps after it. The regeneration time constant
of the SAR comparator alone is 28.1 ps at tt and 103.6 ps at ss_cold, and
at tt the decision time stops growing at about 530 ps even at 0.1 uV, so
the clock is moved rather than the input. The table gives one run at each
corner (``make sar_deadline`` on 2c1e2e7, schematic with the extracted
CDAC, one ``sg13g2_inv_1`` and 50 fF on each core output, each U pair
moving on its comparator's decision). A former run on the schematic CDAC
array, without those loads, timed the R decision at 388.8 ps at tt and
774.5 ps at ss_cold and gave codes 576 and 575 at both corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - R decision (ps)
     - 50 ps before the fall
     - 50 ps after the fall
     - Worst error (LSB)
     - CPU (s)
   * - tt
     - 458.1
     - code 577, error +1
     - code 575, error -1 (default taken)
     - 1
     - 351
   * - ss_cold
     - 791.9
     - code 576, error 0
     - code 575, error -1 (default taken)
     - 1
     - 328

Both conversions stay within the 2 LSB of the conversion row. The bench
has no row, because the two corners cost about 11 CPU minutes (31 in the
former run, at the reference integration setting) against the 10 CPU
minutes that the plan gives all deadline runs in CI.


4. Channel model (``model_sndr`` and ``make model_record``)
===========================================================

The real-number model (``model/logfoldsar_model.sv``) runs the controller
RTL in Icarus around an analog part that samples the input through a
first-order track, redistributes charge on both sides of the CDAC,
decides the sign and the flash as the held sign fires them, and compares
the top plates with the SAR comparator's offset and noise.
``benches/model_params.py`` takes every parameter from block runs at the
bench's corner, and ``model_sndr`` and the conversion bench each make
their own. The table gives the source of each group of parameters.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Block run
   * - group weights, top-plate capacitance
     - the extracted ``cdac_array`` of the bench's netlist, plus the
       load on each top plate that gives the model the share of a B4
       step on the settling run
   * - unit mismatch
     - cap_cmim at 1 %/sqrt(um2) for a 1.3225 um2 unit (0.87 %), drawn
       unit by unit with the fixed seed 1
   * - tracking time constant and its rise at full scale
     - the sampler deck with a full-scale 12.4 MHz sine, one period of
       256 points after 20 ns: phase lag and HD3
   * - kT/C noise
     - kT/C of each top plate at the corner's temperature, referred to
       the input by the top-plate share
   * - clock jitter
     - 1 ps rms, an assumption
   * - ladder taps
     - operating point of the ladder with the bench sources
   * - sign and flash thresholds, decision delays
     - the sign detector and comparator 4 alone, bisected together in
       five steps over 12 mV either side, then decisions 10 and 40 mV
       above each threshold, timed from the sign clock to the held sign's
       ready and from SEL_H to comparator 4's out, on which its U pair
       moves; the negative set takes the mirror of the positive set's
       offset, and every comparator takes comparator 4's
   * - SAR comparator offset and decision delay
     - the comparator alone, eight decisions within 2.9 mV either side at
       the top plates and eight more inside the bracket they leave
   * - SAR comparator noise
     - the ``sar_noise`` deck, an estimate from .noise
   * - settling of flash and SAR steps
     - the settling deck without its sampling network: a B4 step and a
       swap of U1 to U3, each taken as the single pole through its 1 %
       point

4.1 SNDR at the corners
-----------------------

The table gives ``signoff sim signoff/logfoldsar.toml model_sndr`` at each
corner, on the schematic blocks with the extracted CDAC array: 2031
cycles in 4096 conversions (12.396 MHz) at -1 dBFS. With 8192 conversions
the SNDR at ss_hot came out 0.18 dB higher (56.13 dB), and holding the
sine in 20 ps steps in place of 100 ps moved it by 0.01 dB. These runs
were made on an earlier drawing of the array, whose R was 0.842 % light
against 0.854 % now; the CI run of 4c5dfdb, on the present array, gives
56.30 (tt), 56.16 (ss_hot), 56.55 (ss_cold) and 55.86 (ff_hot) dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - THD (dB)
     - SAR noise (uV rms)
     - kT/C (uV rms)
     - Track (ps)
     - Tracking HD3 (dBc)
     - Top-plate share
     - CPU (s)
   * - tt
     - 56.26
     - -66.42
     - 244
     - 99
     - 188
     - -82.0
     - 0.704
     - 169
   * - ss_hot
     - 55.96
     - -66.30
     - 285
     - 106
     - 231
     - -76.5
     - 0.727
     - 153
   * - ss_cold
     - 56.46
     - -66.18
     - 208
     - 90
     - 221
     - -78.2
     - 0.716
     - 165
   * - ff_hot
     - 55.69
     - -66.57
     - 313
     - 109
     - 175
     - -82.3
     - 0.691
     - 163

The model's comparator offsets are systematic only: comparator 4's
offset from the comparator-alone bench stands for all seven comparators,
and neither the flash nor the SAR comparator gets a random offset. That
bench fires the comparator on its own edges, so the channel's tap settling
at the flash decision, which puts comparator 4's threshold 1.5 mV (tt) to
8.4 mV (ss_hot) below nominal (design notes, section 4.2), is not in the
model either. Both stay within the correction range, so the SNDR does not
see them, and they stand in ``signoff/pending`` (``model_flash_offsets``).

The row ``model_sndr`` (54 dB) is met at every corner. The stretch row
(56 dB) is met at tt and ss_cold and missed at ss_hot and ff_hot. The
block runs take 137 to 154 s of the CPU time, the model 11 to 17 s.
Noise is given at the top plates for the SAR comparator and at the input
for kT/C.

The SNDR at tt was split by rerunning the model with effects left out.
Ideal parameters give 60.96 dB. The extracted array's weights and
top-plate capacitance alone give 58.56 dB, because R is 0.84 % light
and the code steps at its transitions are short by about 0.5 LSB. The
split was run on an extraction with R 0.842 % light; the present array's
R is 0.854 % light, and the split was not run again on it. Unit
mismatch brings this to 57.18 dB and noise without mismatch to
57.44 dB. Settling leaves no measurable part at tt.

4.2 Long records (``make model_record``)
----------------------------------------

``make model_record`` runs ``model_sndr`` at tt for its parameters, then
``benches/model_record.py`` on the model with every effect on, and
``doc/plots/plot_model.py`` draws the plots. The figures below are from
one run (249 s of simulator CPU after the block runs). A slow ramp of
1/16 LSB a conversion (16476 conversions) gives a worst DNL of +0.81 LSB
and a worst INL of -0.88 LSB, with no missing code. A 16384-point record
at 12.395 MHz and -1 dBFS gives 56.26 dB, as the 4096-point one does.

The SNDR against input level at 12.396 MHz is given below.

.. list-table::
   :header-rows: 1

   * - Level (dBFS)
     - -40
     - -20
     - -10
     - -6
     - -3
     - -1
   * - SNDR (dB)
     - 19.85
     - 38.78
     - 47.79
     - 51.82
     - 54.46
     - 56.26

Noise and unit mismatch take 1.2 and 0.6 dB of the 3.2 dB by which the
-20 dBFS figure falls short of an ideal 10-bit converter. The SNDR
against frequency at -1 dBFS is given below.

.. list-table::
   :header-rows: 1

   * - Frequency (MHz)
     - 1.105
     - 4.950
     - 8.551
     - 12.396
   * - SNDR (dB)
     - 56.18
     - 56.29
     - 56.39
     - 56.26

.. image:: plots/model_spectrum.png

.. image:: plots/model_linearity.png

The INL steps by about 0.5 LSB every 64 codes, at each transition of R.

4.3 Model against transistors
-----------------------------

The conversion bench converts its twelve held inputs on the model too,
without kT/C, comparator noise, jitter or unit mismatch, which the
transistor transient does not have. The table gives one run of
the conversion bench at tt in the CI run of 4c5dfdb (schematic with the
extracted CDAC, each U pair moving on its comparator's decision and S on
the first decision, one ``sg13g2_inv_1`` and 50 fF on each core output),
1262 s of simulator CPU with the model's block runs. The CI runs of
23d9b83 and of 0f4d978, with S and U on the flash readies in the
latter, gave the same codes.

.. list-table::
   :header-rows: 1

   * - Input
     - Ideal
     - Transistors
     - Model
   * - sign-4.3
     - 507
     - 507
     - 507
   * - sign+4.3
     - 516
     - 516
     - 516
   * - +T1-4.3
     - 539
     - 540
     - 539
   * - +T1+4.3
     - 548
     - 548
     - 547
   * - -T4-4.3
     - 283
     - 284
     - 284
   * - -T4+4.3
     - 292
     - 292
     - 292
   * - +T7-4.3
     - 923
     - 923
     - 923
   * - +T7+4.3
     - 932
     - 931
     - 931
   * - sign-2.5
     - 509
     - 509
     - 509
   * - sign+2.5
     - 514
     - 514
     - 514
   * - sign-3.5
     - 508
     - 508
     - 508
   * - sign+3.5
     - 515
     - 515
     - 515

``model_delta_lsb`` is 1 at tt (limit 2). The same run gave 1 at
ss_hot (+T1+4.3) and ff_hot (+T1-4.3 and +T1+4.3) and 0 at ss_cold; the
CI run of 23d9b83 gave 1 at all three, on +T1-4.3 at each of them and on
+T1+4.3 at ss_hot.

4.4 Planted fault
-----------------

``tests/faults/boost_source_on_ground.patch`` draws the source of the
bootstrap's boost device M11 on VSS, so the input switches' gates sit at
VDD instead of VDD above the input. On a patched copy of the tree,
``model_sndr`` at ss_hot measured tracking HD3 of -36.9 dBc, a time
constant of 664 ps rising by 730 ps at full scale, and an SNDR of
39.35 dB (155 s of CPU). The fault moves only the sampler's parameters,
which the block runs measure at every corner.

5. Sign decision deadline (``make sign_deadline``)
==================================================

The bench first times the sign comparator alone (its own sampler,
bootstrap and ladder taps, 90 fF on each held net, sclk high for 3 ns) at
-1 mV and -31.6 uV, and takes the regeneration time constant from the two
decision times. From it the bench places two negative inputs so that the
raw decision lands about 50 ps before and 50 ps after the fall of sclk.
An input below the smaller timed one is not extrapolated to. That input
is kept and the high time of the flash clock cycle is moved instead,
which happened at tt. The whole channel then converts 0 V and the early
input in one transient, and the late input and 0 V in a second. The
inputs are negative, so a sign left to the default (positive) is the
wrong one. The table gives one run at each corner (``make
sign_deadline`` on 2c1e2e7, schematic with the extracted CDAC, one
``sg13g2_inv_1`` and 50 fF on each core output, each U pair moving on
its comparator's decision and S on the first). The bench prints the
sign clock to the held sign at 779 ps at tt and 1378 ps at ss_cold. A
former run, before the phase latches, the flash handover and the changes
of section 3.14 of the design notes, gave 0 V as 512 at tt and 511 at
ss_cold, and the early and late inputs as 512 at tt and 511 at ss_cold,
at 2335 and 2434 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Regeneration time constant (ps)
     - 58.3
     - 173.4
   * - Early input (uV), flash clock high (ps)
     - -31.6, 914
     - -60.8, 2016
   * - Late input (uV), flash clock high (ps)
     - -31.6, 814
     - -34.1, 2016
   * - 0 V, first in its transient: code (ideal 512)
     - 512, decided 1.0 ns before the fall
     - 512, default 546 ps after the fall
   * - Early input: code (ideal 511)
     - 512, default (raw decision 51 ps before the fall)
     - 512, default (raw decision 36 ps after the fall)
   * - Late input: code (ideal 511)
     - 512, default (raw decision 44 ps after the fall)
     - 512, default (raw decision 157 ps after the fall)
   * - 0 V after the late input: code (ideal 512)
     - 512, held_b 0.82 ns before the fall
     - 512, default 554 ps after the fall
   * - Worst error (LSB)
     - 1
     - 1
   * - held_both_high (time points)
     - 0
     - 0
   * - Simulator CPU (s)
     - 538
     - 519

Every conversion stays within the 2 LSB of the conversion row, and held
and held_b are never both above VDD/2. None of the placed raw decisions
reached the hold latch before its set inputs closed at the fall, because
the sign buffers and the set gate take about 100 ps after the raw output
crosses VDD/2 (design notes, section 3.12). The early inputs therefore
took the default too, and the redundancy covered the wrong sign. At tt
the exactly-zero input is decided by the comparator's own small asymmetry
within 1 ns. ss_hot and ff_hot were not run.

With the new hold latch, ``signoff sim signoff/logfoldsar.toml conversion
--corner ss_cold`` (schematic with the extracted CDAC) gave the codes
below, with the model's block runs (4646 s of simulator CPU).

.. list-table::
   :header-rows: 1

   * - Input
     - Code
     - Ideal
     - Error (LSB)
     - Sign to flash (ns)
   * - sign-4.3
     - 507
     - 507
     - 0
     - 2.737
   * - sign+4.3
     - 516
     - 516
     - 0
     - 2.786
   * - +T1-4.3
     - 540
     - 539
     - +1
     - 2.751
   * - +T1+4.3
     - 547
     - 548
     - -1
     - 2.633
   * - -T4-4.3
     - 284
     - 283
     - +1
     - 2.441
   * - -T4+4.3
     - 292
     - 292
     - 0
     - 2.462
   * - +T7-4.3
     - 923
     - 923
     - 0
     - 2.395
   * - +T7+4.3
     - 931
     - 932
     - -1
     - 2.463

``error_lsb`` is 1, as in the run before the change (design notes,
section 7.7). ``analog_power_uw`` is 630, ``sign_to_flash_ns`` 2.7864 and
``model_delta_lsb`` 1.
