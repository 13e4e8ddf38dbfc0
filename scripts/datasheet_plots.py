# Generates doc/sndr_spectrum.png, doc/linearity.png and doc/iq_points.png from
# the run folders of `signoff run signoff/millivolt_iq_sar.toml` (or signoff sim
# of the model, linearity and agreement benches with --out).
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iqsar import bench, model, reformat, spectrum  # noqa: E402

CORNERS = ("tt", "slow", "fast")
DPI = 110


def _folders(spec, bench_name, pattern):
    found = sorted((spec / bench_name).glob(pattern))
    if not found:
        raise SystemExit(f"no runs of {bench_name} under {spec}")
    return found


def spectrum_plot(spec, output):
    runs = {}
    for corner in CORNERS:
        path = spec / "model" / corner / "sndr_codes.txt"
        if path.is_file():
            runs[corner] = np.loadtxt(path)
    if not runs:
        raise SystemExit(f"no sndr_codes.txt under {spec / 'model'}")
    corner, codes = min(runs.items(), key=lambda item: model.sndr_of_codes(item[1]))

    power = spectrum.power_spectrum(codes - np.mean(codes))
    full_scale = (reformat.CODES / 2) ** 2 / 2
    frequency = np.arange(power.size) / (model.SNDR_SAMPLES * reformat.T) / 1e3
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(frequency[1:], level[1:], linewidth=0.8)
    axes.set_xlabel("frequency after sampling (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_title(f"Model, -1 dBFS at 250.51 kHz, {corner}: SNDR {model.sndr_of_codes(codes):.1f} dB", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def linearity_plot(spec, output):
    tables = [np.loadtxt(folder / "linearity.txt") for folder in _folders(spec, "linearity", "tt_sample_*")]
    codes = tables[0][:, 0]
    dnl = np.array([table[:, 1] for table in tables])
    inl = np.array([table[:, 2] for table in tables])
    worst = int(np.argmax(np.max(np.abs(dnl), axis=1)))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for axes, values, name in ((top, dnl, "DNL"), (bottom, inl, "INL")):
        axes.fill_between(codes, values.min(axis=0), values.max(axis=0), color="0.8", label=f"all {len(tables)} draws")
        axes.plot(codes, values[worst], linewidth=0.6, label=f"draw {worst + 1}, largest DNL")
        axes.set_ylabel(f"{name} (LSB)")
        axes.grid(alpha=0.3)
    top.legend(fontsize=8, loc="upper right")
    top.set_title("Model, cap_cmim mismatch draws at tt, no trim", fontsize=10)
    bottom.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def iq_plot(spec, output):
    figure, axes = plt.subplots(figsize=(5.0, 4.6))
    markers = {"tt": "o", "slow": "s", "fast": "^"}
    analytic = None
    for corner in CORNERS:
        folder = spec / "agreement" / corner
        if not (folder / "agreement.txt").is_file():
            continue
        table = np.loadtxt(folder / "agreement.txt", ndmin=2)
        scalars = bench.read_scalars(folder / "adc" / bench.LOG, [
            "adc_t_first", "adc_f_exc", "adc_i_exc", "adc_phi_exc", "adc_re", "adc_ri", "adc_cm", "adc_vref"])
        for column, source, fill in ((2, "transistors", "full"), (3, "model", "none")):
            x = (table[:, column] - reformat.MID_CODE) * reformat.lsb(scalars["adc_vref"])
            groups = x.reshape(-1, 4)
            p = (groups[:, 0] - groups[:, 2]) / 2
            q = (groups[:, 3] - groups[:, 1]) / 2
            axes.plot(1e3 * p, 1e3 * q, markers[corner], fillstyle=fill, linestyle="none",
                      label=f"{source}, {corner}")
        tissue = reformat.tissue_impedance(scalars["adc_re"], scalars["adc_ri"], scalars["adc_cm"], scalars["adc_f_exc"])
        angle = reformat.excitation_angle(scalars["adc_t_first"], scalars["adc_phi_exc"], scalars["adc_f_exc"])
        analytic = tissue * scalars["adc_i_exc"] * complex(math.cos(angle), math.sin(angle))
        axes.plot(1e3 * analytic.real, 1e3 * analytic.imag, "k+", markersize=14, label=f"analytic, {corner}")
    if analytic is None:
        raise SystemExit(f"no agreement.txt under {spec / 'agreement'}")
    axes.set_xlabel("p (mV)")
    axes.set_ylabel("q (mV)")
    axes.set_title("Recovered I/Q of the tissue, each group of four", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_aspect("equal", adjustable="datalim")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: datasheet_plots.py SIGNOFF_OUT DOC_FOLDER", file=sys.stderr)
        return 2
    spec, doc = Path(arguments[0]) / "spec", Path(arguments[1])
    spectrum_plot(spec, doc / "sndr_spectrum.png")
    linearity_plot(spec, doc / "linearity.png")
    iq_plot(spec, doc / "iq_points.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
