"""Tests of the model's equations and of the model bench's reading of ngspice output."""

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from atrpga import model

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23


def single_pole(gbw_hz, dc_gain=1e6):
    return model.OpAmp(dc_gain=dc_gain, poles_hz=(-gbw_hz / dc_gain,), zeros_hz=())


def plain_stage(gbw_hz=100e6, input_ohm=1e3, feedback_ohm=1e3, shunt_siemens=3e-3, **x_node):
    """beta = 1 / (1 + 1 + 3) = 0.2 with the default values and no capacitance."""
    network = model.Network(input_ohm=input_ohm, feedback_ohm=feedback_ohm, shunt_siemens=shunt_siemens,
                            feedback_farad=0.0, x_farad=0.0)
    x_node = {"sink_siemens": 0.0, "sink_farad": 0.0, "gate_farad": 0.0} | x_node
    return model.Stage(network=network, x=model.XNode(**x_node), amplifier=single_pole(gbw_hz))


def cascade(first, second):
    corner = model.Corner(corner="test", vdd_v=1.2, temperature_c=27.0)
    corner.coarse = {coarse: first for coarse in range(5)}
    corner.fine = {fine: second for fine in range(3)}
    return corner


def wire():
    """A stage of unity gain and very wide bandwidth, so that a cascade shows the other stage."""
    return plain_stage(gbw_hz=1e12, input_ohm=1e3, feedback_ohm=1e3, shunt_siemens=0.0)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# equations against known answers

def test_single_pole_stage_bandwidth_is_gbw_times_beta():
    print("single-pole stage, GBW 100 MHz, beta 0.2")
    stage = plain_stage()
    assert abs(stage.beta(np.array([1e3]))[0]) == pytest.approx(0.2, rel=1e-9)
    corner = cascade(stage, wire())
    assert model.bandwidth_hz(corner, 7) == pytest.approx(20e6, rel=0.01)


def test_beta_falls_with_sink_conductance():
    print("sink output resistance in beta")
    stage = plain_stage(sink_siemens=1e-3)
    assert abs(stage.beta(np.array([1e3]))[0]) == pytest.approx(1 / 6, rel=1e-9)
    assert model.bandwidth_hz(cascade(stage, wire()), 0) == pytest.approx(100e6 / 6, rel=0.01)


def test_beta_pole_from_x_capacitance():
    print("beta pole: conductance over CX + Cfb")
    stage = plain_stage(sink_siemens=0.0, gate_farad=4e-12)
    stage.network.feedback_farad = 1e-12
    assert stage.beta_pole_hz == pytest.approx(5e-3 / (2 * math.pi * 5e-12), rel=1e-9)


def test_beta_zero_and_pole_at_c4_known_answer():
    print("beta at c = 4: zero 1/(2 pi Rfb Cfb), pole Gtot/(2 pi (CX + Cfb))")
    stage = plain_stage(input_ohm=2700.0, feedback_ohm=10800.0, shunt_siemens=0.0, sink_siemens=1 / 4000,
                        gate_farad=4.4e-12)
    stage.network.feedback_farad = 150e-15
    total = 1 / 2700 + 1 / 10800 + 1 / 4000
    assert stage.beta_zero_hz == pytest.approx(1 / (2 * math.pi * 10800 * 150e-15), rel=1e-9)
    assert stage.beta_pole_hz == pytest.approx(total / (2 * math.pi * 4.55e-12), rel=1e-9)
    assert 20e6 < stage.beta_pole_hz < 30e6
    assert abs(stage.beta(np.array([stage.beta_pole_hz]))[0]) == pytest.approx(
        abs((1 / 10800 + 1j * 150e-15 * 2 * math.pi * stage.beta_pole_hz) / (total * (1 + 1j))), rel=1e-9)


def test_loop_crossing_is_gbw_times_beta():
    print("loop crossing of a single-pole op-amp of 100 MHz GBW at beta 0.2 and 0.1")
    assert model.loop_crossing_hz(plain_stage()) == pytest.approx(20e6, rel=0.01)
    assert model.loop_crossing_hz(plain_stage(shunt_siemens=8e-3)) == pytest.approx(10e6, rel=0.01)
    with pytest.raises(model.ModelError):
        model.loop_crossing_hz(plain_stage(gbw_hz=1e3))


# operating points of the op-amps

def test_operating_lines_find_each_role_either_way_round():
    print("pair, folding sinks and X sinks from an extracted and a schematic cell")
    text = (CASES / "model_ota_cells.spice").read_text()
    ports, fets = model.subcircuit_fets(text, "atrpga_ota_f")
    assert "sinkp" in ports and len(fets) == 6
    assert fets[0]["w_um"] == 412 and fets[0]["m"] == 1
    roles = {}
    for fet in model.subcircuit_fets(text, "atrpga_ota_c")[1]:
        roles[fet["name"]] = (model.device_role(fet), fet["drain"], fet["source"])
    assert roles["x9_tail_xn_fp_vdd"] == ("pair", "fp", "tail")
    assert roles["x31_s3p_vbn_fp_vss"] == ("folding", "fp", "s3p")
    assert roles["x141_s15n_xg_sinkn_vss"] == ("sink", "sinkn", "s15n")
    assert roles["x40_vbn_vbn_vss_vss"][0] is None
    lines = model.operating_lines(text)
    echoes = [line for line in lines if line.startswith("echo")]
    assert len(echoes) == 12
    assert "let model_op_vs = v(xotac.s15n)" in lines
    assert any(line.startswith("echo \"model_op 2 folding xm3p sky130_fd_pr__nfet_01v8 144 4 1 ") for line in lines)


def test_operating_lines_need_every_role():
    print("a cell without folding sinks, and a missing cell")
    text = (CASES / "model_ota_cells.spice").read_text().replace(" vbn s3n", " vbx s3n").replace(" vbn fp", " vbx fp")
    text = text.replace(" vbn s3p", " vbx s3p")
    with pytest.raises(model.ModelError, match="no folding"):
        model.operating_lines(text)
    with pytest.raises(model.ModelError, match="no subcircuit"):
        model.operating_lines((CASES / "model_ota_cells.spice").read_text().replace("atrpga_ota_f", "atrpga_ota_x"))


def test_operating_points_known_answer_and_garbled(tmp_path):
    print("operating points read back from the noise run's log")
    points = model.operating_points(CASES / "model_operating.log")
    assert [device["name"] for device in points["1"]["sink"]] == ["x6_sinkp_xg_s15p_vss", "x141_s15n_xg_sinkn_vss"]
    sink = points["1"]["sink"][0]
    assert sink["gm_s"] / sink["id_a"] == pytest.approx(0.00488 / 0.000222)
    assert sink["source_v"] == pytest.approx(0.032) and sink["vds_v"] == pytest.approx(0.088)
    assert points["2"]["pair"][0]["w_um"] == 412

    text = (CASES / "model_operating.log").read_text()
    log = tmp_path / "model_noise.log"
    log.write_text("\n".join(line for line in text.splitlines() if " 2 folding " not in line))
    with pytest.raises(model.ModelError, match="folding"):
        model.operating_points(log)
    log.write_text(text.replace("0.00488 0.088", "0.00488"))
    with pytest.raises(model.ModelError, match="unparsed"):
        model.operating_points(log)
    log.write_text(text.replace("0.00488", "nan?"))
    with pytest.raises(model.ModelError, match="not a number"):
        model.operating_points(log)
    with pytest.raises(model.ModelError):
        model.operating_points(tmp_path / "none.log")


def test_gain_of_known_network_with_finite_loop_gain():
    print("gain of Rin 2.7k, Rfb 10.8k: 4, less 1 / (1 + A0 beta)")
    stage = plain_stage(input_ohm=2700.0, feedback_ohm=10800.0, shunt_siemens=0.0)
    stage.amplifier = single_pole(100e6, dc_gain=1000.0)
    beta = (1 / 10800) / (1 / 2700 + 1 / 10800)
    expected = -4.0 / (1 + 1 / (1000 * beta))
    assert stage.response(np.array([10.0]))[0].real == pytest.approx(expected, rel=1e-4)
    assert model.ideal_gain(stage.network) == pytest.approx(4.0)


def test_cascade_is_non_inverting_and_each_stage_inverts():
    stage = plain_stage()
    assert stage.response(np.array([1e3]))[0].real < 0
    corner = cascade(stage, stage)
    assert corner.response(3, np.array([1e3]))[0].real > 0


def test_resistor_noise_is_4ktr():
    print("resistor noise against 4kT/R")
    assert model.resistor_noise_a2(1000.0, 27.0) == pytest.approx(4 * BOLTZMANN * 300.15 / 1000.0, rel=1e-9)
    stage = plain_stage(input_ohm=model.SOURCE_OHM + 200.0)
    contributors = model.noise_contributors(cascade(stage, stage), 14, np.array([1e6]))
    source = math.sqrt(contributors["source"][0])
    assert source == pytest.approx(math.sqrt(2 * 4 * BOLTZMANN * 300.15 * model.SOURCE_OHM), rel=1e-9)
    assert source == pytest.approx(9.10e-9, rel=0.01)


def test_sink_noise_referred_through_rin():
    print("sink shot noise 2qI, both sides, referred through Rin")
    stage = plain_stage(input_ohm=2700.0, sink_current_a=222e-6, sink_noise_factor=1.0)
    contributors = model.noise_contributors(cascade(stage, stage), 14, np.array([1e6]))
    expected = math.sqrt(2 * 2 * 1.602176634e-19 * 222e-6) * 2700.0
    assert math.sqrt(contributors["sinks_1"][0]) == pytest.approx(expected, rel=1e-9)


def test_settling_of_single_pole_cascade():
    print("1 % settling of a 20 MHz single pole: ln(100) / (2 pi 20 MHz)")
    corner = cascade(plain_stage(), wire())
    expected = math.log(100) / (2 * math.pi * 20e6)
    assert model.settling_time_s(corner, 5) == pytest.approx(expected, rel=0.03)


def test_opamp_fit_recovers_known_poles():
    print("fit of a known loaded gain: 800, poles at 0.1, 30 and 150 MHz")
    known = model.OpAmp(dc_gain=800.0, poles_hz=(-100e3, -30e6, -150e6), zeros_hz=())
    freq = np.logspace(3, 9, 61)
    fitted, error = model.fit_opamp(freq, known.gain(freq))
    assert error < 1e-3
    assert fitted.dc_gain == pytest.approx(800.0, rel=1e-3)
    assert fitted.gbw_hz == pytest.approx(80e6, rel=1e-2)
    assert fitted.second_pole_hz == pytest.approx(30e6, rel=1e-2)


def test_opamp_fit_within_tolerance_of_a_richer_gain():
    print("fit of a gain with more roots than the lowest order that holds it")
    known = model.OpAmp(dc_gain=800.0, poles_hz=(-100e3, -60e6, -150e6, -400e6), zeros_hz=(-40e6, -90e6, 300e6))
    freq = np.logspace(3, 9, 61)
    fitted, error = model.fit_opamp(freq, known.gain(freq))
    keep = freq <= model.FIT_TOP_HZ
    assert np.max(np.abs(fitted.gain(freq[keep]) / known.gain(freq[keep]) - 1)) <= model.FIT_TOLERANCE
    assert fitted.gbw_hz == pytest.approx(80e6, rel=1e-2)


def test_opamp_fit_refuses_an_inverted_gain():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(model.ModelError):
        model.fit_opamp(freq, -single_pole(100e6, 800.0).gain(freq))


def test_bandwidth_errors_in_both_orders():
    assert model.bandwidth_errors_pct([11.0, 10.0], [10.0, 11.0]) == pytest.approx([10.0, -100 / 11])
    assert model.bandwidth_errors_pct([10.0, 11.0], [11.0, 10.0]) == pytest.approx([-100 / 11, 10.0])
    with pytest.raises(model.ModelError):
        model.bandwidth_errors_pct([10.0], [10.0, 11.0])


def test_hd3_of_known_cubic():
    print("HD3 of out = x - 0.1 x^3 at 1 V peak out")
    x = np.linspace(0, 2, 41)
    y = x - 0.1 * x ** 3
    # solve the input amplitude of the fitted polynomial's first harmonic: the figure is taken at
    # the linear estimate of the peak input, 1 V here
    expected = 20 * math.log10(0.025 / (1 - 0.075))
    assert model.hd3_dc_dbc(x, y, 1.0) == pytest.approx(expected, abs=0.05)


def test_hd3_needs_a_rising_transfer():
    x = np.linspace(0, 1, 11)
    with pytest.raises(model.ModelError):
        model.hd3_dc_dbc(x, -x, 0.5)
    with pytest.raises(model.ModelError):
        model.hd3_dc_dbc(x[::-1], x, 0.5)


def test_json_round_trip():
    corner = cascade(plain_stage(), plain_stage())
    corner.hd3_transfer = {14: ((0.0, 0.1, 0.2, 0.3), (0.0, 0.1, 0.2, 0.3))}
    again = model.from_json(model.to_json(corner))
    assert model.bandwidth_hz(again, 4) == pytest.approx(model.bandwidth_hz(corner, 4))
    with pytest.raises(model.ModelError):
        model.from_json({"corner": "tt"})


# reading ngspice output

def test_noise_groups_from_printed_band():
    print("gate-referred noise groups of a printed band")
    own, sinks = model.gate_noise(model.printed_values(CASES / "model_noise_band.txt"), 1)
    assert sinks == pytest.approx(5e-6 / math.sqrt(model.NOISE_BAND_HZ), rel=1e-9)
    assert own == pytest.approx(1e-6 / math.sqrt(model.NOISE_BAND_HZ), rel=1e-9)


def test_printed_values_garbled_or_missing_fail(tmp_path):
    garbled = tmp_path / "band.txt"
    garbled.write_text("inoise_total = 1e-9\nsimulation interrupted\n")
    with pytest.raises(model.ModelError):
        model.printed_values(garbled)
    with pytest.raises(model.ModelError):
        model.printed_values(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(model.ModelError):
        model.printed_values(empty)


def test_sink_currents_from_log(tmp_path):
    log = tmp_path / "model_noise.log"
    log.write_text("Note: x\nmodel_sink_current_1 = 0.000222987\nmodel_sink_current_2 = 0.000144682\n")
    assert model.sink_currents(log) == {1: pytest.approx(222.987e-6), 2: pytest.approx(144.682e-6)}
    log.write_text("model_sink_current_1 = 0.000222987\n")
    with pytest.raises(model.ModelError):
        model.sink_currents(log)
    log.write_text("model_sink_current_1 = nan?\nmodel_sink_current_2 = 1e-4\n")
    with pytest.raises(model.ModelError):
        model.sink_currents(log)


def test_dc_transfer_raw_known_answer(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    print("simulating model_dc_transfer.sp")
    shutil.copy(CASES / "model_dc_transfer.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "model_dc_transfer.sp"], cwd=tmp_path, check=True, capture_output=True)
    sweep, output = model.read_transfer(tmp_path / "model_dc_g14.raw")
    assert sweep[-1] == pytest.approx(0.1)
    assert model.odd_fit(sweep, output) == pytest.approx((1 / 3, 0.0, 0.0), abs=1e-9)


def test_garbled_or_missing_raw_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_transfer(CASES / "garbled.raw")
    with pytest.raises(model.ModelError):
        model.read_run(CASES / "garbled.raw")
    with pytest.raises(model.ModelError):
        model.simulated_bandwidths(tmp_path)


def test_bench_finds_failed_runs():
    bench = load_bench()
    assert bench.failure("Note: ok\nbinary raw file \"a.raw\"\n") is None
    assert bench.failure("Error: no such vector v(x)\n")
    assert bench.failure("Warning: ac operating point failed\n")
    assert bench.failure("doAnalyses: TRAN:  Timestep too small\n")


def test_bench_run_fails_on_ngspice_error(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bench = load_bench()
    deck = "broken deck\nr1 a 0 1k\n.control\nset num_threads=1\nop\nwrite broken.raw v(nonexistent)\n.endc\n.end\n"
    failed = bench.run_all(tmp_path, [("broken", deck)])
    assert failed and "broken.sp" in failed[0]


def test_bench_code_lines_follow_the_decode():
    bench = load_bench()
    lines = bench.code_lines(13, 1.2, pins=True, copies=True)
    assert "alter vcode0 dc = 1.2" in lines and "alter vcode1 dc = 0" in lines and "alter vcode3 dc = 1.2" in lines
    # code 13: c = 4 turns every coarse group off, f = 1 keeps tf0 on and tf1 off
    assert [line for line in lines if "vntc" in line] == [f"alter vntc{group} dc = 0" for group in range(4)]
    assert "alter vntf0 dc = 1.2" in lines and "alter vntf1 dc = 0" in lines


# records

def network_corner():
    """Coarse totals from base 1 mS and groups 1, 2, 4, 8 mS feedback, each shunt four times its group."""
    from atrpga import records  # noqa: F401
    corner = cascade(plain_stage(), plain_stage())
    groups = [1e-3, 2e-3, 4e-3, 8e-3]
    corner.coarse = {}
    for coarse in range(5):
        on = model.coarse_groups_on(coarse)
        feedback = 1e-3 + sum(value for value, state in zip(groups, on) if state)
        shunt = sum(4 * value for value, state in zip(groups, on) if state)
        corner.coarse[coarse] = plain_stage(input_ohm=model.SOURCE_OHM + 200, feedback_ohm=1 / feedback,
                                            shunt_siemens=shunt)
    fine_groups = [0.5e-3, 0.25e-3]
    corner.fine = {}
    for fine in range(3):
        on = model.fine_groups_on(fine)
        feedback = 0.2e-3 + sum(value for value, state in zip(fine_groups, on) if state)
        corner.fine[fine] = plain_stage(input_ohm=4e3, feedback_ohm=1 / feedback, shunt_siemens=0.0)
    return corner, groups


def test_group_conductances_from_code_totals():
    from atrpga import records
    corner, groups = network_corner()
    base, feedback, shunt = records.group_conductances(corner.coarse, model.coarse_groups_on, 4)
    assert base[0] == pytest.approx(1e-3)
    assert feedback == pytest.approx(groups)
    assert shunt == pytest.approx([4 * value for value in groups])


def test_step_error_draws_repeat_with_the_seed():
    from atrpga import records
    corner, _ = network_corner()
    first = records.step_error_draws(corner, draws=5, seed=3)
    again = records.step_error_draws(corner, draws=5, seed=3)
    assert np.array_equal(first, again)
    assert np.all(first > 0)


def test_far_spare_pole_is_dropped():
    print("fit of a gain with a far right-half-plane spare")
    known = model.OpAmp(dc_gain=500.0, poles_hz=(-200e3, -80e6, -300e6), zeros_hz=(-50e6,))
    freq = np.logspace(3, 9, 61)
    fitted, error = model.fit_opamp(freq, known.gain(freq))
    assert error < model.FIT_TOLERANCE
    assert all(pole.real < 0 for pole in fitted.poles_hz)
    assert fitted.gbw_hz == pytest.approx(100e6, rel=0.02)
