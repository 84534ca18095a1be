.. ---------------------------------------------------------------------------
.. datasheet.rst  logfoldsar channel datasheet
.. ---------------------------------------------------------------------------

========================
logfoldsar datasheet
========================

1. Description
==============

logfoldsar is a 10-bit, 25 MS/s flash-assisted SAR ADC channel for the
baseband of a low-IF receiver on IHP SG13G2. It runs from a 1.2 V core
supply and a 250 MHz clock, and converts a 1.8 Vpp differential input in
10 clocks. The input is sampled on the bottom plates of the CDAC for two
clocks. In the third clock a folding flash resolves the sign and a 3-bit
magnitude. Each flash comparator has two samplers, one on the positive and
one on the negative reference set, so both sets settle while the sign is
decided, and the comparators' latches drive the sign and unary capacitors
of the CDAC directly. The SAR then makes seven decisions, one of them
redundant. A SystemVerilog controller adds the raw weights (addition-only
correction) and registers the 10-bit code.

The features are listed below.

* 10 bits at 25 MS/s from a 250 MHz clock, 10 clocks a conversion.
* 1.8 Vpp differential full scale from 0.9 V references, so one LSB is
  1.758 mV.
* Bottom-plate sampling through transmission gates whose NMOS gates are
  bootstrapped VDD above the input.
* Folding flash of a sign detector and seven dual-sampler comparators on
  an rppd ladder, with hold latches that drive the S and U capacitors.
* CDAC of 512 unit capacitors a side with VCM-based switching, drawn
  common-centroid in the kit's MIM capacitors and simulated from its
  extracted netlist.
* Seven SAR decisions with one redundant 32-unit step, so a flash
  threshold may err by up to 32 LSB (56.25 mV) and the sign by up to
  64 LSB.
* Addition-only correction in the controller, co-simulated with the
  transistors through d_cosim and Verilator.
* Tester mode that stops after the flash and shifts out the raw
  thermometer code and a redundancy-use flag (RED), so a production
  tester can find each flash threshold.
* Analog power of 812.4 uW at tt (section 6).

2. Block diagram
================

The signal path is shown below.

::

   VINP/VINN --+--> input TGs (bootstrapped NMOS) --> CDAC, 512 Cu a side --> SAR comparator --> controller --> DOUT[9:0], DRDY
               |                                      S, U1..U7 | R..B0, D    (preamplifier,       (SystemVerilog,   TDO, TSYNC
               |                                          ^     |   ^          double-tail latch)   d_cosim)
               +--> sign detector --- SEL_H/SEL_L --+     |     |   +------------ DAC_EN/DAC_UP <------+
               +--> 7 dual-sampler flash comparators (hold latches) ----> S and U drivers
                       ^ two reference sets from the rppd ladder (LADP..LADN, 32 segments); VTOP from tap 8

Every analog block is one SPICE subcircuit in ``circuits/``, and the
controller is in ``rtl/``. The table lists each block with its file.

================  ===================  ===============================================================
Block             File                 Function
================  ===================  ===============================================================
bootstrap         bootstrap.sp         gate rail held VDD above its input (input sides and VCM)
sample_switch     sample_switch.sp     input TG onto one bottom plate, sized by its weight
top_switch        top_switch.sp        top plate reset to VTOP, whose opening is the sampling instant
cdac_array        cdac_array.sp        unit capacitors of both sides, drawn by layout/cdac_array.py
plate_driver      plate_driver.sp      S and U bottom-plate driver to VREFP, VREFN or float
cdac_driver       cdac_driver.sp       R..D bottom-plate driver to VREFP, VCM, VREFN or float
ladder            ladder.sp            32 rppd segments from LADP to LADN (3.2 kOhm)
sign_comparator   sign_comparator.sp   sign detector with hold latch, drives SEL_H and SEL_L
flash_comparator  flash_comparator.sp  two samplers, a latch for each reference set, shared hold latch
flash_outputs     flash_outputs.sp     S enable at the first flash decision, buffers to SIGN and THERM[7:1]
folding_flash     folding_flash.sp     sign detector and seven flash comparators on their ladder taps
sar_comparator    sar_comparator.sp    PMOS-input preamplifier biased from IBIAS, double-tail latch
clock_gate        clock_gate.sp        phase gating, non-overlap and control buffers
logfoldsar_core   logfoldsar_core.sp   analog top level with the on-chip reference decoupling
logfoldsar_ctrl   logfoldsar_ctrl.sv   controller, SAR bit registers, correction and tester mode
================  ===================  ===============================================================

On each side the CDAC holds a sign capacitor S of 224 Cu, seven unary
capacitors U1 to U7 of 32 Cu, the redundant R of 32 Cu, the binary B4 to
B0 of 16, 8, 4, 2 and 1 Cu and the termination D of 1 Cu. VTOP, the reset
level of every top plate, is about 0.225 V and is taken from ladder tap 8
through 5 kOhm of rppd.

3. Pins
=======

3.1 Analog top level
--------------------

The analog top level (``circuits/logfoldsar_core.sp``) has the pins below.

========================  =========  ==============================================================================================
Pin                       Direction  Function
========================  =========  ==============================================================================================
VINP, VINN                in         differential input, 0 to 0.9 V each about VCM
VREFP, VREFN, VCM         in         CDAC references 0.9 V, 0 V and 0.45 V, each decoupled on chip by 14 pF
LADP, LADN                in         ladder references 0.9 V and 0 V, on their own pins
IBIAS                     in         10 uA into the chip for the SAR preamplifier
CLK                       in         250 MHz clock
TRACK, FLASH, SAR         in         phases from the controller
DAC_EN[5:0], DAC_UP[5:0]  in         R and B4..B0 drivers, from the controller's bit registers
SIGN, THERM[7:1]          out        held flash decisions, valid from the rising edge at 12 ns to the next track, buffered
                                     from the hold latches; each drives up to one sg13g2_inv_1 input and 50 fF
CMP_P, CMP_N, CMP_READY   out        SAR comparator outputs (input above the DAC, below it, decided); each drives up to one
                                     sg13g2_inv_1 input and 50 fF
VDD, VSS                  supply     1.2 V core supply and ground
========================  =========  ==============================================================================================

3.2 Controller
--------------

The controller (``rtl/logfoldsar_ctrl.sv``) has the ports below. Bit 5 of
DAC_EN and DAC_UP drives R, and bit 0 drives B0.

========================  =========  ==================================================
Port                      Direction  Function
========================  =========  ==================================================
CLK                       in         clock
RST_N                     in         asynchronous reset, released synchronously
TEST                      in         tester mode, taken at the start of each conversion
SIGN, THERM[7:1]          in         flash hold latches
CMP_P, CMP_N, CMP_READY   in         SAR comparator
TRACK, FLASH, SAR         out        phases to the clock gating
DAC_EN[5:0], DAC_UP[5:0]  out        R and B4..B0 drivers
DOUT[9:0], DRDY           out        corrected code and its one-clock strobe
TDO, TSYNC                out        tester frame and its first-bit marker
========================  =========  ==================================================

4. Operating conditions
=======================

The channel is specified from 1.08 to 1.32 V and from -20 to 85 C. The
specification's limits give the four corners below, the same for the
channel and for the drawn array, and a row that names one corner is judged
there alone.

=======  =======  =======  ===============  =============================
Corner   Process  VDD (V)  Temperature (C)  Resistors, capacitors and HBT
=======  =======  =======  ===============  =============================
tt       tt       1.20     27               typical
ss_hot   ss       1.08     85               wcs
ss_cold  ss       1.08     -20              wcs
ff_hot   ff       1.32     85               bcs
=======  =======  =======  ===============  =============================

The references and the clock come from the bench, which drives each pin
through the source impedance given in the table. The channel decouples its
own references on chip.

============  ==============================  ==========================
Source        Value                           Bench impedance and edges
============  ==============================  ==========================
VINP, VINN    0 to 0.9 V each about VCM       50 Ohm a side, 50 ps edges
VREFP, VREFN  0.9 V and 0 V                   10 Ohm each
VCM           0.45 V                          10 Ohm
LADP, LADN    0.9 V and 0 V                   10 Ohm each
IBIAS         10 uA into the chip             current source
CLK           250 MHz, 50 % duty, 0 V to VDD  50 Ohm, 50 ps edges
============  ==============================  ==========================

The ladder draws about 280 uA from LADP (design notes, section 3.5), which
is why it has reference pins of its own. The ideal codes of every bench
are computed from the 0.9 V bench reference.

5. Timing
=========

5.1 Conversion
--------------

A conversion takes 10 clocks (40 ns). Time is counted from the rising edge
that starts it. The controller sets TRACK, FLASH and SAR on the rising edge
half a clock ahead, and the clock gating takes them in latches that are
open while CLK is low, so every phase moves on a falling edge of CLK
itself. The table gives the edges as the clock gating produces them.

=========  =======  ========================================================================================
Time (ns)  Edge     Action
=========  =======  ========================================================================================
-2 to 6    falling  Track, from the fall at 38 ns of the previous conversion, with the top plates at VTOP.
6          falling  Track ends and the flash phase starts. The top switches open, then the input TGs.
6 to 8              Prepare. The flash samplers move to both reference sets and every CDAC plate floats.
8          rising   The sign detector fires. Its held decision (SEL_H or SEL_L) fires the seven comparators.
8 to 12             Each flash decision moves its U capacitors at once, and S moves with the first of them.
                    The flash step settles, except at 1.08 V on slow devices, where 0.7 mV (85 C) to 3.9 mV
                    (-20 C) of it are left at R for inputs a few LSB from the sign threshold (section 10.3).
10         falling  The flash phase ends and the SAR phase starts. R..D move to VCM.
12         rising   The controller reads SIGN and THERM[7:1]. The SAR comparator makes decision R.
14 to 34   falling  The cycle moves on to the next bit, and the bit just ended is frozen.
16 to 36   rising   Decisions B4, B3, B2, B1, B0 and L, one a clock.
38         falling  The seven bits are taken for the code, and track restarts.
40         rising   DOUT is registered and DRDY is high for one clock.
=========  =======  ========================================================================================

A SAR decision is recorded by a register of its bit, which CMP_READY,
gated with CLK, sets in the bit's own cycle. DAC_EN follows that register
through one gate, and DAC_UP of the bit in its cycle follows CMP_P and
CMP_N. A bit still undecided at the fall of its clock is taken as 0. Its
DAC_EN is then asserted with DAC_UP low, the code counts 0, and a later
decision cannot change it. From a rising edge of CMP_READY to DAC_EN the
routed controller takes 0.83 ns at the slow corner with the drivers' 47 fF
and a 5 % derate (section 9), and the channel decks carry 0.9 ns on
that path. From a rising edge of CLK to TRACK, FLASH and SAR it takes
1.22 ns at the slow corner (section 9), under the 1.7 ns that the clock
gating's latches allow, and the channel decks carry 1.25 ns. In reset
every switch is open, so the bootstraps charge before the first track.

The registers of the SAR bits are given below.

===============  ==========================================  ===========================================================================
Register         Clock                                       Content
===============  ==========================================  ===========================================================================
sar_cycle[6:0]   falling edge of CLK                         the cycle, one-hot over R, B4..B0 and L
decided[6:0]     rising edge of CMP_READY while CLK is high  decision k came in its cycle (cleared from the start of track and in reset)
bit_value[6:0]   falling edge of CLK                         bit k, frozen at the fall of its clock
bit_missed[5:0]  falling edge of CLK                         bit k undecided at that fall, which asserts DAC_EN with DAC_UP low
previous_up      falling edge of CLK                         the last decision, which tells which comparator output moves first
===============  ==========================================  ===========================================================================

The sign decision is frozen at the fall of its clock. Its two held
outputs form one exclusive latch, which the comparator's outputs can set
only while the clock is high, and an undecided sign is set positive at
the fall, which the redundancy covers (design notes, section 3.12). An
input of exactly 0 V converts to 512 at ss_cold and at tt
(``make sign_deadline``, run records, section 5). The flash decisions
have no deadline yet and must have settled by the read at 12 ns. Each
U pair moves on its comparator's two outputs, which stay low until it
decides, and the S drivers are enabled by the first of the fourteen, so
that S and the U capacitors move together (design notes, section 3.14).
Should both outputs of a comparator be high, its drivers take VREFN and
never connect VREFP to VREFN. From the sign clock to the last flash
comparator's ready, two gates after its decision, the conversion bench
measured 1.41 to 1.63 ns at tt and 2.49 to 3.05 ns at ss_cold, against 1.1 ns in the
timing budget (schematic with the extracted CDAC, CI run of 4c5dfdb). The
SAR comparator's R
decision took 458.1 ps at tt and 791.9 ps at ss_cold with the
controller's load on its outputs, against 0.7 ns in the budget, which
ss_cold misses by 92 ps (``make sar_deadline``, run records, section 3).

5.2 Code
--------

The flash thresholds are at 0 (sign) and at plus or minus (64j - 32) LSB
for comparator j = 1 to 7, which is 56.25, 168.75, 281.25, 393.75, 506.25,
618.75 and 731.25 mV. The unary capacitor of comparator j is driven by its
output c_j on either sign, and the corrected code is

::

   DOUT = 448 S + 64 (c1 + ... + c7) + 64 R + 32 B4 + 16 B3 + 8 B2 + 4 B1 + 2 B0 + L

which spans 0 to 1023 with DOUT = floor(Vin / LSB) + 512.

The SAR part (64 R + 32 B4 + ... + L) reaches 64 LSB either side of the
flash estimate. A conversion used the redundancy when its SAR part leaves
the nominal interval of its flash state, given in the table.

==================  ================
Flash state         Nominal SAR part
==================  ================
S = 1, every c = 0  64 to 95
S = 0, every c = 1  32 to 63
S = 0, every c = 0  0 to 95
S = 1, every c = 1  32 to 127
any other           32 to 95
==================  ================

5.3 Tester mode
---------------

With TEST high at the start of a conversion, the conversion stops after
the flash clock and takes 12 clocks. The frame below leaves on TDO on the
rising edges at 12 to 44 ns, one bit a clock, and is sampled on the
falling edges. TSYNC is high during bit 0.

======  ================  ====================
Bit     Rising edge (ns)  TDO
======  ================  ====================
0       12                SIGN
1 to 7  16 to 40          THERM[7] to THERM[1]
8       44                RED
======  ================  ====================

RED is set by a normal conversion that used the redundancy (section 5.2),
and cleared as it is loaded into a frame or by reset, so it covers the
normal conversions since the previous frame.

6. Performance
==============

The table gives every row of the specification and the project's two
flash rows, with the worst figure over the corners and the corner of that
figure. The margin is the distance from the figure to the limit, negative
where the limit is missed. Errors are marked before or after correction.
The channel benches simulate the schematic with the extracted CDAC array,
and every block other than the array is a schematic with junction areas
and estimated wire loads.

======================  ===============  ===========================  =============  ==============  ===========  ==================================  ====  =========================================
Row                     Limit            Worst figure                 Corner         Margin          Correction   Source                              Run   State
======================  ===============  ===========================  =============  ==============  ===========  ==================================  ====  =========================================
conversion_typical      max 2 LSB        1 LSB                        tt             1 LSB           after        schematic, extracted CDAC           CI    met
conversion              max 2 LSB        1 LSB                        every corner   1 LSB           after        schematic, extracted CDAC           CI    met
flash_offset_sigma      max 8 mV         7.92 mV                      ss_cold        0.08 mV         before       schematic                           CI    met
flash_in_range          max 100 %        45.97 %                      ss_cold        54.03 %         before       schematic                           CI    met
sar_comparator_noise    max 0.6 mV rms   0.31 mV rms                  ff_hot         0.29 mV rms                  schematic, .noise estimate          CI    met
cdac_settling           max 2.5 ns       2.29 ns                      ss_hot         0.21 ns                      extracted CDAC                      CI    met
tester_threshold        max 3 mV         3.625 mV                     ss_hot         -0.625 mV       before       schematic, extracted CDAC           CI    open, 1.625 mV at tt, 0.125 mV at ss_cold, 2.375 mV at ff_hot
analog_power            max 1000 uW      812.4 uW                     tt             187.6 uW                     schematic, extracted CDAC           CI    met
model_sndr              min 54 dB        55.86 dB                     ff_hot         1.86 dB         after        model                               CI    met
model_sndr_stretch      min 56 dB        55.86 dB                     ff_hot         -0.14 dB        after        model                               CI    missed at ff_hot, gates nothing
model_agreement         max 2 LSB        1 LSB                        three corners  1 LSB           after        model against the schematic         CI    met, 0 LSB at ss_cold
logic_bench             max 0 failures   0                            tt             0                            model, controller RTL               CI    met
logic_reset             max 0 unknown    0                            tt             0                            controller RTL                      CI    met
flow_violations         max 0            0                            slow, fast     0                            routed controller                   CI    met
flow_setup_slack        min 0 ns         0.056 ns                     slow, fast     0.056 ns                     routed controller, extracted        CI    met
flow_hold_slack         min 0 ns         0.123 ns                     slow, fast     0.123 ns                     routed controller, extracted        CI    met
cdac_settling (array)   max 2.5 ns       2.29 ns                      ss_hot         0.21 ns                      extracted CDAC                      CI    met
flash_overstress        max 0 V          0.10 V beyond VDD            ss_cold        -0.10 V                      schematic                           CI    open, best 0.084 V at ss_hot
flash_top_plate         min -0.3 V       -0.28 V                      ss_cold        0.02 V                       schematic                           CI    met
======================  ===============  ===========================  =============  ==============  ===========  ==================================  ====  =========================================

Every figure comes from the CI run of 4c5dfdb (``.ci/run`` on a fresh
clone). The channel benches simulate the schematic with the extracted CDAC
array. The first cdac_settling row is the channel's, and the second
belongs to the drawn array's own configuration. Both simulate the
extracted array with its drivers and the SAR comparator as load. The
tester_threshold figure compares comparator 4's threshold in tester mode
with the direct bench, the folding flash on its own ladder fired on the
channel's replayed edges (design notes, section 4.2). The channel runs
carry the routed controller's 0.9 ns from a comparator edge to DAC_EN and
its 1.25 ns from CLK to the phases at the slow corner (section 9).
The project's row flash_overstress is missed, and flash_top_plate is met.
The conversion rows hold for twelve held inputs: 4.3 LSB from the sign,
+T1, -T4 and +T7 thresholds, and 2.5 and 3.5 LSB either side of the sign
threshold, where the SAR's R decision lies at the sign threshold too.
Those four inputs convert exactly at every corner, with one
sg13g2_inv_1 and 50 fF on each core output.

The analog power includes about 250 uW in the ladder and the charge of
the controller's loads on the core outputs. The first
conversion after reset in each transient reads 817 to 836 uW at tt, and
the others 802 to 817 uW (design notes, section 4.3). The SAR preamplifier drew 176 uA at ss_cold to
197 uA at ff_hot in the CI run, 18 times the 10 uA of IBIAS as designed.

The plot shows the top-plate difference through the conversion of an
input 4.3 LSB above the sign threshold at tt (schematic with the extracted
CDAC, ``make plots`` on 23d9b83, drawn by ``doc/plots/plot_conversion.py``). The flash step
is followed by seven SAR decisions, which bring the difference to within
one LSB.

.. image:: plots/conversion_tt.png
   :alt: Top-plate difference and SAR clock through one conversion at tt

7. Linearity and noise
======================

7.1 SNDR
--------

The specification asks for at least 54 dB SNDR from the model for a
near-Nyquist tone at -1 dBFS (12.4 MHz), with the model's parameters taken
from block runs at the same corner, and for 56 dB as a stretch. The
model (``model/logfoldsar_model.sv``) runs the controller RTL around a
real-number analog part whose parameters come from block runs that the
``model_sndr`` bench makes at its corner: the extracted array's group
weights and top-plate capacitance, unit mismatch of the MIM capacitors
with a fixed seed, the sampler's tracking time constant and HD3, kT/C,
the ladder taps, the sign and flash thresholds and delays, the SAR
comparator's offset, delay and .noise estimate, and the settling of the
flash and SAR steps. Clock jitter is an assumption of 1 ps rms. The table
gives the SNDR of a 4096-point coherent record (2031 cycles, 12.396 MHz)
at each corner (CI run of 4c5dfdb).

==========  =========  =========  ===================
Corner      SNDR (dB)  THD (dB)   Stretch (56 dB)
==========  =========  =========  ===================
tt          56.30      -66.58     met
ss_hot      56.16      -66.44     met
ss_cold     56.55      -66.63     met
ff_hot      55.86      -66.78     missed
==========  =========  =========  ===================

The noise and distortion budget of the architecture (section 6) allows
1.13 mV rms in all at 54 dB. At tt the model gives 60.96 dB with ideal
parameters, 58.56 dB with the extracted weights alone (R 0.842 % light in
the extraction that this split used; 0.854 % in the present array), and
57.18 dB with unit mismatch added (run records, section 4.1).

.. image:: plots/model_spectrum.png
   :alt: Spectrum of the model's 16384-point record at tt

7.2 Linearity
-------------

A slow ramp of 1/16 LSB a conversion on the model at tt (``make
model_record``, 16476 conversions, every effect on) gives a worst DNL of
+0.81 LSB and a worst INL of -0.88 LSB after correction, with no missing
code. A 16384-point record at 12.395 MHz and -1 dBFS gives 56.26 dB. The
SNDR against input level and frequency is in the run records, section
4.2.

.. image:: plots/model_linearity.png
   :alt: Transfer curve, DNL and INL of the model at tt

7.3 Noise
---------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the SAR comparator's input noise is an estimate. The
``sar_noise`` deck runs .noise on the preamplifier loaded by the latch,
integrates its output noise, refers it to the input by the low-frequency
gain and adds the latch's input pair. The CI run gave 0.21 mV rms at
ss_cold to 0.31 mV rms at ff_hot, against the design target of 0.40 mV rms
and the specification's 0.6 mV rms. At the six crossed corners of
``make crossed`` the estimate was 0.210 to 0.285 mV rms (run records,
section 2).

8. Layout
=========

The CDAC array is drawn by ``layout/cdac_array.py`` (``make gds``) with
IHP's cmim PCell. It holds 32 x 32 units of 1.15 um on a 4.0 um pitch
inside one ring of dummy units, and measures 196.3 um x 142.8 um
(28,032 um2) with its buses. Column pairs alternate P N N P, so each side
owns 16 columns with its centroid at the array centre, and the upper half
is the point image of the lower half. The top plates of a column are
joined by a TopMetal1 strip and the bottom plates by Metal3 tracks under
the plates, so the two never cross inside the ring. The eight 32-unit
groups have tracks of equal length. ``signoff run signoff/cdac.toml``
passes DRC and LVS and extracts the array (capacitance only).

The table gives the extracted capacitance of each group between its
bottom-plate net and its top plate, and its error against the schematic
ratio with the unit taken from the whole side (2.449 fF). It is made by
``python3 -m measure.weights`` on the netlist of ``signoff extract
signoff/cdac.toml cdac_array`` on 4c5dfdb (extracted layout, capacitance
only).

========  ==============  ==============  ================  ================
Group     P (fF)          N (fF)          P error (%)       N error (%)
========  ==============  ==============  ================  ================
S         548.95          548.94          +0.080            +0.105
U1 to U6  78.35 to 78.36  78.33 to 78.34  -0.010 to 0.000   -0.010 to -0.001
U7        78.48           78.46           +0.152            +0.152
R         77.69           77.68           -0.854            -0.842
B4        39.10           39.07           -0.203            -0.244
B3        19.60           19.57           +0.039            -0.071
B2        9.86            9.81            +0.623            +0.176
B1        4.98            4.94            +1.592            +0.870
B0        2.49            2.47            +1.500            +0.962
D         2.49            2.47            +1.685            +0.777
========  ==============  ==============  ================  ================

R lies in the outermost rows and is 0.85 % (0.27 LSB) light. The top
plates carry 66.4 fF (P) and 48.2 fF (N) to ground and 68.5 fF between
them, so the comparator sees about 0.73 of the sampled signal at ss_hot,
against 0.80 on the schematic array. With the extracted array the
conversion bench at tt gives +1, +1 and -1 LSB on three of its eight
inputs, where the schematic array gave 0 (design notes, section 6.7).

.. image:: plots/cdac_layout.png
   :alt: Drawn CDAC unit array with its dummy ring and buses

9. Controller implementation
============================

The controller goes through the stock OpenROAD flow on sg13g2_stdcell to
routing (``make flow``, the ``flow`` bench). The routed design is
extracted and timed at the slow corner (1.08 V, 125 C) and the fast
corner (1.32 V, -40 C) with a 5 % derate. The constraints bound the path
from CMP_READY, CMP_P and CMP_N to DAC_EN and DAC_UP by 0.9 ns, the
delay that the channel decks give that path, with 47 fF on every driver
output.

The SAR bits are registers so that this path can be timed. CMP_READY,
gated with CLK, clocks one register a bit, and the path to DAC_EN is one
gate, a register and one gate. The clock tree is built for CLK alone, and
the gate is set to drive 2 ahead of it (``flow/ready_gate.tcl``). The
table gives the figures that the design notes record from the flow bench
after routing and extraction.

================================  ============  ============================
Figure                            Value         Run
================================  ============  ============================
CMP_READY to DAC_EN, slow corner  0.83 ns       flow bench, design notes 7.1
CMP_READY gate at drive 2         0.19 ns       flow bench, design notes 7.5
route violations                  0             CI run of 4c5dfdb
worst setup slack, slow and fast  0.056 ns      CI run of 4c5dfdb
worst hold slack, slow and fast   0.123 ns      CI run of 4c5dfdb
CLK rise to TRACK, slow corner    1.22 ns       flow bench, design notes 7.7
================================  ============  ============================

The phases leave the controller on the rising edge half a clock ahead of
the falling edge that moves them, and must reach the clock gating's
latches 0.3 ns ahead of that edge. A phase set on the falling edge
itself, as in the first controller, took 0.99 ns from CLK at the slow
corner and shortened prepare by as much, and the conversion missed by
5 LSB at ss_cold (design notes, section 7.7).

10. Verification
================

10.1 Benches
------------

The benches below are run by ``signoff`` at the four corners unless the
table says otherwise. ``make ci`` also runs the pytest tests of the
measurement code and the controller's own testbench in Icarus.

=============  =======================================================================================  ==================================================
Bench          What it checks                                                                           Rows
=============  =======================================================================================  ==================================================
conversion     whole channel with the controller in d_cosim, twelve held inputs: 4.3 LSB either side    conversion_typical, conversion, analog_power
               of the sign, +T1, -T4 and +T7 thresholds, and 2.5 and 3.5 LSB either side of the sign
               threshold; one sg13g2_inv_1 and 50 fF on each core output; analog power, sign to flash
               delay
threshold      comparator 4's positive threshold by a serial search in tester mode on the whole         tester_threshold
               channel, within 4 mV of the direct bench on the folding flash, to 0.25 mV
flash_mc       ladder, sign detector, seven flash comparators and the SAR comparator on the edges of a  flash_offset_sigma, flash_in_range
               block run of the clock gating, each bisected, 30 fixed-seed mismatch draws at ss_cold
sar_noise      .noise of the preamplifier loaded by the latch, tail headroom, mirrored current          sar_comparator_noise
cdac_settle    extracted array with its drivers and the SAR comparator as load, flash and B4 steps      cdac_settling at ss_hot, both configurations
flash_stress   unselected flash sets at full-scale input, gate voltages and lowest top plate            flash_overstress, flash_top_plate
logic_bench    self-checking bench of the controller around the model in Icarus, reset test, no corner  logic_bench, logic_reset
flow           stock OpenROAD flow to routing, timed after extraction at its slow and fast corners      flow_violations, flow_setup_slack, flow_hold_slack
DRC and LVS    the drawn array against the kit's rules and against its schematic                        required of the drawn array
sar_deadline   an R decision 50 ps either side of the fall of its clock, tt and ss_cold                 none (make sar_deadline, outside CI)
sign_deadline  exactly 0 V and a sign decision either side of the fall of its clock, tt and ss_cold     none (make sign_deadline, outside CI)
sampler        Ron over 0 to 0.9 V and tracking HD3 of one input switch and its bootstrap               none (make sampler, outside CI)
=============  =======================================================================================  ==================================================

The logic bench converts the held inputs, both sides of every flash
threshold and a sweep. It reads tester frames of every thermometer state,
checks RED at both bounds of every nominal interval and one step past
each, and forces sign and flash errors, missed SAR decisions, a ready
with no delay and resets within a conversion.

10.2 Planted faults
-------------------

Each planted fault is a patch that ``signoff`` applies to a copy of the
design, which must then fail where the table says.

======================  ==============================================================================  ================
Fault                   Slip                                                                            Caught by
======================  ==============================================================================  ================
driver_long_pmos        VREFP leg of the S and U plate driver drawn with l=1.3u for 0.13u               cdac_settling
boost_source_on_ground  source of the bootstrap's boost device on VSS in place of the input             model_sndr
red_interval_bound      upper bound of the nominal SAR part for S = 0 and every c = 1 written as 64     logic_bench
s_track_slice           the layout's full-row test slices its list, so S is drawn on the binary tracks  LVS of the array
======================  ==============================================================================  ================

The bootstrap fault leaves the input switches' gates at VDD, so their
resistance follows the input. The sampler run of model_sndr then gives
tracking HD3 near -37 dBc at ss_hot, and the model's SNDR falls to
39.35 dB there (run records, section 4).

10.3 Not verified
-----------------

The table gives every entry of ``signoff/pending`` in plain words.

========================  ============================================================================================
Entry                     What is not verified
========================  ============================================================================================
tester_threshold          Comparator 4's threshold found in tester mode agrees with the direct bench within 1.625 mV at
                          tt, 0.125 mV at ss_cold and 2.375 mV at ff_hot, but lies 3.625 mV above it at ss_hot, over
                          the 3 mV limit. The tester-mode integration setting was validated on former circuits only,
                          where the tt and ff_hot figures were 0.25 to 0.5 mV below the reference's.
flash_overstress          At full scale a gate of an unselected flash set sees up to 0.10 V beyond VDD, of which the
                          bench's own drivers put 0.05 to 0.09 V on the control gates.
boot_rail_load            The seven flash comparators' input-gate RCs load the bootstrap rails, and their effect on the
                          CDAC switches' tracking and on model_sndr is not measured.
flash_timing              At ss_cold the sign and flash take 2.5 to 3.1 ns from the sign clock to the last flash ready
                          against 1.1 ns in the budget. Every held input converts within 1 LSB at every corner, also
                          2.5 and 3.5 LSB from the sign threshold, but at 1.08 V on slow devices the flash step has not
                          settled when R is decided at 12 ns. For the inputs 2.5 to 4.3 LSB from the sign threshold
                          2.4 to 3.9 mV of top-plate difference are left at R at ss_cold (up to 5.3 mV, or 3 LSB, at
                          the input) and up to 0.7 mV at ss_hot, on the side of the settled residue.
model_flash_offsets       The model gives every flash comparator comparator 4's systematic offset from the
                          comparator-alone bench, with no random comparator offsets and without the channel's tap
                          settling (1.5 to 8.4 mV below nominal).
decision_deadlines        The flash decisions have no deadline or default. A flash decision after the THERM read still
                          switches its capacitor, and the flash hold latches are not exclusive.
ci_time                   CI took 2816 s (CI run of 4c5dfdb) against its 45-minute budget and 30-minute aim, mostly
                          in flash_mc (135 CPU minutes against 100) and the threshold bench's serial chain (61 CPU
                          minutes against 50), which starts after the last flash_mc sample.
========================  ============================================================================================
