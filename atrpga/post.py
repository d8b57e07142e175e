"""Bench post-processing: reads a run's raw files and prints its figures."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from atrpga import measure, saturation as sat
from atrpga.raw import RawError, read

CODES = range(15)
FUNCTION_DWELL = 1.5e-6
IDD_DWELL = 1e-6
SETTLE_STEP = 3e-6
TONE_HZ = 1e6
FUNCTION_TONE = 0.030
HD3_WINDOW = (3e-6, 7e-6)
HD3_LOW_TONES = (("100k", 100e3, (2e-6, 12e-6)), ("1m", 1e6, (2e-6, 4e-6)))
NOISE_HZ = 1e6
NOISE_BAND = 0.02e6
NOISE_TOP = 5
YIELD_OFFSET_MV = 8.0
YIELD_CM_MV = 40.0
YIELD_WINDOW = 0.5e-6
YIELD_STEP_AT = 1.5e-6
YIELD_STEP_V = 1e-3


def figure(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  ({unit})" if unit else ""), flush=True)


def differential(traces):
    return traces["v(outp)"] - traces["v(outn)"]


def common_mode(traces):
    return 0.5 * (traces["v(outp)"] + traces["v(outn)"])


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SystemExit("SIGNOFF_VDD is not set")
    return float(value)


def code_gains(folder, prefix, at_hz=None):
    gains, bandwidths = [], []
    for code in CODES:
        traces = read(folder / f"{prefix}_c{code}.raw", ["frequency", "v(outp)", "v(outn)"])
        response = differential(traces)
        frequency = traces["frequency"]
        if at_hz is None:
            bandwidths.append(measure.bandwidth_3db(frequency, response))
        else:
            gains.append(float(measure.magnitude_db(response)[np.argmin(abs(frequency - at_hz))]))
    return gains if at_hz is not None else bandwidths


def gain(folder):
    gains = code_gains(folder, "gain", at_hz=100e3)
    for code, value in zip(CODES, gains):
        figure(f"gain_db_c{code:02d}", value, "dB")
    errors = measure.step_errors_db(gains)
    for code, value in zip(range(1, 15), errors):
        figure(f"step_err_db_c{code:02d}", value, "dB")
    figure("step_err_db", abs(measure.worst(errors)), "dB")


def bw(folder):
    bandwidths = np.array(code_gains(folder, "bw")) / 1e6
    for code, value in zip(CODES, bandwidths):
        figure(f"bw_mhz_c{code:02d}", value, "MHz")
    figure("bw_min_mhz", bandwidths.min(), "MHz")
    figure("bw_ratio", bandwidths.max() / bandwidths.min())


def function(folder):
    traces = read(folder / "function.raw", ["time", "v(outp)", "v(outn)"])
    output = differential(traces)
    gains = []
    for code in CODES:
        # fit the dwell's last microsecond, one whole period of the tone
        stop = (code + 1) * FUNCTION_DWELL
        amplitude = measure.tone(traces["time"], output, TONE_HZ, stop - 1 / TONE_HZ, stop)[0]
        gains.append(20 * np.log10(amplitude / FUNCTION_TONE))
        figure(f"gain_db_c{code:02d}", gains[-1], "dB")
    errors = measure.gain_errors_db(CODES, gains)
    figure("gain_err_db", abs(measure.worst(errors)), "dB")


SETTLE_STEPS = (("", 3e-6, 0, 14), ("_down", 6e-6, 14, 0))
SETTLE_INPUT = 0.030
SETTLE_LEVEL_DB = 3.0
STEER_WINDOW = 200e-9
STEER_PAIRS = [(f"v(xdut.tc{n})", f"v(xdut.tcb{n})") for n in range(4)] + \
              [(f"v(xdut.tf{n})", f"v(xdut.tfb{n})") for n in range(2)]
# the fine bank's steering nodes only: the coarse bank is drawn, and its inner nets are not ports
STEER_NODES = ["v(xdut.xbankf.steer1p)", "v(xdut.xbankf.steer2p)"]


def settle(folder):
    names = ["time", "v(outp)", "v(outn)", "v(xdut.pg)"] + [gate for pair in STEER_PAIRS for gate in pair]
    traces = read(folder / "settle.raw", names + STEER_NODES)
    time = traces["time"]
    output = differential(traces)
    cm = common_mode(traces)
    pg = traces["v(xdut.pg)"]
    level = supply() / 2
    bounds = [step for _, step, _, _ in SETTLE_STEPS] + [time[-1]]
    pg_worst = 0.0
    leads, gaps, make_skews, break_skews = [], [], [], []
    for index, (suffix, step, code_from, code_to) in enumerate(SETTLE_STEPS):
        window = (time >= (bounds[index - 1] if index else 0.0)) & (time <= bounds[index + 1])
        segment_time = time[window]

        # check the levels before and after, so that a code that never arrives fails
        held = (time >= step - 0.3e-6) & (time < step)
        before = float(np.mean(output[held]))
        after = measure.final_value(segment_time, output[window])
        for label, value, code in (("start", before, code_from), ("final", after, code_to)):
            expected = SETTLE_INPUT * 10 ** (measure.nominal_gain_db(code) / 20)
            error = measure.check_level(value, expected, SETTLE_LEVEL_DB)
            print(f"settle{suffix} {label}: {value * 1e3:.2f} mV at code {code}, "
                  f"{error:+.2f} dB from nominal", flush=True)

        figure(f"settle{suffix}_us",
               measure.settling_time(segment_time, output[window], step, final=after) * 1e6, "us")
        figure(f"cm_excursion{suffix}_mv",
               abs(measure.excursion(segment_time, cm[window], step)) * 1e3, "mV")
        pg_step = abs(measure.excursion(segment_time, pg[window], step)) * 1e3
        print(f"settle{suffix} pg excursion: {pg_step:.2f} mV", flush=True)
        pg_worst = max(pg_worst, pg_step)

        # steering pairs: the falling gate must lead its partner's rising gate
        falls, rises = [], []
        for gate, gate_bar in STEER_PAIRS:
            lead, fall, rise = measure.steering_lead(time, traces[gate], traces[gate_bar], level,
                                                     step, step + STEER_WINDOW)
            gap = measure.both_high_time(time, traces[gate], traces[gate_bar], level,
                                         step, step + STEER_WINDOW)
            falls.append(fall)
            rises.append(rise)
            leads.append(lead)
            gaps.append(gap)
            print(f"settle{suffix} {gate[2:-1]}/{gate_bar[2:-1]}: falling edge {(fall - step) * 1e9:.2f} ns, "
                  f"rising edge {(rise - step) * 1e9:.2f} ns, lead {lead * 1e9:.2f} ns, "
                  f"both off {gap * 1e9:.2f} ns", flush=True)
        make_skews.append(max(falls) - min(falls))
        break_skews.append(max(rises) - min(rises))
        for node in STEER_NODES:
            rise_mv = (np.max(traces[node][(time >= step) & (time <= step + STEER_WINDOW)])
                       - np.interp(step, time, traces[node])) * 1e3
            print(f"settle{suffix} {node[2:-1]} rise: {rise_mv:.1f} mV", flush=True)
    figure("pg_excursion_mv", pg_worst, "mV")
    figure("steer_lead_ns", min(leads) * 1e9, "ns")
    figure("steer_gap_ns", max(gaps) * 1e9, "ns")
    figure("select_skew_ns", max(make_skews) * 1e9, "ns")
    figure("break_skew_ns", max(break_skews) * 1e9, "ns")


def lvyield(folder):
    record = read(folder / "lvyield.raw", ["time", "v(outp)", "v(outn)"])
    time = record["time"]
    if time[-1] < YIELD_STEP_AT + YIELD_WINDOW:
        raise measure.MeasureError("the record ends before the gain step has settled")

    # idle output before the step, and the step's share after it settles
    idle = (time >= YIELD_STEP_AT - YIELD_WINDOW) & (time < YIELD_STEP_AT)
    stepped = time >= time[-1] - YIELD_WINDOW
    if np.count_nonzero(idle) < 2 or np.count_nonzero(stepped) < 2:
        raise measure.MeasureError("too few samples in the idle or stepped window")
    output = differential(record)
    idle_output = float(np.mean(output[idle]))
    gain_linear = (float(np.mean(output[stepped])) - idle_output) / YIELD_STEP_V
    if gain_linear <= 0:
        raise measure.MeasureError(f"the output moved against the input step (gain {gain_linear:.4g})")

    offset_mv = idle_output / gain_linear * 1e3
    cm_error_mv = (float(np.mean(common_mode(record)[idle])) - supply() / 2) * 1e3
    figure("gain_db", 20 * np.log10(gain_linear), "dB")
    figure("offset_mv", offset_mv, "mV")
    figure("cm_error_mv", cm_error_mv, "mV")
    figure("ok", float(abs(offset_mv) <= YIELD_OFFSET_MV and abs(cm_error_mv) <= YIELD_CM_MV))


def read_printed(path):
    """Scalars from ngspice's 'print all' of a noise summary plot: one 'name = value' a line."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise SystemExit(f"{path}: unparsed line: {line!r}")
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise SystemExit(f"{path}: not a number: {line!r}") from None
    if not values:
        raise SystemExit(f"{path}: no values")
    return values


NOISE_GROUPS = [
    ("source", r"^rsrc"),
    # drawn OTA_c: the merged extraction names each device with its nets (atrpga/merge_parallel.py)
    ("x1_sinks", r"xdut\.xotac\.(x[mr]15|x\d+\w*_s15[pn](_|\.|$))"),
    ("ota_c", r"xdut\.xotac\."),
    ("ra", r"xdut\.xrnetc\.xra"),
    ("rfb1", r"xdut\.xrnetc\.xrfb"),
    ("rnet_c_other", r"xdut\.xrnetc\."),
    ("x2_sinks", r"xdut\.xotaf\.x[mr]15"),
    ("ota_f", r"xdut\.xotaf\."),
    ("rnet_f", r"xdut\.xrnetf\."),
    ("banks", r"xdut\.xbank[cf]\."),
    ("references", r"xdut\.x(rtoi|vref)\."),
]


def group_of(device):
    """The first noise group whose pattern the device's name matches."""
    for group, pattern in NOISE_GROUPS:
        if re.search(pattern, device):
            return group
    return "other"


def noise_contributions(band):
    """Noise power of each device and of each block group from a 'print all' of the band."""
    groups = {name: 0.0 for name, _ in NOISE_GROUPS} | {"other": 0.0}
    devices = {}
    for name, value in band.items():
        if not name.startswith("inoise_total") or name == "inoise_total":
            continue
        device = name[len("inoise_total"):].lstrip("._")
        if re.search(r"(_thermal|_1overf|\.1overf|\.id|\.ig[bds]|\.rb\w\w|\.r[dsg])$", device):
            continue
        power = abs(value) ** 2 / NOISE_BAND
        devices[device] = devices.get(device, 0.0) + power
        groups[group_of(device)] += power
    if not devices:
        raise measure.MeasureError("no device contributions in the noise band")
    groups["stage_2"] = groups["x2_sinks"] + groups["ota_f"] + groups["rnet_f"]
    return groups, devices


def largest(devices, prefix, count=NOISE_TOP):
    """The count largest device powers whose names hold an instance path, largest first."""
    ranked = sorted(((power, device) for device, power in devices.items() if prefix in device), reverse=True)
    if len(ranked) < count:
        raise measure.MeasureError(f"only {len(ranked)} contributions under {prefix}")
    return [(device, power) for power, device in ranked[:count]]


def largest_in_group(devices, group, count=NOISE_TOP):
    """The count largest device powers of one noise group, largest first."""
    if group not in dict(NOISE_GROUPS):
        raise measure.MeasureError(f"no noise group {group}")
    ranked = sorted(((power, device) for device, power in devices.items() if group_of(device) == group),
                    reverse=True)
    if len(ranked) < count:
        raise measure.MeasureError(f"only {len(ranked)} contributions in the noise group {group}")
    return [(device, power) for power, device in ranked[:count]]


def noise(folder):
    spectrum = read(folder / "noise_spectrum.raw", ["frequency", "inoise_spectrum"])
    density = np.interp(np.log10(NOISE_HZ), np.log10(spectrum["frequency"]),
                        np.abs(spectrum["inoise_spectrum"]))
    figure("vn_nv", density * 1e9, "nV/rtHz")

    # group the input-referred contributions of the 1 MHz band by block
    groups, devices = noise_contributions(read_printed(folder / "noise_band.txt"))

    # largest single devices of each OTA, sinks included
    for ota in ("otac", "otaf"):
        for rank, (device, power) in enumerate(largest(devices, f"xdut.x{ota}."), 1):
            print(f"noise x{ota} top {rank}: {device} {np.sqrt(power) * 1e9:.2f} nV/rtHz", flush=True)

    # rank each op-amp's own devices, X sinks apart
    for group in ("ota_c", "ota_f"):
        for rank, (device, power) in enumerate(largest_in_group(devices, group), 1):
            print(f"noise {group} own top {rank}: {device} {np.sqrt(power) * 1e9:.2f} nV/rtHz", flush=True)
    for group, power in groups.items():
        figure(f"noise_{group}_nv", np.sqrt(power) * 1e9, "nV/rtHz")
    figure("noise_sum_nv", np.sqrt(sum(devices.values())) * 1e9, "nV/rtHz")


IDD_BLOCKS = ["ctrl", "rtoi", "vref", "rnetc", "bankc", "otac", "rnetf", "bankf", "otaf"]
IDD_SUM_TOLERANCE = 0.01


def block_shares(traces, window, total_ma):
    """Mean current of each block's ammeter in mA over the window; the shares must add up."""
    shares = {block: float(np.mean(traces[f"i(va{block})"][window])) * 1e3 for block in IDD_BLOCKS}
    if abs(sum(shares.values()) - total_ma) > IDD_SUM_TOLERANCE * total_ma:
        raise measure.MeasureError(f"the blocks draw {sum(shares.values()):.4f} mA, the supply {total_ma:.4f} mA")
    return shares


def idd(folder):
    ammeters = [f"i(va{block})" for block in IDD_BLOCKS]
    traces = read(folder / "idd.raw", ["time", "i(vdd)", "i(vcm)"] + ammeters)
    time, current = traces["time"], -traces["i(vdd)"]
    windows, currents = [], []
    for code in CODES:
        windows.append((time >= (code + 0.5) * IDD_DWELL) & (time < (code + 1) * IDD_DWELL))
        currents.append(float(np.mean(current[windows[-1]])) * 1e3)
        figure(f"idd_ma_c{code:02d}", currents[-1], "mA")
    figure("idd_ma", max(currents), "mA")

    # each block's share at the code of the largest current
    worst = int(np.argmax(currents))
    for block, share in block_shares(traces, windows[worst], currents[worst]).items():
        print(f"idd {block}: {share:.4f} mA, {100 * share / currents[worst]:.1f} % at code {worst}", flush=True)
        figure(f"idd_{block}_ma", share, "mA")

    # DC current that the IP draws from the signal source's common mode
    source = [float(np.mean(-traces["i(vcm)"][window])) * 1e3 for window in windows]
    print(f"idd source common mode: {min(source):.4f} to {max(source):.4f} mA over the codes", flush=True)
    figure("source_dc_ma", source[worst], "mA")


STARTUP_NODES = ["v(xdut.vcmi)", "v(xdut.vcmo)", "v(xdut.pg)", "v(xdut.x1p)", "v(xdut.x1n)",
                 "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(outp)", "v(outn)"]
ENABLE_FALL = 25e-6
ENABLE_RISE = 35e-6
OFF_WINDOW = 2e-6
X_BAND = 0.025
CM_BAND = 0.040
IDD_BAND = 0.10


def startup_targets(traces, vdd, idd_op):
    """Signals judged after each start, with their target and band: (label, signal, target, band)."""
    signals = [("vcmi", traces["v(xdut.vcmi)"], vdd / 10, 0.01 * vdd / 10)]
    for node in ("x1p", "x1n", "x2p", "x2n"):
        signals.append((node, traces[f"v(xdut.{node})"], vdd / 10, X_BAND))
    signals.append(("vcmo", traces["v(xdut.vcmo)"], vdd / 2, CM_BAND))
    signals.append(("o1 common mode", 0.5 * (traces["v(xdut.o1p)"] + traces["v(xdut.o1n)"]), vdd / 2, CM_BAND))
    signals.append(("output common mode", common_mode(traces), vdd / 2, CM_BAND))
    signals.append(("supply current", -traces["i(vdd)"], idd_op, IDD_BAND * abs(idd_op)))
    return signals


def startup(folder):
    traces = read(folder / "startup.raw", ["time", "i(vdd)"] + STARTUP_NODES)
    printed = read_printed(folder / "startup_op.txt")
    if "idd_op" not in printed:
        raise SystemExit(f"{folder / 'startup_op.txt'}: no idd_op")
    idd_op = -printed["idd_op"]
    vdd = supply()
    time = traces["time"]
    if idd_op <= 0:
        raise measure.MeasureError(f"the operating point draws {idd_op * 1e3:.4g} mA from the supply")
    print(f"startup operating point: {idd_op * 1e3:.4f} mA", flush=True)

    # each start is judged against fixed bands that a dead or latched circuit misses
    worst = 0.0
    for event, start, stop in (("ramp", 0.0, ENABLE_FALL), ("enable", ENABLE_RISE, time[-1])):
        window = (time >= start) & (time <= stop)
        for label, signal, target, band in startup_targets(traces, vdd, idd_op):
            try:
                arrival = measure.time_into_band(time[window], signal[window], target, band, start)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{label} after the {event}: {error}") from None
            worst = max(worst, arrival)
            print(f"startup {event} {label}: {arrival * 1e6:.2f} us", flush=True)

    # supply current with EN low: the bias must be off
    off = (time >= ENABLE_RISE - OFF_WINDOW) & (time < ENABLE_RISE)
    if np.count_nonzero(off) < 2:
        raise measure.MeasureError("no samples with EN low")
    figure("idd_off_ua", float(np.mean(-traces["i(vdd)"][off])) * 1e6, "uA")
    figure("startup_us", worst * 1e6, "us")


def hd3(folder):
    traces = read(folder / "hd3.raw", ["time", "v(outp)", "v(outn)"])
    output = differential(traces)
    amplitude = measure.tone(traces["time"], output, TONE_HZ, *HD3_WINDOW)[0]
    figure("out_vppd", 2 * amplitude, "V")
    figure("hd3_dbc", measure.harmonic_dbc(traces["time"], output, TONE_HZ, *HD3_WINDOW), "dBc")


def hd3_low(folder):
    for label, frequency, window in HD3_LOW_TONES:
        traces = read(folder / f"hd3_low_{label}.raw", ["time", "v(outp)", "v(outn)"])
        output = differential(traces)
        amplitude = measure.tone(traces["time"], output, frequency, *window)[0]
        figure(f"out_c0_{label}_vppd", 2 * amplitude, "V")
        figure(f"hd3_c0_{label}_dbc", measure.harmonic_dbc(traces["time"], output, frequency, *window), "dBc")


PM_PAIRS = {
    # name: (driver p, driver n, load p, load n, probe p, probe n, modes)
    "o1": ("v(xdut_o1pd)", "v(xdut_o1nd)", "v(xdut_o1p)", "v(xdut_o1n)", "i(vp1p)", "i(vp1n)", ("dm", "cm")),
    "k1": ("v(xdut_k1p)", "v(xdut_k1n)", "v(xdut_x1p)", "v(xdut_x1n)", "i(vk1p)", "i(vk1n)", ("cm",)),
    "o2": ("v(xdut_o2pd)", "v(xdut_o2nd)", "v(outp)", "v(outn)", "i(vp2p)", "i(vp2n)", ("dm", "cm")),
    "k2": ("v(xdut_k2p)", "v(xdut_k2n)", "v(xdut_x2p)", "v(xdut_x2n)", "i(vk2p)", "i(vk2n)", ("cm",)),
}
PM_NAMES = {"o1dm": "coarse signal", "o1cm": "coarse output CM", "k1cm": "coarse input CM",
            "o2dm": "fine signal", "o2cm": "fine output CM", "k2cm": "fine input CM"}


def loop_margin(frequency, return_ratio, label):
    margin, crossing = measure.phase_margin(frequency, return_ratio)
    print(f"loop {label}: DC gain {20 * np.log10(abs(return_ratio[0])):.1f} dB, "
          f"crossing {crossing / 1e6:.2f} MHz, margin {margin:.1f} deg", flush=True)
    return margin


def pm(folder):
    margins = {}

    # single probes: the R-to-I loop and the VDD/2 buffer
    for name, driver, load, probe in (("rtoi", "v(xdut_pgd)", "v(xdut_pg)", "i(vpg)"),
                                      ("vref", "v(xdut_vcmo)", "v(xdut_vsense)", "i(vvr)")):
        voltage = read(folder / f"pm_{name}_v.raw", ["frequency", driver, load])
        current = read(folder / f"pm_{name}_i.raw", [probe])
        loop = measure.tian_return_ratio(voltage[driver], voltage[load], current[probe])
        margins[name] = loop_margin(voltage["frequency"], loop, name)
        figure(f"pm_{name}_deg", margins[name], "deg")

    # probe pairs driven on the p side: differential and common-mode parts
    for code in CODES:
        for pair, (driver_p, driver_n, load_p, load_n, probe_p, probe_n, modes) in PM_PAIRS.items():
            voltage = read(folder / f"pm_{pair}_c{code}_v.raw", ["frequency", driver_p, driver_n, load_p, load_n])
            current = read(folder / f"pm_{pair}_c{code}_i.raw", [probe_p, probe_n])
            for mode in modes:
                sign = -1.0 if mode == "dm" else 1.0
                loop = measure.tian_return_ratio(voltage[driver_p] + sign * voltage[driver_n],
                                                 voltage[load_p] + sign * voltage[load_n],
                                                 current[probe_p] + sign * current[probe_n])
                name = pair + mode
                margin = loop_margin(voltage["frequency"], loop, f"{PM_NAMES[name]} c{code:02d}")
                margins[f"{name}_c{code:02d}"] = margin
    for name in PM_NAMES:
        figure(f"pm_{name}_min_deg", min(value for key, value in margins.items() if key.startswith(name)), "deg")
    figure("pm_min_deg", min(margins.values()), "deg")


SATURATION_CODES = (0, 14)
SATURATION_WORST = 10


def saturation(folder):
    entries = sat.read_triode_list()
    shows = {code: sat.parse_show(folder / f"saturation_c{code}.txt") for code in SATURATION_CODES}
    judged, used = sat.margins(shows, (folder / "cells.spice").read_text(), entries)
    stale = [entry for entry in entries if entry not in used]
    if stale:
        raise measure.MeasureError(f"triode list entries that match no device: {stale}")
    print(f"saturation: {len(judged)} device operating points judged, "
          f"{len(entries)} triode-list entries used", flush=True)

    # worst device of each block, then the worst overall; a drawn device merged from fingers of
    # different geometry is several instances, so keep the least margin of each name and code
    least = {}
    for row in judged:
        key = (row[0], sat.label(row[1]), row[2])
        if key not in least or row[5] < least[key][5]:
            least[key] = row
    ranked = sorted(least.values(), key=lambda row: row[5])
    for block in sat.BLOCKS.values():
        rows = [row for row in ranked if row[0] == block]
        if not rows:
            continue
        _, names, code, vds, vdsat, margin = rows[0]
        print(f"saturation {block}: worst {sat.label(names)} at code {code}, VDS {vds * 1e3:.1f} mV, "
              f"VDSAT {vdsat * 1e3:.1f} mV, margin {margin * 1e3:.1f} mV", flush=True)
        figure(f"sat_margin_{block}_mv", margin * 1e3, "mV")
    for block, names, code, vds, vdsat, margin in ranked[:SATURATION_WORST]:
        print(f"saturation worst: {block} {sat.label(names)} code {code}: margin {margin * 1e3:.1f} mV", flush=True)
    block, names, code, *_ = ranked[0]
    print(f"saturation least margin: {block} {sat.label(names)} at code {code}", flush=True)
    figure("sat_margin_min_mv", ranked[0][5] * 1e3, "mV")


BENCHES = {"gain": gain, "bw": bw, "function": function, "settle": settle, "lvyield": lvyield,
           "noise": noise, "idd": idd, "startup": startup, "hd3": hd3, "hd3_low": hd3_low, "pm": pm,
           "saturation": saturation}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atrpga.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    print(f"post-processing {args.bench} in {args.dir}", flush=True)
    try:
        BENCHES[args.bench](Path(args.dir))
    except (measure.MeasureError, RawError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
