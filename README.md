# logfoldsar

logfoldsar is a 10-bit, 25 MS/s flash-assisted SAR ADC channel on IHP SG13G2
for the baseband of a low-IF receiver. It runs from a 1.2 V core supply and a
250 MHz clock, and converts a 1.8 Vpp differential input in 10 clocks: two of
bottom-plate sampling, one in which a folding flash resolves the sign and a
3-bit magnitude, and seven SAR decisions, one of them redundant. The flash
comparators sample twice, so both reference sets settle while the sign is
decided, and their latches drive the CDAC's sign and unary capacitors
directly. A SystemVerilog controller adds the raw weights (addition-only
correction) and has a tester mode that shifts out the raw flash code and a
redundancy-use flag. The CDAC unit array is drawn common-centroid in the
kit's MIM capacitors and every channel simulation uses its extracted
netlist.

## 1. Block diagram

```
 VINP/VINN --+--> input TGs (bootstrapped NMOS) --> CDAC, 512 Cu a side --> SAR comparator --> controller --> DOUT[9:0], DRDY
             |                                      S, U1..U7 | R..B0, D    (preamplifier,       (SystemVerilog,   TDO, TSYNC
             |                                          ^     |   ^          double-tail latch)   d_cosim)
             +--> sign detector --- SEL_H/SEL_L --+     |     |   +------------ DAC_EN/DAC_UP <------+
             +--> 7 dual-sampler flash comparators (hold latches) ----> S and U drivers
                     ^ two reference sets from the rppd ladder (LADP..LADN, 32 segments); VTOP from tap 8
```

## 2. Results

The table follows the datasheet (`doc/datasheet.rst`, section 6) and gives
each row of the specification with its worst figure from one run of
`.ci/run` on a fresh clone of commit 4c5dfdb (the run of section 2.2).
Rows that name the extracted CDAC simulate the array's extracted netlist
(capacitance only) inside the channel; every other block is a schematic
with junction areas and estimated wire loads. Errors are after correction
unless the row says otherwise.

| Row | Limit | Figure | Source | State |
|---|---|---|---|---|
| conversion_typical: worst code error, twelve held inputs (4.3 LSB from the sign, +T1, -T4 and +T7 thresholds, 2.5 and 3.5 LSB either side of the sign threshold), tt | 2 LSB | 1 LSB | schematic, extracted CDAC | met |
| conversion: the same at every corner | 2 LSB | 1 LSB at tt, ss_hot, ss_cold and ff_hot, with the routed controller's delays (1.25 ns from CLK to the phases, 0.9 ns from a comparator edge to DAC_EN) and one sg13g2_inv_1 and 50 fF on each core output; the inputs 2.5 and 3.5 LSB from the sign threshold convert exactly at every corner | schematic, extracted CDAC | met |
| analog_power at tt | 1000 uW | 812.4 uW (ladder about 250 uW, controller loads included) | schematic, extracted CDAC | met |
| flash_offset_sigma, comparator 4, 30 samples at ss_cold (before correction) | 8 mV | 7.92 mV, fired on the channel's edges | schematic | met |
| flash_in_range, 30 samples at ss_cold (before correction) | 100 % | 45.97 % | schematic | met |
| sar_comparator_noise (estimate from .noise) | 0.6 mV rms | 0.21 (ss_cold) to 0.31 (ff_hot) mV rms | schematic | met |
| cdac_settling at ss_hot | 2.5 ns | 2.29 ns | extracted CDAC | met |
| tester_threshold, comparator 4, against the direct bench | 3 mV | 1.625 mV at tt, 0.125 mV at ss_cold, 2.375 mV at ff_hot, 3.625 mV at ss_hot | schematic, extracted CDAC | open (missed at ss_hot) |
| model_sndr: SNDR at 12.396 MHz and -1 dBFS | 54 dB | 55.86 (ff_hot) to 56.55 (ss_cold) dB | model, parameters from schematic blocks and the extracted CDAC | met |
| model_sndr_stretch (gates nothing) | 56 dB | 55.86 dB at ff_hot | model | missed at ff_hot |
| model_agreement: worst code difference, twelve held inputs | 2 LSB | 1 LSB at tt, ss_hot and ff_hot, 0 at ss_cold | model against schematic with extracted CDAC | met |
| logic_bench: failures of the controller's bench around the model | 0 | 0 | model at ideal parameters, controller RTL | met |
| logic_reset: controller outputs unknown after reset | 0 | 0 | controller RTL in Icarus | met |
| flow_violations, flow_setup_slack, flow_hold_slack (slow and fast, 5 % derate) | 0, 0 ns, 0 ns | 0, 0.056 ns, 0.123 ns | routed controller, extracted | met |
| flash_overstress (project row) | 0 V beyond VDD | 0.084 (ss_hot) to 0.101 (ss_cold) V | schematic | open |
| flash_top_plate (project row) | -0.3 V | -0.18 (ff_hot) to -0.28 (ss_cold) V | schematic | met |

Rows marked open stand in `signoff/pending` with their reason, together
with the parts that are not done yet: the deadlines and defaults of the
flash decisions, the flash timing at ss_cold, the bootstrap rails' flash
load, the model's flash offsets and the CI time. The comparator noise is
an estimate from .noise, because ngspice has no periodic noise analysis.
The planted faults were all caught in the same run: driver_long_pmos (cdac_settling 6.50 ns), boost_source_on_ground (model_sndr 35.64 dB at ss_cold), red_interval_bound (one logic_bench failure) and s_track_slice (LVS of the array).

flash_mc now fires its comparators on the edges of a block run of the
clock gating and the sign detector, so the ladder taps still settle when
the flash fires, as in the channel. Every flash threshold moved towards
zero by 1.2 to 7.3 mV (design notes, section 4.5), and flash_offset_sigma
rose from 7.52 mV (CI run of e493202, the bench's own edges) to 7.87 mV
(CI run of b35b04e). With S's enable and the pin buffers (CI run of
0f4d978) it came to 7.92 mV, 0.08 mV inside its limit, and the change was
not traced to one cause. The CI runs of 23d9b83 and 4c5dfdb gave
7.92 mV again: the drivers of the U pairs and S are not in the flash_mc
deck, and the gates they put on SEL_H and SEL_L kept their widths.

The tester-mode threshold has moved with each change to the flash
outputs. Against the direct bench it was 0.125, 1.625 and 0.375 mV off at
tt, ss_cold and ff_hot in the CI run of b35b04e, 1.625, 0.375 and
2.625 mV with S's enable at the first flash ready (0f4d978), and is now
1.625, 0.125 and 2.375 mV with the U pairs moving on their decisions
(23d9b83 and 4c5dfdb). At ss_hot the bench found no threshold inside its
bracket before, then one 3.375 mV off (23d9b83), and 3.625 mV off in the
CI run of 4c5dfdb, where the only change to the design since 23d9b83 is
the array's TopMetal2 stubs (R 0.012 % lighter); both are over the 3 mV
limit. The search's last step is 0.25 mV. The cause of these moves was
not isolated.

At 1.08 V on slow devices the flash step has not settled when R is
decided. The conversion bench prints, for each held input, the top-plate
difference at R less the same just before R's own step: in the CI run
of 4c5dfdb it is at most 3.9 mV at ss_cold (the inputs 2.5 to 4.3 LSB
from the sign threshold; about 3 LSB at the input), 0.7 mV at ss_hot and
under 0.1 mV at tt and ff_hot. Each U pair moves on its comparator's
decision and S on the first decision, and every held input converts
within 1 LSB, but the leftover at ss_cold stays open in `signoff/pending`
(`flash_timing`).

The channel has no feedback amplifier and no self-biased block: the SAR
preamplifier mirrors the 10 uA of IBIAS. No stability or start-up row
applies, and `sar_noise` prints the mirrored current at every corner: in
the CI run the preamplifier drew 175.8 uA at ss_cold to 197.2 uA at ff_hot,
18 times the 10 uA of IBIAS as designed.

### 2.1 Drawn CDAC array

The array is drawn by `layout/cdac_array.py` (`make gds`) with IHP's cmim
PCell: 32 x 32 units of 1.15 um on a 4.0 um pitch inside one ring of dummy
units, 196.3 um x 142.8 um (28,032 um2) with its buses. Column pairs
alternate P N N P, so each side owns 16 columns with its centroid at the
array centre, and the upper half is the point image of the lower half.
Each column's top plates are joined by a TopMetal1 strip, and the bottom
plates by Metal3 tracks under the plates, so top plates and bottom-plate
routes never cross inside the ring. The eight 32-unit groups have tracks
of equal length. `signoff run signoff/cdac.toml` passes DRC and LVS and
extracts the array.

The table gives the extracted capacitance of each group between its
bottom-plate net and its top plate, and its error against the
schematic ratio with the unit taken from the whole side (2.449 fF). It is
made by `python3 -m measure.weights build/extracted/cdac_array.spice`
after `signoff extract signoff/cdac.toml cdac_array` on 4c5dfdb
(extracted layout, capacitance only).

| Group | P (fF) | N (fF) | P error (%) | N error (%) |
|---|---|---|---|---|
| S | 548.95 | 548.94 | +0.080 | +0.105 |
| U1 to U6 | 78.35 to 78.36 | 78.33 to 78.34 | -0.010 to 0.000 | -0.010 to -0.001 |
| U7 | 78.48 | 78.46 | +0.152 | +0.152 |
| R | 77.69 | 77.68 | -0.854 | -0.842 |
| B4 | 39.10 | 39.07 | -0.203 | -0.244 |
| B3 | 19.60 | 19.57 | +0.039 | -0.071 |
| B2 | 9.86 | 9.81 | +0.623 | +0.176 |
| B1 | 4.98 | 4.94 | +1.592 | +0.870 |
| B0 | 2.49 | 2.47 | +1.500 | +0.962 |
| D | 2.49 | 2.47 | +1.685 | +0.777 |

R lies in the outermost rows and is 0.85 % (0.27 LSB) light. The top
plates carry 66.4 fF (P) and 48.2 fF (N) to ground and 68.5 fF between
them, so the comparator sees about 0.73 of the sampled signal at ss_hot
(0.80 on the schematic array).

![CDAC array](doc/plots/cdac_layout.png)

### 2.2 CPU time

The table gives the simulator CPU that each bench printed in the CI run
of 4c5dfdb, against the budget of the architecture (section 7, CPU
minutes as printed under full load). One run of the conversion bench is
three transients of four back-to-back conversions and the model's block
runs on the same inputs. The channel transients run gear at reltol 1e-3,
with xtrtol 7 for the held inputs (design notes, section 5.4). The same
decks printed 43 to 85 % more CPU in the CI run of 23d9b83 (conversion
9206 s, threshold 5218 s, flash_mc 12461 s), on the same circuits but for
the array's TopMetal2 stubs; the cause of that spread between runs was
not isolated.

| Bench | CPU | Budget | Note |
|---|---|---|---|
| conversion, four corners | 4988 s (83 min): 1179 to 1302 s a corner | 110 min | twelve held inputs and the controller's loads |
| threshold, four corners | 3655 s (61 min): 857 to 962 s a corner | 50 min | one tester-mode transient for the edges, eight direct runs, then a serial search of five steps in 4 mV either side of the direct threshold; misses its budget |
| flash_mc, 30 samples at ss_cold | 8107 s (135 min): 246 to 303 s a sample | 100 min | eight runs a sample in one ngspice session, on the channel's edges (design notes, section 4.5); misses its budget |
| model_sndr, four corners | 373 s: 88 to 99 s a corner, 79 to 90 s of it in block runs | 40 min with its fault, the logic bench, the flow and the other faults | its planted fault reruns it at every corner |
| flow | 130 s | (in the 40 above) | two cores |
| logic_bench | 0.9 s | (in the 40 above) | one Icarus run |
| cdac configuration | 70 s for its rows, 8 s of DRC, 4 s for its fault (wall) | 10 min | `signoff run signoff/cdac.toml` |

A whole CI run (`.ci/run` on a fresh clone of 4c5dfdb with an empty HOME)
took 2816 s (47 minutes) of wall time on the 8-core machine,
against the 45-minute budget and the 30-minute aim. The four conversion
corners had finished 16 minutes into the run and the last flash_mc
sample 32 minutes in. `signoff run` starts the benches in the order of
the rows, so the threshold bench, a serial chain, ran after the flash_mc
samples and ended 45 minutes in (design notes, section 5.5). The planted
faults took 134 s. flash_mc and threshold miss their budgets, and CI its
budget and aim with them. This stands in `signoff/pending` as
`ci_time`.

The plot below shows the top-plate difference through the conversion of
+4.3 LSB at tt (schematic with the extracted CDAC, drawn by
`doc/plots/plot_conversion.py` from `signoff sim signoff/logfoldsar.toml
conversion --corner tt` on 23d9b83, as `make plots` runs it): the
flash step, then seven SAR decisions that bring the difference to within
one LSB.

![Conversion at tt](doc/plots/conversion_tt.png)

## 3. Use

The tools below must be on the PATH. `signoff` is the project's sign-off
command and is needed to run the benches and the checks. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`.

| Tool | Used for |
|---|---|
| `signoff` | benches at every corner, specification rows, DRC, LVS and extraction of the array, planted faults |
| ngspice 45 with d_cosim | every transistor simulation |
| Verilator (`ngspice vlnggen`) | the controller inside ngspice |
| Icarus Verilog | the controller's unit testbench, its bench around the model, and the channel model |
| OpenROAD flow under `$FLOW_HOME` with Yosys and OpenROAD | the controller from RTL to routing (`make flow`) |
| KLayout | drawing the CDAC array |
| Python module klayout | the array's via test (tests/test_layout.py) |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| Python 3 with numpy, scipy and pytest | measurement code and its tests |
| matplotlib | the plots of `make plots` and `make model_record` (not needed by CI) |
| IHP SG13G2 kit under `$PDK_ROOT` | models and PCells |

Build the controller for co-simulation and the array, and convert the
twelve held inputs at the typical corner:

    make cosim gds
    signoff sim signoff/logfoldsar.toml conversion --corner tt

Run every test and the whole sign-off (this is what CI runs):

    make ci

Longer runs are make targets whose results are kept in `doc/records.rst`:
`make sampler` runs the sampler bench (Ron over 0 to 0.9 V and tracking
HD3) at the four corners, `make crossed` runs the block benches at six
crossed corners (`corners/crossed.toml`), `make sar_deadline` and
`make sign_deadline` time a SAR and a sign decision either side of its
deadline on the whole channel at tt and ss_cold, and `make model_record`
runs the model at tt for a ramp linearity, a long spectrum and SNDR
against input level and frequency.

## 4. Interface

The analog top level (`circuits/logfoldsar_core.sp`) has the pins below.

| Pin | Direction | Meaning |
|---|---|---|
| VINP, VINN | in | differential input, 0 to 0.9 V each about VCM |
| VREFP, VREFN, VCM | in | CDAC references, 0.9 V, 0 V and 0.45 V, decoupled on chip by 14 pF each |
| LADP, LADN | in | ladder references, 0.9 V and 0 V, on their own pins |
| IBIAS | in | 10 uA into the chip for the SAR preamplifier |
| CLK | in | 250 MHz bench clock |
| TRACK, FLASH, SAR | in | phases from the controller, half a clock ahead; latched in the clock gating while CLK is low |
| DAC_EN[5:0], DAC_UP[5:0] | in | R and B4..B0 drivers, from the controller's bit registers |
| SIGN, THERM[7:1] | out | held flash decisions, valid from the rising edge at 12 ns to the next track; each drives up to one sg13g2_inv_1 input and 50 fF |
| CMP_P, CMP_N, CMP_READY | out | SAR comparator: input above the DAC, below it, decided; each drives up to one sg13g2_inv_1 input and 50 fF |

The controller (`rtl/logfoldsar_ctrl.sv`) runs a conversion in ten clocks,
counted from the rising edge that starts it. It sets TRACK, FLASH and SAR
on the rising edge half a clock ahead, and the clock gating takes them in
latches that are open while CLK is low, so every phase moves on a falling
edge of CLK itself. Track ends on the falling edge
at 6 ns, the sign detector fires on the rising edge at 8 ns and fires the
flash, and the SAR comparator fires on the rising edges at 12 to 36 ns.
Its cycle moves on falling edges. A decision is recorded by a register
that CMP_READY, gated with CLK, sets in the bit's own cycle, and DAC_EN
follows that register through one gate. DAC_UP of the bit in its cycle
follows CMP_P and CMP_N, and every bit is frozen on the falling edge that
ends its cycle. A bit still undecided at the fall of its clock is taken
as 0: DAC_EN is asserted with DAC_UP low, the code counts 0, and a later
decision cannot change it. The flash is read on the rising edge at 12 ns.
Track restarts on the falling edge at 38 ns, and the corrected code

    DOUT = 448 S + 64 (c1 + ... + c7) + 64 R + 32 B4 + 16 B3 + 8 B2 + 4 B1 + 2 B0 + L

is registered with a one-clock DRDY strobe on the rising edge at 40 ns. In
reset every switch is open, so the bootstraps charge before the first
track.

The table lists the registers of the SAR bits.

| Register | Clock | Content |
|---|---|---|
| sar_cycle[6:0] | falling edge of CLK | the cycle, one-hot over R, B4..B0 and L |
| decided[6:0] | rising edge of CMP_READY while CLK is high | decision k came in its cycle; cleared from the start of track and in reset |
| bit_value[6:0] | falling edge of CLK | bit k, frozen at the fall of its clock |
| bit_missed[5:0] | falling edge of CLK | bit k undecided at that fall: DAC_EN asserted, DAC_UP low |
| previous_up | falling edge of CLK | the comparator's last decision, which tells which output moves first |

From a rising edge of CMP_READY to DAC_EN the routed controller takes
0.83 ns at the slow corner with the drivers' load of 47 fF and a 5 %
derate (flow bench, routed and extracted). In the channel decks a
comparator edge reaches DAC_EN and DAC_UP 0.9 ns later, the bound that
the flow holds. From a rising edge of CLK to TRACK, FLASH and SAR it
takes 1.22 ns at the slow corner, under the 1.7 ns that the latches allow,
and the channel decks carry 1.25 ns there (design notes, section 7.7).

In tester mode (TEST high at the start of a conversion) a conversion takes
12 clocks. The frame below leaves on TDO on the rising edges at 12 to 44 ns,
one bit a clock, to be sampled on the falling edges, with TSYNC high during
the first bit.

| Bit | 0 | 1 to 7 | 8 |
|---|---|---|---|
| TDO | SIGN | THERM[7] to THERM[1] | RED |

RED is set by a normal conversion whose SAR part leaves the nominal
interval of its flash state, and cleared when it is shifted out or by
reset.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `logfoldsar_core.sp` above them |
| `layout/` | the drawing script of the CDAC array |
| `rtl/` | the controller `logfoldsar_ctrl.sv` |
| `flow/` | the controller's OpenROAD flow: script, configuration, constraints, timing report |
| `model/` | the real-number model of the channel and its Icarus testbenches |
| `cosim/` | the one-vector wrapper that `vlnggen` compiles for d_cosim |
| `benches/` | ngspice decks, the controller's Icarus testbench and the command benches run by `signoff` |
| `measure/` | measurement code: code error, bisection, spectrum, linearity, noise integration, array weights, ngspice and model runners, flow reports |
| `signoff/` | configurations, the locked limits and `pending` |
| `corners/` | the crossed corners, run by `make crossed` outside CI |
| `tests/` | pytest tests, the controller testbench, planted faults |
| `doc/` | design review, design notes, records |
