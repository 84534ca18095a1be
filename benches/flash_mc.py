#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flash_mc.py    flash thresholds and SAR offset, one mismatch draw
# ----------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import flash_alone as alone  # noqa: E402
from measure.bisect import bisect_all  # noqa: E402
from measure.spice import SpiceError, bench_context, run_text  # noqa: E402

STEPS = 9
FLASH_SPAN_MV = 70.0
SIGN_SPAN_MV = 150.0
SAR_SPAN_MV = 30.0
FLASH_RANGE_MV = 56.25
SIGN_RANGE_MV = 112.5
VTOP = 0.225
TRACK_NS = 6.0

# The samplers' gate rails come from the bootstrap block, with the
# channel's 6 ns of track. Only the integration is shortened: trapezoidal
# at reltol 1e-3 put every threshold within 0.27 mV (one step) of gear at
# 1e-4 (ss_cold, no mismatch), at 42 % of the CPU. A bench source for the
# rails with 1.5 ns of track moved them by up to 8.5 mV.
OPTIONS = "reltol=1e-3"
SAR_CIRCUIT = Path(__file__).resolve().parent.parent / "circuits" / "sar_comparator.sp"

# The bench drives sel_h and sel_l itself, so that every comparator sees
# its own input. The sign outputs carry the seven sel inverters and 40 fF
# of wiring as a capacitor.
SEL_LOAD_FF = 90


# ----------------------------------------------------------------------
# Threshold list
# ----------------------------------------------------------------------

def thresholds(with_sar):
    """Names and nominal values (mV) of every threshold in one run."""
    names, nominal = ["sign"], [0.0]
    for j in range(1, 8):
        names += [f"c{j}_pos", f"c{j}_neg"]
        nominal += [alone.NOMINAL_MV[j], -alone.NOMINAL_MV[j]]
    if with_sar:
        names.append("sar")
        nominal.append(0.0)
    return names, np.array(nominal)


def spans(names):
    return np.array([SIGN_SPAN_MV if name == "sign" else
                     SAR_SPAN_MV if name == "sar" else FLASH_SPAN_MV
                     for name in names])


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def run_deck(header, netlist, trials_mv, names, with_sar):
    """Deck for one bisection step: conversion 0 fires sel_h, 1 fires sel_l."""
    trial = dict(zip(names, trials_mv / 1000.0))
    body = alone.reference_lines() + alone.control_lines(2, ["sel_h", "sel_l"], TRACK_NS)
    control = []

    body += alone.input_lines("s", [0.45 + trial["sign"] / 2] * 2,
                              [0.45 - trial["sign"] / 2] * 2, TRACK_NS)
    body += [
        "XSIGN inp_s inn_s bootp_s bootn_s trk_b trk_e prep t16 t8 sclk prep",
        "+ sign_s signb_s ready_s held_s heldb_s heldr_s vdd 0 sign_comparator",
        f"Csign sign_s 0 {SEL_LOAD_FF}f",
        f"Csignb signb_s 0 {SEL_LOAD_FF}f",
        "Cready_s ready_s 0 10f",
    ]
    # the sign holds only while sclk is high
    control += alone.decision_lines("s", 1, "sign", "signb", TRACK_NS, alone.SCLK_NS[1] - 0.1)

    for j in range(1, 8):
        tag = f"f{j}"
        volts = [trial[f"c{j}_pos"], trial[f"c{j}_neg"]]
        body += alone.input_lines(tag, [0.45 + v / 2 for v in volts],
                                  [0.45 - v / 2 for v in volts], TRACK_NS)
        body += alone.flash_instance(tag, j)
        control += alone.decision_lines(tag, 2, track_ns=TRACK_NS)

    if with_sar:
        volts = trial["sar"]
        body += [
            "* SAR comparator straight from a source around VTOP",
            f"Vsarp sarp_src 0 {VTOP + volts / 2:.7f}",
            "Rsarp sarp_src sarp 50",
            f"Vsarn sarn_src 0 {VTOP - volts / 2:.7f}",
            "Rsarn sarn_src sarn 50",
            "Ibias vdd ibias 10u",
            "XSAR sarp sarn sclk prep outp_r outn_r ready_r ibias vdd 0 sar_comparator",
            "Coutp_r outp_r 0 10f",
            "Coutn_r outn_r 0 10f",
            "Cready_r ready_r 0 10f",
        ]
        control += alone.decision_lines("r", 1, "outp", "outn", TRACK_NS, alone.SCLK_NS[1] - 0.1)

    stop = alone.sample_ns(1, TRACK_NS) + alone.READ_NS + 0.2
    return alone.deck(header, netlist, body, control, stop, OPTIONS)


def read_decisions(figures, names, vdd):
    result = []
    for name in names:
        if name == "sign":
            result += alone.decisions(figures, "s", 1, vdd, "sign", "signb")
        elif name == "sar":
            result += alone.decisions(figures, "r", 1, vdd, "outp", "outn")
        else:
            j, sense = int(name[1]), name.split("_")[1]
            both = alone.decisions(figures, f"f{j}", 2, vdd)
            result.append(both[0] if sense == "pos" else both[1])
    return result


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def range_used_pct(errors_mv, names, sar_offset_mv):
    """Worst share of its correction range used by any threshold (%)."""
    worst = 0.0
    for name, error in zip(names, errors_mv):
        limit = SIGN_RANGE_MV if name == "sign" else FLASH_RANGE_MV
        worst = max(worst, 100.0 * (abs(error) + abs(sar_offset_mv)) / limit)
    return worst


def measure(header, netlist, folder, vdd, with_sar, steps=STEPS):
    names, nominal = thresholds(with_sar)
    width = spans(names)
    calls = []

    def decide(trials_mv):
        calls.append(1)
        text = run_deck(header, netlist, trials_mv, names, with_sar)
        figures = run_text(text, folder, name=f"step_{len(calls):02d}.sp")
        return read_decisions(figures, names, vdd)

    # every decision is low below its threshold and high above it
    found, _, _ = bisect_all(decide, nominal - width, nominal + width, steps,
                             expect=(False, True))
    return dict(zip(names, found - nominal))


def main():
    context = bench_context()
    vdd = alone.header_vdd(context["header"])
    with_sar = SAR_CIRCUIT.is_file()
    errors = measure(context["header"], context["netlist"], context["folder"],
                     vdd, with_sar)

    for name, error in errors.items():
        print(f"error_{name}_mv = {error:.3f}")
    print(f"offset_mv = {errors['c4_pos']:.3f}")

    if not with_sar:
        print("sar_offset_mv missing: no circuits/sar_comparator.sp", file=sys.stderr)
        sys.exit(1)
    flash = [name for name in errors if name != "sar"]
    used = range_used_pct([errors[name] for name in flash], flash, errors["sar"])
    print(f"sar_offset_mv = {errors['sar']:.3f}")
    print(f"range_used_pct = {used:.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flash_mc: {cpu.ru_utime + cpu.ru_stime:.0f} s of simulator CPU")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError) as error:
        print(f"flash_mc failed: {error}", file=sys.stderr)
        sys.exit(1)
