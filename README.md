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

RESULTS_TABLE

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

## 4. Layout of the repository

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
