"""Datasheet curves from sign-off runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from atrpga.post import SETTLE_STEPS  # noqa: E402
from atrpga.raw import read  # noqa: E402

NOISE_LIMIT_NV = 35.0
SETTLE_BAND = 0.01
SETTLE_VIEW = (-0.1e-6, 1.0e-6)


def save(figure, out, source):
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out, dpi=90, metadata={"Description": f"written by atrpga/plots.py from {source}"})
    plt.close(figure)
    print(f"wrote {out}")


def noise(folder, out, label):
    traces = read(folder / "noise_spectrum.raw", ["frequency", "inoise_spectrum"])
    frequency = traces["frequency"]
    density = np.abs(traces["inoise_spectrum"]) * 1e9
    at_1mhz = float(np.interp(np.log10(1e6), np.log10(frequency), density))
    print(f"input-referred noise at 1 MHz: {at_1mhz:.2f} nV/rtHz")

    # plot the input-referred density against the limit
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    axis.semilogx(frequency, density, linewidth=1.0, label="input-referred, source included")
    axis.axhline(NOISE_LIMIT_NV, color="k", linestyle="--", linewidth=0.8, label="limit at 1 MHz")
    axis.plot([1e6], [at_1mhz], "o", markersize=4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise (nV/rtHz)")
    axis.set_ylim(0, max(60.0, 1.1 * density.max()))
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"noise at +16 dB, {label} (noise bench)", fontsize=9)
    save(figure, out, "the noise bench")


def settle(folder, out, label):
    traces = read(folder / "settle.raw", ["time", "v(outp)", "v(outn)"])
    time = traces["time"]
    output = traces["v(outp)"] - traces["v(outn)"]
    common = 0.5 * (traces["v(outp)"] + traces["v(outn)"])
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.6), sharex=True)

    # plot each code change around its step
    for column, (suffix, step, code_from, code_to) in enumerate(SETTLE_STEPS):
        window = (time >= step + SETTLE_VIEW[0]) & (time <= step + SETTLE_VIEW[1])
        offset = (time[window] - step) * 1e6
        final = float(np.mean(output[(time > step + 2.5e-6) & (time < step + 2.9e-6)]))
        axes[0, column].plot(offset, output[window] * 1e3, linewidth=0.9)
        for edge in (1 - SETTLE_BAND, 1 + SETTLE_BAND):
            axes[0, column].axhline(final * edge * 1e3, color="k", linestyle=":", linewidth=0.6)
        axes[0, column].set_title(f"code {code_from} to {code_to}", fontsize=9)
        axes[0, column].set_ylabel("differential output (mV)")
        axes[1, column].plot(offset, (common[window] - common[time < step][-1]) * 1e3, linewidth=0.9)
        axes[1, column].set_ylabel("output CM change (mV)")
        axes[1, column].set_xlabel("time after the code pins move (us)")
        for row in axes[:, column]:
            row.grid(True, linewidth=0.3)
    figure.suptitle(f"code changes with 30 mV DC in, {label} (settle bench)", fontsize=10)
    save(figure, out, "the settle bench")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from sign-off runs")
    parser.add_argument("kind", choices=["noise", "settle"])
    parser.add_argument("folder", type=Path, help="run folder of the bench at one corner")
    parser.add_argument("out", type=Path)
    parser.add_argument("--label", default="tt, 1.2 V, 27 C")
    args = parser.parse_args(argv)
    {"noise": noise, "settle": settle}[args.kind](args.folder, args.out, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
