# ----------------------------------------------------------------------
# plot_conversion.py    top-plate difference through one conversion
# ----------------------------------------------------------------------
# Writes doc/plots/conversion_tt.png from the wave.txt of a conversion
# bench run (make plots runs the bench at tt first).

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
# sign+4.3 is the second conversion of the first transient, 53 to 93 ns
RUN = ROOT / "build/signoff/logfoldsar.sim.conversion/spec/conversion/tt/conversion_1"
LSB = 0.9 / 512


def main(run=RUN, target=ROOT / "doc/plots/conversion_tt.png"):
    wave = Path(run) / "wave.txt"
    if not wave.is_file():
        raise SystemExit(f"no waveform at {wave}: run the conversion bench at tt first")
    data = np.loadtxt(wave)
    time_ns = 1e9 * data[:, 0]
    difference = (data[:, 1] - data[:, 2]) / LSB
    sar_clock = data[:, 3]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time_ns, difference, linewidth=1.0)
    top.set_ylim(-80, 80)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("top_p - top_n (LSB)")
    top.set_title("Conversion of +4.3 LSB at tt (schematic, extracted CDAC)")
    bottom.plot(time_ns, sar_clock, linewidth=1.0, color="tab:orange")
    bottom.set_ylabel("sarclk (V)")
    bottom.set_xlabel("time (ns)")
    bottom.set_xlim(50, 95)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    main(*sys.argv[1:])
