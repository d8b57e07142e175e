"""Gain and bandwidth plot of one bw bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from atrpga import measure  # noqa: E402
from atrpga.post import CODES  # noqa: E402
from atrpga.raw import read  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m atrpga.demo RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    folder, out = Path(argv[0]), Path(argv[1])
    figure, (response_axis, summary_axis) = plt.subplots(1, 2, figsize=(9, 3.6))

    # plot each code's response
    bandwidths, gains = [], []
    for code in CODES:
        traces = read(folder / f"bw_c{code}.raw", ["frequency", "v(outp)", "v(outn)"])
        response = traces["v(outp)"] - traces["v(outn)"]
        frequency = traces["frequency"]
        response_axis.semilogx(frequency, measure.magnitude_db(response), linewidth=0.8)
        bandwidths.append(measure.bandwidth_3db(frequency, response) / 1e6)
        gains.append(measure.gain_db_at(frequency, response, 1e6))
        print(f"code {code:2d}: gain at 1 MHz {gains[-1]:6.2f} dB, -3 dB at {bandwidths[-1]:6.2f} MHz")
    response_axis.set_xlabel("frequency (Hz)")
    response_axis.set_ylabel("gain (dB)")
    response_axis.set_ylim(-30, 25)
    response_axis.grid(True, which="both", linewidth=0.3)

    # summarise gain and bandwidth against the code
    summary_axis.plot(list(CODES), bandwidths, "o-", label="-3 dB bandwidth (MHz)")
    summary_axis.plot(list(CODES), np.array(gains) + 12, "s-", label="gain at 1 MHz + 12 (dB)")
    summary_axis.set_xlabel("gain code")
    summary_axis.grid(True, linewidth=0.3)
    summary_axis.legend(fontsize=8)
    figure.suptitle("atrpga, schematic with the drawn bank and OTA_c extracted, tt 1.2 V 27 C (bw bench)", fontsize=10)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90, metadata={"Description": "written by atrpga/demo.py from the bw bench"})
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
