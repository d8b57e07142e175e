"""Noise floor of the model."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from atrpga import gmid, model

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NOISE_LIMIT_NV = 35.0
SUPPLY_LIMIT_MA = 3.2

# lowest drain-source voltage of an X sink, in thermal voltages: 2 keeps a weak-inversion drain
# current within exp(-2) = 13.5 % of saturation, and the output conductance it brings is cancelled
# at X1 and paid for in beta at X2
SINK_VDS_MIN_UT = {1: 2.0, 2: 2.0}

# share of the X1 sinks' output conductance left after cancellation, for a realisation that
# tracks it over corners and mismatch to within a quarter
CANCEL_RESIDUAL = 0.25

# the pair's floor doubles its width at its current; its gate capacitance at X doubles with it
PAIR_WIDTH_FACTOR = 2.0

# steps of the search for the X sinks' best degeneration between none added and the headroom
SCALE_STEPS = 16

# contributors of the model, as the noise run's groups name them
CONTRIBUTORS = (
    ("x1_sinks", "X1 sinks and their resistors", ("sinks_1",)),
    ("ota_c", "OTA_c", ("opamp_1",)),
    ("ota_f", "OTA_f", ("opamp_2",)),
    ("x2_sinks", "X2 sinks and their resistors", ("sinks_2",)),
    ("source", "source, 2.5 kOhm a side", ("source",)),
    ("rnet_f", "rnet_f (Rin2, Rfb2, Rx2)", ("feedback_2", "shunt_2", "input_2")),
    ("rfb1", "Rfb1", ("feedback_1",)),
    ("ra", "RA", ("input_1",)),
    ("rx1", "Rx1 (groups off at c = 4)", ("shunt_1",)),
)

FOLDING_NOISE = r"\.(x[mr]3[pn]t?|x\d+\w*_s3[pn](_|\.|$))"


class FloorError(ValueError):
    """A run, table or figure that the floor cannot be computed without."""


def thermal_voltage(temperature_c):
    return model.thermal_voltage_v(temperature_c)


# noise equations

def degenerated_sink_factor(device_factor, gm_per_amp, degeneration_v, thermal_v):
    """Current noise of a degenerated source over 2qI.

    The device's own noise (device_factor times 2qI) and the resistor's 4kT/Rs = 2qI 2UT/Vrs both
    reach the drain through 1/(1 + gm Rs) and gm Rs/(1 + gm Rs), with gm Rs = gm/ID Vrs.
    """
    loop = gm_per_amp * degeneration_v
    return (device_factor + 2 * thermal_v / degeneration_v * loop ** 2) / (1 + loop) ** 2


def device_factor(sink_factor, gm_per_amp, degeneration_v, thermal_v):
    """The undegenerated device's factor that gives the measured sink factor."""
    loop = gm_per_amp * degeneration_v
    return sink_factor * (1 + loop) ** 2 - 2 * thermal_v / degeneration_v * loop ** 2


def weak_inversion_conductance_ratio(vds_v, vds_now_v, thermal_v):
    """Output conductance at vds over that at vds_now, I/UT exp(-x)/(1 - exp(-x)) with x = VDS/UT."""
    def conductance(vds):
        return 1.0 / math.expm1(vds / thermal_v)
    return conductance(vds_v) / conductance(vds_now_v)


def pair_power_ratio(gm_id_now, gm_id_floor):
    """Thermal noise power of a pair at one current goes as 1/gm."""
    return gm_id_now / gm_id_floor


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


# inputs

def run_folder(runs, corner):
    return Path(runs) / corner / "spec" / "model" / corner


def load_corner(runs, corner):
    path = run_folder(runs, corner) / "model_parameters.json"
    if not path.is_file():
        raise FloorError(f"{path}: no such file; run make records (the model bench at {corner})")
    try:
        parameters = model.from_json(json.loads(path.read_text()))
    except ValueError as error:
        raise FloorError(f"{path}: unreadable ({error})") from error
    if not parameters.operating:
        raise FloorError(f"{path}: no operating points; rerun the model bench at {corner}")
    return parameters


def role_sum(corner, stage, role):
    """Current, gm, mean VDS and source voltage of one role's devices, both sides together."""
    devices = corner.operating.get(str(stage), {}).get(role)
    if not devices:
        raise FloorError(f"{corner.corner}: no {role} operating point of stage {stage}")
    current = sum(device["id_a"] for device in devices)
    return {"id_a": current,
            "gm_s": sum(device["gm_s"] for device in devices),
            "vds_v": sum(device["vds_v"] * device["id_a"] for device in devices) / current,
            "source_v": sum(device["source_v"] * device["id_a"] for device in devices) / current,
            "width_um": sum(device["w_um"] * device["m"] for device in devices),
            "l_um": devices[0]["l_um"],
            "device": devices[0]["model"].replace("sky130_fd_pr__", ""),
            "names": [device["name"] for device in devices]}


def own_noise_split(values, stage, pair_names):
    """An op-amp's own gate-referred noise power split into pair, folding sinks and the rest."""
    instance = model.OTA_CELLS[stage][1]
    split = {"pair": 0.0, "folding": 0.0, "rest": 0.0}
    for name, value in values.items():
        if not name.startswith("inoise_total") or name == "inoise_total":
            continue
        device = name[len("inoise_total"):].lstrip("._")
        if re.search(r"(_thermal|_1overf|\.1overf|\.id|\.ig[bds]|\.rb\w\w|\.r[dsg])$", device):
            continue
        if not re.search(rf"(^|\.){instance}\.", device) or re.search(model.SINK_DEVICES[stage], device):
            continue
        power = value ** 2 / model.NOISE_BAND_HZ
        if any(re.search(rf"(^|\.){instance}\.{re.escape(pair)}\.", device) for pair in pair_names):
            split["pair"] += power
        elif re.search(FOLDING_NOISE, device):
            split["folding"] += power
        else:
            split["rest"] += power
    if split["pair"] <= 0 or split["folding"] <= 0:
        raise FloorError(f"no pair or folding-sink noise of stage {stage} in the model's noise run")
    return split


def gm_id_at_density(device, length, vds, corner, table_dir, density):
    """gm/ID of the table's curve at a drain current density (A/um), nearest tabulated L and VDS."""
    rows = gmid.load(device, corner, table_dir)
    lengths = sorted({row["l_um"] for row in rows})
    chosen = min(lengths, key=lambda value: abs(value - length))
    chosen_vds = min(gmid.VDS_POINTS, key=lambda value: abs(value - vds))
    curve = sorted((row for row in rows if row["l_um"] == chosen and row["vds"] == chosen_vds),
                   key=lambda row: row["vgs"])
    found = gmid.interpolate(curve, "id_per_um", density, ["gm_id", "vgs"])
    if found is None:
        raise FloorError(f"{density:.3g} A/um is outside the {device} table at L = {chosen}, VDS = {chosen_vds} ({corner})")
    return found["gm_id"]


# the floor of one corner

@dataclass
class CornerFloor:
    corner: str
    now: dict
    floor: dict
    details: dict
    supply: dict


def sink_floor(corner, stage, thermal_v, degeneration_scale):
    """Noise factor and output conductance of an X sink with its degeneration scaled."""
    stage_params = corner.coarse[4] if stage == 1 else corner.fine[2]
    sink = role_sum(corner, stage, "sink")
    gm_per_amp = sink["gm_s"] / sink["id_a"]
    vrs_now = sink["source_v"]
    if vrs_now <= 0:
        raise FloorError(f"{corner.corner}: X{stage} sink has no degeneration voltage")
    factor_now = stage_params.x.sink_noise_factor
    own = device_factor(factor_now, gm_per_amp, vrs_now, thermal_v)
    vrs = vrs_now * degeneration_scale
    vds = sink["vds_v"] - (vrs - vrs_now)
    factor = degenerated_sink_factor(own, gm_per_amp, vrs, thermal_v)

    # output resistance grows with 1 + gm Rs and falls as VDS leaves less than a few UT
    resistance_ratio = ((1 + gm_per_amp * vrs) / (1 + gm_per_amp * vrs_now)
                        / weak_inversion_conductance_ratio(vds, sink["vds_v"], thermal_v))
    conductance = stage_params.x.sink_siemens / resistance_ratio
    return {"gm_id": gm_per_amp, "vrs_now_mv": 1e3 * vrs_now, "vrs_mv": 1e3 * vrs, "vds_now_ut": sink["vds_v"] / thermal_v,
            "vds_ut": vds / thermal_v, "factor_now": factor_now, "device_factor": own, "factor": factor,
            "ro_now_kohm": 1e-3 / stage_params.x.sink_siemens, "ro_kohm": 1e-3 / conductance,
            "conductance": conductance}


def degeneration_headroom(corner, stage):
    """Largest scale of the X sink's degeneration voltage that leaves its device SINK_VDS_MIN_UT."""
    sink = role_sum(corner, stage, "sink")
    thermal_v = thermal_voltage(corner.temperature_c)
    room = sink["vds_v"] - SINK_VDS_MIN_UT[stage] * thermal_v
    return max(1.0, 1.0 + room / sink["source_v"])


def folding_headroom(corner, stage, table_dir):
    """Largest scale of the folding sinks' degeneration that leaves their device its VDSAT."""
    folding = role_sum(corner, stage, "folding")
    vdsat = gmid.point(folding["device"], folding["l_um"], folding["gm_s"] / folding["id_a"],
                       vds=folding["vds_v"], corner=corner.corner, table_dir=table_dir)["vdsat"]
    room = folding["vds_v"] - vdsat
    return max(1.0, 1.0 + room / folding["source_v"]), vdsat


def folding_floor(split_power, corner, stage, scale):
    """Folding sinks' gate-referred noise power with scale times their degeneration voltage.

    The present power is referred back to each side's sink current as S = P gm^2 / 2, with gm one
    pair device's (a current i at one folding node stands for a differential gate voltage i / gm,
    and both sides add).
    The device's own part is what the resistor's 4kT/Rs (gm Rs / (1 + gm Rs))^2 leaves of it,
    taken back to the undegenerated device, and held; gamma is that part over 4kT gm."""
    folding = role_sum(corner, stage, "folding")
    pair = role_sum(corner, stage, "pair")
    four_kt = 4 * model.BOLTZMANN_J_PER_K * (corner.temperature_c + 273.15)
    gm_per_amp = folding["gm_s"] / folding["id_a"]
    current = folding["id_a"] / 2
    vrs_now = folding["source_v"]
    if vrs_now <= 0:
        raise FloorError(f"{corner.corner}: the folding sinks of stage {stage} have no degeneration voltage")

    # present split into device and resistor
    sink_now = split_power * (pair["gm_s"] / 2) ** 2 / 2
    loop_now = gm_per_amp * vrs_now
    resistor_now = four_kt * current / vrs_now * loop_now ** 2 / (1 + loop_now) ** 2
    device_now = sink_now - resistor_now
    if device_now <= 0:
        raise FloorError(f"{corner.corner}: the folding sinks of stage {stage} make less noise than their resistors")
    own = device_now * (1 + loop_now) ** 2

    # more degeneration at the same current
    vrs = vrs_now * scale
    loop = gm_per_amp * vrs
    sink = (own + four_kt * current / vrs * loop ** 2) / (1 + loop) ** 2
    gamma = own / (four_kt * gm_per_amp * current)
    return split_power * sink / sink_now, gamma, 1e3 * vrs_now, 1e3 * vrs


IDEAL_CANCEL_OHM = -6000.0


def ideal_cancellation(corner, differential_ohm=IDEAL_CANCEL_OHM):
    """A copy of the corner with a noiseless resistor across X1p and X1n and nothing else changed."""
    copy = model.from_json(model.to_json(corner))
    for stage in copy.coarse.values():
        stage.x.sink_siemens += 2.0 / differential_ohm
    return copy


def noise_nv(contributors):
    return {key: 1e9 * math.sqrt(sum(float(contributors[part][0]) for part in parts))
            for key, _, parts in CONTRIBUTORS}


def corner_floor(corner, values, scales, table_dir, bandwidth=True):
    """The figures now and at the floor of one corner, every floor applied together."""
    thermal_v = thermal_voltage(corner.temperature_c)
    frequency = np.array([model.NOISE_HZ])
    now = noise_nv(model.noise_contributors(corner, model.NOISE_CODE, frequency))
    floor_corner = model.from_json(model.to_json(corner))
    details = {}

    # X sinks: more degeneration; X1 with its output conductance cancelled
    for stage, key in ((1, "x1"), (2, "x2")):
        found = sink_floor(corner, stage, thermal_v, scales[f"{key}_sink"])
        details[f"{key}_sink"] = found
        residual = found["conductance"] * (CANCEL_RESIDUAL if stage == 1 else 1.0)
        for each in (floor_corner.coarse if stage == 1 else floor_corner.fine).values():
            each.x.sink_noise_factor = found["factor"]
            each.x.sink_siemens = residual
        found["residual_ro_kohm"] = 1e-3 / residual

    # op-amps: pair at its highest gm/ID, folding sinks degenerated up to their VDSAT
    for stage, key in ((1, "ota_c"), (2, "ota_f")):
        stage_params = corner.coarse[4] if stage == 1 else corner.fine[2]
        pair = role_sum(corner, stage, "pair")
        split = own_noise_split(values[stage], stage, pair["names"])
        gm_id_now = pair["gm_s"] / pair["id_a"]
        density = pair["id_a"] / pair["width_um"]
        table_now = gm_id_at_density(pair["device"], pair["l_um"], pair["vds_v"], corner.corner, table_dir, density)
        table_floor = gm_id_at_density(pair["device"], pair["l_um"], pair["vds_v"], corner.corner, table_dir,
                                       density / PAIR_WIDTH_FACTOR)

        # the table's gain in gm/ID, applied to the measured one
        gm_id_floor = gm_id_now * table_floor / table_now
        pair_power = split["pair"] * pair_power_ratio(gm_id_now, gm_id_floor)
        folding_power, gamma, vrs_now, vrs = folding_floor(split["folding"], corner, stage, scales[f"{key}_folding"])
        own_now = stage_params.x.amplifier_noise_v
        own = math.sqrt(pair_power + folding_power + split["rest"])
        for each in (floor_corner.coarse if stage == 1 else floor_corner.fine).values():
            each.x.amplifier_noise_v = own
            each.x.gate_farad *= PAIR_WIDTH_FACTOR
        details[key] = {"own_now_nv": 1e9 * own_now, "own_nv": 1e9 * own,
                        "pair_now_nv": 1e9 * math.sqrt(split["pair"]), "pair_nv": 1e9 * math.sqrt(pair_power),
                        "folding_now_nv": 1e9 * math.sqrt(split["folding"]),
                        "folding_nv": 1e9 * math.sqrt(folding_power),
                        "rest_nv": 1e9 * math.sqrt(split["rest"]), "gm_id_now": gm_id_now, "gm_id": gm_id_floor,
                        "gm_id_table": table_now, "gamma": gamma, "vrs_now_mv": vrs_now, "vrs_mv": vrs,
                        "pair_current_ua": 1e6 * pair["id_a"]}
    floor = noise_nv(model.noise_contributors(floor_corner, model.NOISE_CODE, frequency))

    # beta at c = 4 now and with the cancellation
    for label, stages in (("now", corner), ("floor", floor_corner)):
        first = stages.coarse[4]
        details[f"beta_{label}"] = float(abs(first.beta(np.array([1e3]))[0]))
        details[f"beta_pole_{label}_mhz"] = first.beta_pole_hz / 1e6
    if bandwidth:
        ideal = ideal_cancellation(corner)
        ideal_noise = noise_nv(model.noise_contributors(ideal, model.NOISE_CODE, frequency))
        details["ideal_total"] = rss(ideal_noise.values())
        details["ideal_ota_c"] = ideal_noise["ota_c"]
        details["ideal_bw_min_mhz"] = min(model.bandwidth_hz(ideal, code) for code in model.CODES) / 1e6
        details["bw_min_now_mhz"] = min(model.bandwidth_hz(corner, code) for code in model.CODES) / 1e6
        details["bw_min_floor_mhz"] = min(model.bandwidth_hz(floor_corner, code) for code in model.CODES) / 1e6
    details["total_now"] = rss(now.values())
    details["total_floor"] = rss(floor.values())
    return floor_corner, now, floor, details


# supply

def stage_currents_ma(corner):
    """Supply current that goes as 1/Rin1 and as 1/Rin2, both sides.

    Every coarse group current flows at every code (steered), so the bank carries 0.4 VDD over
    Rfb1 at c = 0 a side; the X1 sinks add theirs. Stage 2 likewise: the Rin2 leg, the fine groups
    at f = 0 and the X2 sinks."""
    first = 2 * (0.4 * corner.vdd_v / corner.coarse[0].network.feedback_ohm + corner.coarse[4].x.sink_current_a)
    second = 2 * (0.4 * corner.vdd_v / corner.fine[0].network.input_ohm
                  + 0.4 * corner.vdd_v / corner.fine[0].network.feedback_ohm + corner.fine[2].x.sink_current_a)
    return 1e3 * first, 1e3 * second


def supply_cost_ma(current_ma, scale):
    """Extra current when a resistance and everything ratioed to it scale by scale; none below 1."""
    if scale is None:
        return None
    return current_ma * max(0.0, 1 / scale - 1)


# a lower figure than the floor, for the supply it costs
LOWER_BY_NV = 1.0

RIN1_TERMS = ("x1_sinks", "rfb1", "rx1")
RIN2_TERMS = ("x2_sinks", "rnet_f")


def rin1_scale_for(floor, corner, limit_nv=NOISE_LIMIT_NV):
    """Scale of Rin1 (RA taking up the change) that brings the floor's total to the limit.

    Sink, Rfb1 and Rx1 power go as Rin1 (current as 1/Rin1, referral as Rin1 squared), RA's as
    Rin1 less the source; the op-amps' and stage 2's referred figures stay."""
    rin1 = corner.coarse[4].network.input_ohm
    fixed = sum(value ** 2 for key, value in floor.items() if key not in RIN1_TERMS + ("ra",))
    scaled = sum(floor[key] ** 2 for key in RIN1_TERMS)
    ra_density = floor["ra"] ** 2 / (rin1 - model.SOURCE_OHM)
    room = limit_nv ** 2 - fixed
    if room <= 0:
        return None
    # scaled k + ra_density (k Rin1 - Rs) = room
    scale = (room + ra_density * model.SOURCE_OHM) / (scaled + ra_density * rin1)
    return scale if scale * rin1 >= model.SOURCE_OHM else None


def rin2_scale_for(floor, limit_nv=NOISE_LIMIT_NV):
    """Scale of Rin2 that brings the floor's total to the limit; stage 2's X2-sink and network power
    goes as Rin2."""
    fixed = sum(value ** 2 for key, value in floor.items() if key not in RIN2_TERMS)
    scaled = sum(floor[key] ** 2 for key in RIN2_TERMS)
    room = limit_nv ** 2 - fixed
    return room / scaled if room > 0 else None


# all corners

def common_scale(rooms):
    """The smallest room over the corners, and its corner."""
    corner = min(rooms, key=rooms.get)
    return rooms[corner], corner


def best_scale(trials, worst_total):
    """The trial scale whose worst-corner total is lowest."""
    return min(trials, key=worst_total)


def compute(runs, table_dir, corners=CORNERS):
    parameters = {name: load_corner(runs, name) for name in corners}
    values = {}
    for name in corners:
        folder = run_folder(runs, name)
        try:
            values[name] = {stage: model.printed_values(folder / f"model_noise_{stage}.txt") for stage in (1, 2)}
        except model.ModelError as error:
            raise FloorError(str(error)) from error

    # one resistor value serves every corner: each degeneration is scaled by the smallest room
    headroom, limiting = {}, {}
    for key, stage in (("x1_sink", 1), ("x2_sink", 2)):
        headroom[key], limiting[key] = common_scale({name: degeneration_headroom(parameters[name], stage)
                                                     for name in corners})
    scales = dict(headroom)
    vdsat = {}
    for key, stage in (("ota_c_folding", 1), ("ota_f_folding", 2)):
        found = {name: folding_headroom(parameters[name], stage, table_dir) for name in corners}
        scales[key], limiting[key] = common_scale({name: scale for name, (scale, _) in found.items()})
        vdsat[key] = {name: value for name, (_, value) in found.items()}

    # The X sinks' output conductance rises with their degeneration and raises the op-amps' noise
    # gain, so each sink takes the scale within its headroom that gives the lowest worst-corner total.
    def worst_total(trial):
        return max(corner_floor(parameters[name], values[name], trial, table_dir, bandwidth=False)[3]["total_floor"]
                   for name in corners)
    for key in ("x1_sink", "x2_sink"):
        trials = [float(value) for value in np.linspace(1.0, headroom[key], SCALE_STEPS + 1)]
        scales[key] = best_scale(trials, lambda scale: worst_total(scales | {key: scale}))

    results = {}
    for name in corners:
        corner = parameters[name]
        _, now, floor, details = corner_floor(corner, values[name], scales, table_dir)
        first_ma, second_ma = stage_currents_ma(corner)
        lower = details["total_floor"] - LOWER_BY_NV
        supply = {"rin1_ma": first_ma, "rin2_ma": second_ma,
                  "rin1_now": rin1_scale_for(now, corner), "rin1_floor": rin1_scale_for(floor, corner),
                  "rin1_lower": rin1_scale_for(floor, corner, limit_nv=lower),
                  "rin2_now": rin2_scale_for(now), "rin2_floor": rin2_scale_for(floor),
                  "rin2_lower": rin2_scale_for(floor, limit_nv=lower)}
        for key in list(supply):
            if key.startswith("rin1_") and key != "rin1_ma":
                supply[key] = (supply[key], supply_cost_ma(first_ma, supply[key]))
            elif key.startswith("rin2_") and key != "rin2_ma":
                supply[key] = (supply[key], supply_cost_ma(second_ma, supply[key]))
        for key in vdsat:
            details[key.split("_folding")[0]]["vdsat_mv"] = 1e3 * vdsat[key][name]
        results[name] = CornerFloor(corner=name, now=now, floor=floor, details=details, supply=supply)
    headroom["limiting"] = limiting
    return results, scales, headroom


# the RST page

def table(header, rows):
    """An RST grid table."""
    cells = [header] + rows
    widths = [max(len(str(row[column])) for row in cells) for column in range(len(header))]
    line = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    def render(row):
        return "| " + " | ".join(str(value).ljust(width) for value, width in zip(row, widths)) + " |"
    out = [line, render(header), line.replace("-", "=")]
    for row in rows:
        out += [render(row), line]
    return out


def number(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"


LEVERS = {
    "x1_sinks": ("more source degeneration, at most down to a device VDS of 2 UT at the worst corner, with the "
                 "sinks' output conductance cancelled at X1: F = (Fdev + 2UT/Vrs (gm Rs)^2) / (1 + gm Rs)^2"),
    "ota_c": ("pair twice as wide at its current (thermal power as 1/gm, gm/ID from the table); folding sinks "
              "degenerated down to their VDSAT at the worst corner (same equation with gamma 4kT gm); noise "
              "gain Ytot Rin1 with the X1 residual"),
    "ota_f": "as OTA_c; its noise gain follows the X2 sinks' conductance",
    "x2_sinks": ("more source degeneration, at most down to a device VDS of 2 UT at the worst corner, same "
                 "equation; the output conductance it adds is not cancelled"),
    "source": "none: 4kT Rs of the external source",
    "rnet_f": "none at a fixed Rin2: 4kT/R of resistors set by the gain ratios",
    "rfb1": "none at a fixed Rin1: 4kT/Rfb1 Rin1^2, Rfb1 = 4 Rin1 at c = 4",
    "ra": "none at a fixed Rin1: 4kT RA, RA = Rin1 less the source",
    "rx1": "none: the off groups' leakage at X1",
}


def pair(now, floor, digits=1):
    return f"{now:.{digits}f} / {floor:.{digits}f}"


def render(results, scales, headroom):
    corners = list(results)
    lines = [".. Generated by atrpga/floor.py (make floor) from the model bench's runs; do not edit by hand.", "",
             "Noise floor", "===========", "",
             "Each input-referred contributor at +16 dB (code 14) and 1 MHz is given in nV/rtHz as the model "
             "finds it now and at its floor, the lowest figure that a change inside its own block reaches at its "
             "present current. The model takes its parameters from the block runs of ``signoff sim "
             "signoff/atrpga.toml model --corner CORNER`` at each corner (``make records``, OTA_c and bank_c "
             "extracted), and the floor takes gm/ID from the tables of ``make tables``. Every floor is applied at "
             "once, so a contributor's floor includes what the others' changes do to it (the X1 cancellation "
             "lowers OTA_c's noise gain, the X2 sinks' conductance raises OTA_f's).", "",
             "Contributors", "------------", "",
             "Each cell reads now / floor.", ""]
    rows = [[label] + [pair(results[name].now[key], results[name].floor[key]) for name in corners]
            for key, label, _ in CONTRIBUTORS]
    rows.append(["total, root-sum-square"]
                + [pair(results[name].details["total_now"], results[name].details["total_floor"]) for name in corners])
    lines += table(["contributor"] + corners, rows) + [""]
    lines += [f"The specification's limit is {NOISE_LIMIT_NV:g} nV/rtHz at every corner.", ""]

    lines += ["Levers", "------", ""]
    lines += table(["contributor", "change inside its own block and the equation it rests on"],
                   [[label, LEVERS[key]] for key, label, _ in CONTRIBUTORS]) + [""]

    lines += ["Operating points", "----------------", "",
              "One resistor value serves every corner, so each degeneration voltage is scaled by one factor, "
              "bounded by the corner with the least room. The X sinks take the factor within that bound that "
              "gives the lowest worst-corner total, because their output conductance rises with it.", ""]
    limiting = headroom["limiting"]
    rows = [[label, f"{headroom[key]:.2f}" if key in headroom and key != "limiting" else f"{scales[key]:.2f}",
             limiting[key], f"{scales[key]:.2f}"]
            for key, label in (("x1_sink", "X1 sinks"), ("x2_sink", "X2 sinks"),
                               ("ota_c_folding", "OTA_c folding sinks"), ("ota_f_folding", "OTA_f folding sinks"))]
    lines += table(["degeneration", "room (times now)", "limiting corner", "chosen (times now)"], rows) + [""]
    lines += ["In the tables below, cells read now / floor.", ""]
    rows = []
    for name in corners:
        details = results[name].details
        for key, label in (("x1_sink", "X1"), ("x2_sink", "X2")):
            found = details[key]
            rows.append([name, label, f"{found['gm_id']:.1f}", pair(found["vrs_now_mv"], found["vrs_mv"]),
                         pair(found["vds_now_ut"], found["vds_ut"], 2), f"{found['device_factor']:.2f}",
                         pair(found["factor_now"], found["factor"], 2),
                         pair(found["ro_now_kohm"], found["residual_ro_kohm"])])
    lines += table(["corner", "sinks", "gm/ID (1/V)", "Vrs (mV)", "VDS (UT)", "Fdev", "noise over 2qI",
                    "ro at X a side (kOhm)"], rows) + [""]
    lines += ["Fdev is the undegenerated device's noise over 2qI solved from the present figure; the kit notes "
              "measured 1.47 for a plain nfet_01v8_lvt sink at tt. The X1 ro at the floor is what the "
              "cancellation leaves.", ""]
    rows = []
    for name in corners:
        details = results[name].details
        for key, label in (("ota_c", "OTA_c"), ("ota_f", "OTA_f")):
            found = details[key]
            rows.append([name, label, pair(found["own_now_nv"], found["own_nv"], 2),
                         pair(found["pair_now_nv"], found["pair_nv"], 2), pair(found["gm_id_now"], found["gm_id"]),
                         pair(found["folding_now_nv"], found["folding_nv"], 2),
                         pair(found["vrs_now_mv"], found["vrs_mv"], 0), f"{found['vdsat_mv']:.0f}",
                         f"{found['gamma']:.2f}", f"{found['rest_nv']:.2f}"])
    lines += table(["corner", "op-amp", "own at gates (nV)", "pair (nV)", "pair gm/ID (1/V)", "folding sinks (nV)",
                    "folding Vrs (mV)", "VDSAT (mV)", "gamma", "rest (nV)"], rows) + [""]
    lines += ["The op-amps' own noise is referred to their gates, in nV/rtHz, and split by device from the "
              "model's noise run; gamma is the folding sink's own noise over 4kT gm, flicker noise included.", ""]
    rows = [[name, pair(results[name].details["beta_now"], results[name].details["beta_floor"], 3),
             pair(results[name].details["beta_pole_now_mhz"], results[name].details["beta_pole_floor_mhz"]),
             pair(results[name].details["bw_min_now_mhz"], results[name].details["bw_min_floor_mhz"], 2)]
            for name in corners]
    lines += table(["corner", "beta at c = 4", "beta pole at c = 4 (MHz)", "model bw_min (MHz)"], rows) + [""]
    lines += ["The floor's beta and bandwidth count the X sinks' new conductance and the pairs' doubled gate "
              "capacitance, with the op-amps' gain and compensation as they are and Cfb unchanged.", ""]

    lines += ["With a noiseless -6 kOhm across X1p and X1n and nothing else changed, the model gives (now / "
              "with it):", ""]
    rows = [[name, pair(results[name].details["total_now"], results[name].details["ideal_total"]),
             pair(results[name].now["ota_c"], results[name].details["ideal_ota_c"]),
             pair(results[name].details["bw_min_now_mhz"], results[name].details["ideal_bw_min_mhz"], 2)]
            for name in corners]
    lines += table(["corner", "total (nV)", "OTA_c (nV)", "model bw_min (MHz)"], rows) + [""]
    lines += ["Supply", "------", "",
              "Noise below the floor is bought with current through Rin1 or Rin2. The current that goes as "
              "1/Rin1 is the coarse bank's (every group flows at every code, 0.4 VDD over Rfb1 at c = 0 a side) "
              "and the X1 sinks'. The current that goes as 1/Rin2 is the Rin2 leg's, the fine bank's at f = 0 "
              "and the X2 sinks'. Each cell gives the scale of Rin1 (RA taking up the change) or of Rin2 alone, "
              "and the extra supply current it costs at that corner's supply, in mA: to bring the present "
              f"total to the limit, to bring the floor's total to the limit, and to bring the floor {LOWER_BY_NV:g} "
              "nV/rtHz lower. A scale of 1 or more costs nothing, and n/a means that the scale alone cannot "
              "reach the figure (Rin1 would fall below the source's 2.5 kOhm, or the other terms alone exceed "
              "it). The supply row holds at tt only, where the clean-clone sign-off run of 185386b measured "
              "3.182 mA against the 3.2 mA limit (idd bench, extracted), so 0.018 mA is all that is left.", ""]

    def cell(entry):
        scale, cost = entry
        return "n/a" if scale is None else f"{scale:.3f}, {cost:.3f}"
    rows = []
    for name in corners:
        supply = results[name].supply
        rows.append([name, f"{supply['rin1_ma']:.3f}", cell(supply["rin1_now"]), cell(supply["rin1_floor"]),
                     cell(supply["rin1_lower"]), f"{supply['rin2_ma']:.3f}", cell(supply["rin2_now"]),
                     cell(supply["rin2_floor"]), cell(supply["rin2_lower"])])
    lines += table(["corner", "1/Rin1 (mA)", "Rin1, now", "Rin1, floor", f"Rin1, floor - {LOWER_BY_NV:g}",
                    "1/Rin2 (mA)", "Rin2, now", "Rin2, floor", f"Rin2, floor - {LOWER_BY_NV:g}"], rows) + [""]

    lines += ["Assumptions", "-----------", "",
              "- An X sink's device factor Fdev is solved from the factor that the model measures now, at the "
              "device's measured gm/ID and degeneration voltage, and held as the degeneration grows. The device "
              "keeps its current and width, so it keeps its gm/ID.",
              f"- An X sink's device keeps a VDS of at least {SINK_VDS_MIN_UT[1]:g} UT at its worst corner, where "
              "its drain current is within exp(-2) of saturation. Its output resistance grows as 1 + gm Rs and "
              "falls as the weak-inversion law exp(VDS/UT) - 1, scaled from the model's measured value; DIBL is "
              "left out.",
              f"- The X1 cancellation is noiseless and leaves {CANCEL_RESIDUAL:g} of the sinks' output "
              "conductance at every corner. A transistor realisation adds its own noise and must track the "
              "conductance over the corners.",
              "- The pair's thermal noise power goes as 1/gm at a fixed excess factor. Twice the width at the "
              "same current gives the gm/ID of the table at half the current density, and twice the pair's "
              "gate capacitance at X.",
              "- The folding sinks keep their folding node, which the pair's drain headroom sets, and may lower "
              "their VDS to the VDSAT of the gm/ID table at their gm/ID. Their own noise is calibrated from the "
              "present split, with each side's sink referred to the gates as 2 S/gm^2 (gm of one pair device).",
              "- The source, Rfb1, RA, Rx1 and rnet_f are set by the gain ratios; only Rin1 or Rin2 moves them.",
              "- Current moved between the op-amps (class-AB output stages at DC) is not evaluated here.",
              ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise floor from the model's block-run parameters")
    parser.add_argument("--runs", default="build/records")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--out", default="doc/noise_floor.rst")
    args = parser.parse_args(argv)
    try:
        print(f"floor: reading the model's runs in {args.runs}", flush=True)
        results, scales, headroom = compute(args.runs, args.tables)
    except (FloorError, model.ModelError, FileNotFoundError, ValueError) as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1
    for name, result in results.items():
        print(f"floor {name}: now {result.details['total_now']:.2f}, floor {result.details['total_floor']:.2f} nV/rtHz",
              flush=True)
    Path(args.out).write_text(render(results, scales, headroom))
    print(f"floor: written {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
