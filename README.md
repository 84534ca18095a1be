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
redundancy-use flag.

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

The table gives each row of the specification with the figure of the
first-cut schematic, from one run of `.ci/run` on a fresh clone unless it
says otherwise. Every figure is from a schematic simulation (the CDAC
array is not drawn yet), and each names the run that made it.

| Row | Limit | Figure (schematic) | Run | State |
|---|---|---|---|---|
| conversion_typical: worst code error, eight held inputs, tt | 2 LSB | 0 LSB | `.ci/run` on a fresh clone | met |
| conversion: the same at every corner | 2 LSB | 0 LSB at tt, ss_hot, ss_cold and ff_hot | `.ci/run` on a fresh clone | met |
| analog_power at tt | 1000 uW | 732 uW (ladder about 250 uW) | `.ci/run` on a fresh clone | met |
| flash_offset_sigma, comparator 4, 30 samples at ss_cold | 8 mV | 6.2 mV | `.ci/run` on a fresh clone | met |
| flash_in_range, 30 samples at ss_cold | 100 % | 38 % | `.ci/run` on a fresh clone | met |
| sar_comparator_noise (estimate from .noise) | 0.6 mV rms | 0.21 (ss_cold) to 0.31 (ff_hot) mV rms | `.ci/run` on a fresh clone | met |
| cdac_settling at ss_hot | 2.5 ns | 1.71 ns with the SAR comparator as load | `signoff sim ... cdac_settle --corner ss_hot`, after the CI run | met on the schematic; open in `cdac` until the array is drawn |
| tester_threshold, comparator 4 | 3 mV | 5.16 mV at tt (389.94 mV in tester mode, 395.10 mV alone), 5.34 mV at ff_hot, 2.91 mV at ss_cold, outside the 6 mV bracket at ss_hot | `.ci/run` on a fresh clone | open |
| model_sndr, model_sndr_stretch, model_agreement | 54 dB, 56 dB, 2 LSB | none | model not built | open |
| logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | 0, 0, 0, 0 ns, 0 ns | none | controller bench and flow not built | open |
| flash_overstress (project row) | 0 V beyond VDD | 0.16 (ff_hot) to 0.19 (tt) V | `.ci/run` on a fresh clone | open |
| flash_top_plate (project row) | -0.3 V | -0.27 (ff_hot) to -0.37 (ss_cold) V | `.ci/run` on a fresh clone | open |

Rows marked open stand in `signoff/pending` with their reason, together with
the parts that are not built yet: the real-number model, the controller's
bench around it and its OpenROAD flow, the drawn CDAC array and three of the
four planted faults. The comparator noise is an estimate from .noise,
because ngspice has no periodic noise analysis.

The CPU time of each bench at tt is given below, from the same run for
conversion and threshold and from single-corner runs for the others.

| Bench | CPU at tt | Note |
|---|---|---|
| conversion | 55 min | eight channel transients, run in parallel |
| threshold | 15 min | comparator alone, then up to eight tester-mode transients in sequence |
| flash_mc | about 2.7 min a sample | run at ss_cold only, 30 samples |
| cdac_settle | about 1.5 min | |
| sampler | about 20 s | `make sampler` only |
| flash_stress | about 20 s | |
| sar_noise | under 1 s | |

A whole CI run (`.ci/run` on a fresh clone) took 62 minutes of wall time (3703 s, about 400 CPU minutes) on the 8-core
machine, above the 30-minute aim, because every channel transient runs at
four corners.

The plot below shows the top-plate difference through the conversion of
+4.3 LSB at tt (schematic, conversion bench at tt, `make plots`): the flash
step at 22 ns, then seven SAR decisions that bring the difference to within
one LSB.

![Conversion at tt](doc/plots/conversion_tt.png)

## 3. Use

The tools below must be on the PATH. `signoff` is the project's sign-off
command and is needed to run the benches and the checks. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`.

| Tool | Used for |
|---|---|
| `signoff` | benches at every corner, specification rows, planted faults |
| ngspice 45 with d_cosim | every transistor simulation |
| Verilator (`ngspice vlnggen`) | the controller inside ngspice |
| Icarus Verilog | the controller's unit testbench |
| Python 3 with numpy, scipy and pytest | measurement code and its tests |
| IHP SG13G2 kit under `$PDK_ROOT` | models |

Build the controller for co-simulation and convert the eight held inputs at
the typical corner:

    make cosim
    signoff sim signoff/logfoldsar.toml conversion --corner tt

Run every test and the whole sign-off (this is what CI runs):

    make ci

Longer runs are make targets whose results are kept in `doc/records.rst`:
`make sampler` runs the sampler bench (Ron over 0 to 0.9 V and tracking HD3)
at ss_cold, ss_hot and tt.

## 4. Interface

The analog top level (`circuits/logfoldsar_core.sp`) has the pins below.

| Pin | Direction | Meaning |
|---|---|---|
| VINP, VINN | in | differential input, 0 to 0.9 V each about VCM |
| VREFP, VREFN, VCM | in | CDAC references, 0.9 V, 0 V and 0.45 V, decoupled on chip by 14 pF each |
| LADP, LADN | in | ladder references, 0.9 V and 0 V, on their own pins |
| IBIAS | in | 10 uA into the chip for the SAR preamplifier |
| CLK | in | 250 MHz bench clock |
| TRACK, FLASH, SAR | in | phases from the controller |
| DAC_EN[5:0], DAC_UP[5:0] | in | R and B4..B0 drivers, from the controller's bit latches |
| SIGN, THERM[7:1] | out | held flash decisions, valid from the rising edge at 12 ns to the next track |
| CMP_P, CMP_N, CMP_READY | out | SAR comparator: input above the DAC, below it, decided |

The controller (`rtl/logfoldsar_ctrl.sv`) runs a conversion in ten clocks,
counted from the rising edge that starts it. Track ends on the falling edge
at 6 ns, the sign detector fires on the rising edge at 8 ns and fires the
flash, and the SAR comparator fires on the rising edges at 12 to 36 ns.
Its cycle moves on falling edges, and bit latch k is open while its cycle,
CLK and CMP_READY are all high. The flash is read on the rising edge at
12 ns. Track restarts on the falling edge at 38 ns, and the corrected code

    DOUT = 448 S + 64 (c1 + ... + c7) + 64 R + 32 B4 + 16 B3 + 8 B2 + 4 B1 + 2 B0 + L

is registered with a one-clock DRDY strobe on the rising edge at 40 ns. In
reset every switch is open, so the bootstraps charge before the first
track.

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
| `rtl/` | the controller `logfoldsar_ctrl.sv` |
| `cosim/` | the one-vector wrapper that `vlnggen` compiles for d_cosim |
| `benches/` | ngspice decks and command benches run by `signoff` |
| `measure/` | measurement code: code error, bisection, spectrum, noise integration, ngspice runner |
| `signoff/` | configurations, the locked limits and `pending` |
| `tests/` | pytest tests, the controller testbench, planted faults |
| `doc/` | design review, design notes, records |
