# ----------------------------------------------------------------------
# plot_model.py    model spectrum and DNL/INL from make model_record
# ----------------------------------------------------------------------
# Writes doc/plots/model_spectrum.png and doc/plots/model_linearity.png
# from the records folder that benches/model_record.py fills.

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import spectrum  # noqa: E402

RECORDS = ROOT / "build/model_record/records"
PLOTS = ROOT / "doc/plots"
CONVERSION_RATE_MHZ = 25.0


def plot_spectrum(records, target):
    path = Path(records) / "long_codes.txt"
    if not path.is_file():
        raise SystemExit(f"no codes at {path}: run make model_record first")
    codes = np.loadtxt(path)
    result = spectrum.analyse(codes)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (512 * codes.size / 2) ** 2
    level_dbfs = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = CONVERSION_RATE_MHZ * np.arange(power.size) / codes.size

    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(frequency[1:], level_dbfs[1:], linewidth=0.5)
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, CONVERSION_RATE_MHZ / 2)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model at tt, {codes.size} points, {frequency[result.cycles]:.3f} MHz at -1 dBFS: "
                   f"SNDR {result.sndr_db:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def plot_linearity(records, target):
    path = Path(records) / "linearity.txt"
    if not path.is_file():
        raise SystemExit(f"no DNL and INL at {path}: run make model_record first")
    code, dnl, inl = np.loadtxt(path, unpack=True)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True)
    top.plot(code, dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title("Model at tt, slow ramp of 16 steps an LSB", fontsize=9)
    bottom.plot(code, inl, linewidth=0.6, color="tab:orange")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 1023)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


def main(records=RECORDS):
    plot_spectrum(records, PLOTS / "model_spectrum.png")
    plot_linearity(records, PLOTS / "model_linearity.png")


if __name__ == "__main__":
    main(*sys.argv[1:])
