"""Model records over the corners."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

from atrpga import measure, model

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
HD3_LEVELS_VPPD = (0.05, 0.1, 0.2, 0.3, 0.4)
NOISE_GRID_HZ = np.logspace(4, 8, 81)
DRAWS = 1000
SEED = 20261223


def parameters(runs, corner):
    path = Path(runs) / corner / "spec" / "model" / corner / "model_parameters.json"
    if not path.is_file():
        raise model.ModelError(f"{path}: no such file; run the model bench at {corner} first")
    return model.from_json(json.loads(path.read_text()))


def group_conductances(stages, codes_on, groups):
    """Base and group conductances of a network side from its per-code totals.

    codes_on(code) gives the groups on at a code; the base is the code with none on.
    """
    totals = {code: (1 / stage.network.feedback_ohm, stage.network.shunt_siemens) for code, stage in stages.items()}
    base_code = next(code for code in stages if not any(codes_on(code)))
    base = totals[base_code]
    groups_fb, groups_x = [], []
    for group in range(groups):
        # the code with groups 0 to group on, against the code with one fewer
        with_group = next(code for code in stages if codes_on(code)[:group + 1] == [True] * (group + 1)
                          and not any(codes_on(code)[group + 1:]))
        without = next(code for code in stages if codes_on(code)[:group] == [True] * group
                       and not any(codes_on(code)[group:]))
        groups_fb.append(totals[with_group][0] - totals[without][0])
        groups_x.append(totals[with_group][1] - totals[without][1])
    return base, groups_fb, groups_x


def ideal_amplifiers(corner, factor=1e4):
    """A copy of the corner whose op-amps have factor times their loaded gain."""
    copy = model.from_json(model.to_json(corner))
    for stages in (copy.coarse, copy.fine):
        for stage in stages.values():
            stage.amplifier.dc_gain *= factor
    return copy


def drawn_corner(corner, generator):
    """A copy of the corner with every resistor path of both networks drawn with its ratio sigma."""
    drawn = model.from_json(model.to_json(corner))
    for stages, codes_on, groups in ((drawn.coarse, model.coarse_groups_on, 4), (drawn.fine, model.fine_groups_on, 2)):
        base, groups_fb, groups_x = group_conductances(stages, codes_on, groups)
        errors = 1 + model.RESISTOR_RATIO_SIGMA * generator.standard_normal(2 * groups + 3)
        for code, stage in stages.items():
            on = codes_on(code)
            feedback = base[0] * errors[0] + sum(g * errors[1 + n] for n, g in enumerate(groups_fb) if on[n])
            shunt = base[1] * errors[groups + 1] + sum(g * errors[groups + 2 + n]
                                                       for n, g in enumerate(groups_x) if on[n])
            stage.network.feedback_ohm = 1 / feedback
            stage.network.shunt_siemens = max(shunt, 0.0)
        resistor = errors[2 * groups + 2]
        for stage in stages.values():
            source = model.SOURCE_OHM if stages is drawn.coarse else 0.0
            stage.network.input_ohm = source + (stage.network.input_ohm - source) * resistor
    return drawn


def step_error_draws(corner, draws=DRAWS, seed=SEED):
    generator = np.random.default_rng(seed)
    worst = []
    for _ in range(draws):
        drawn = drawn_corner(corner, generator)
        gains = [model.gain_db(drawn, code) for code in model.CODES]
        worst.append(abs(measure.worst(measure.step_errors_db(gains))))
    return np.array(worst)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"records: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/records", help="folder of the model bench's runs, one per corner")
    parser.add_argument("--out", default="build/records")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    summary, hd3_rows, noise_rows, step_rows, failures = [], [], [], [], []
    for name in CORNERS:
        try:
            corner = parameters(args.runs, name)
        except model.ModelError as error:
            failures.append(f"{name}: {error}")
            continue
        source = f"model, parameters from the block runs of signoff sim signoff/atrpga.toml model --corner {name}"
        summary.append(f"{name} ({source})")

        # HD3 against output level, each code fitted once over the largest level
        for code in model.HD3_CODES:
            for level in HD3_LEVELS_VPPD:
                try:
                    value = model.hd3_dbc(corner, code, output_vppd=level, fit_vppd=max(HD3_LEVELS_VPPD))
                    hd3_rows.append([name, code, level, f"{value:.2f}", ""])
                except model.ModelError as error:
                    hd3_rows.append([name, code, level, "", str(error)])
                    failures.append(f"{name}: HD3 at code {code}, {level} Vppd: {error}")
            reached = [row for row in hd3_rows if row[0] == name and row[1] == code and row[3]]
            summary.append(f"  HD3 code {code}: " + ", ".join(f"{row[3]} dBc at {row[2]} Vppd" for row in reached)
                           if reached else f"  HD3 code {code}: no level reached")

        # input-referred noise spectrum of every code
        spectra = np.array([model.input_noise_v(corner, code, NOISE_GRID_HZ) for code in model.CODES])
        for index, freq in enumerate(NOISE_GRID_HZ):
            noise_rows.append([name, f"{freq:.6g}"] + [f"{1e9 * spectra[code, index]:.4g}" for code in model.CODES])
        at_1mhz = model.input_noise_v(corner, 14, np.array([1e6]))[0] * 1e9
        summary.append(f"  noise at code 14, 1 MHz: {at_1mhz:.2f} nV/rtHz; "
                       f"code 0: {model.input_noise_v(corner, 0, np.array([1e6]))[0] * 1e9:.1f} nV/rtHz")

        # step error over fixed-seed draws of the resistor arrays
        worst = step_error_draws(corner)
        step_rows += [[name, draw, f"{value:.5f}"] for draw, value in enumerate(worst)]
        nominal = abs(measure.worst(measure.step_errors_db([model.gain_db(corner, code) for code in model.CODES])))
        summary.append(f"  step error, worst step of each of {DRAWS} draws (seed {SEED}): nominal {nominal:.4f} dB, "
                       f"mean {worst.mean():.4f}, sigma {worst.std():.4f}, mean + 3 sigma "
                       f"{worst.mean() + 3 * worst.std():.4f}, largest {worst.max():.4f} dB, "
                       f"{np.sum(worst > 0.25)} draws above 0.25 dB")

        # split the nominal step error: finite loop gain against the networks alone
        without_loop = ideal_amplifiers(corner)
        networks = abs(measure.worst(measure.step_errors_db([model.gain_db(without_loop, code)
                                                              for code in model.CODES])))
        summary.append(f"  step error budget: resistor mismatch (mean + 3 sigma less nominal) "
                       f"{worst.mean() + 3 * worst.std() - nominal:.4f} dB, networks with ideal op-amps "
                       f"(ratios and switches) {networks:.4f} dB, finite loop gain {nominal - networks:.4f} dB")

    write_csv(out / "hd3_levels.csv", ["corner", "code", "output_vppd", "hd3_dbc", "failure"], hd3_rows)
    write_csv(out / "noise_spectra.csv", ["corner", "freq_hz"] + [f"code_{code}_nv" for code in model.CODES],
              noise_rows)
    write_csv(out / "step_error_draws.csv", ["corner", "draw", "worst_step_error_db"], step_rows)
    text = "\n".join(summary + (["failures:"] + [f"  {line}" for line in failures] if failures else [])) + "\n"
    (out / "summary.txt").write_text(text)
    print(text, end="", flush=True)
    return 1 if len(summary) == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
