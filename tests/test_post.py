"""Tests of the bench post-processing on waveforms with known answers."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from atrpga import measure, post

CASES = Path(__file__).parent / "cases"


def simulate(tmp_path, deck, **params):
    """Run a waveform deck of tests/cases with some of its .param values replaced."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / deck).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(^\.param .*?\b{name}=)\S+", rf"\g<1>{value}", text, count=1, flags=re.M)
        assert count == 1, f"no parameter {name} in {deck}"
    (tmp_path / deck).write_text(text)
    print(f"simulating {deck} with {params or 'its own values'}")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path


def figures(output):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)", output, re.M)}


def run_post(bench, folder, capsys):
    status = post.main([bench, "--dir", str(folder)])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


# start-up

@pytest.fixture
def vdd_12(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def test_startup_of_a_live_circuit(tmp_path, capsys, vdd_12):
    status, found, _ = run_post("startup", simulate(tmp_path, "startup_waves.sp"), capsys)
    assert status == 0
    # vcmi is the slowest: 1 % band, tau 2 us after EN
    assert found["startup_us"] == pytest.approx(2.0 * math.log(100), rel=0.01)
    assert found["idd_off_ua"] == pytest.approx(2.0, rel=0.01)


def test_startup_picks_the_slower_start_in_either_order(tmp_path, capsys, vdd_12):
    status, found, _ = run_post("startup", simulate(tmp_path, "startup_waves.sp", tau_ramp="3u", tau_enable="1u"),
                                capsys)
    assert status == 0
    assert found["startup_us"] == pytest.approx(3.0 * math.log(100), rel=0.01)


@pytest.mark.parametrize("case, params, message", [
    ("never starts, pg at VDD", {"ramp_on": 0, "enable_on": 0, "pg_high": 1}, "vcmi after the ramp"),
    ("latched X nodes", {"x_scale": 2.5}, "x1p after the ramp"),
    ("no restart after EN", {"enable_on": 0}, "after the enable"),
    ("dead at the operating point too", {"ramp_on": 0, "enable_on": 0, "op_on": 0}, "operating point"),
])
def test_startup_of_a_dead_circuit_fails(tmp_path, capsys, vdd_12, case, params, message):
    status, found, error = run_post("startup", simulate(tmp_path, "startup_waves.sp", **params), capsys)
    assert status == 1, case
    assert "startup_us" not in found
    assert message in error


def test_startup_current_off_the_operating_point_fails(tmp_path, capsys, vdd_12):
    # the operating point says 3 mA but the run settles at 2 mA
    folder = simulate(tmp_path, "startup_waves.sp", idd="2m")
    (folder / "startup_op.txt").write_text("idd_op = -3.0e-03\npg_op = 0.5\n")
    status, _, error = run_post("startup", folder, capsys)
    assert status == 1
    assert "supply current" in error


def test_startup_without_its_operating_point_fails(tmp_path, capsys, vdd_12):
    folder = simulate(tmp_path, "startup_waves.sp")
    (folder / "startup_op.txt").write_text("idd_op = garbled\n")
    with pytest.raises(SystemExit):
        post.main(["startup", "--dir", str(folder)])


def test_time_into_band():
    time = np.linspace(0, 10e-6, 10001)
    signal = 0.12 * (1 - np.exp(-time / 1e-6))
    assert measure.time_into_band(time, signal, 0.12, 0.0012, 0.0) == pytest.approx(1e-6 * math.log(100), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.time_into_band(time, signal, 0.24, 0.0012, 0.0)


# code change

@pytest.fixture
def vdd_108(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")


def test_settle_of_a_known_response(tmp_path, capsys, vdd_108):
    status, found, _ = run_post("settle", simulate(tmp_path, "settle_waves.sp"), capsys)
    assert status == 0
    low, high = 0.030 * 10 ** (-12 / 20), 0.030 * 10 ** (16 / 20)
    assert found["settle_us"] == pytest.approx(0.1 * math.log((high - low) / (0.01 * high)), rel=0.02)
    assert found["settle_down_us"] == pytest.approx(0.1 * math.log((high - low) / (0.01 * low)), rel=0.02)
    assert found["cm_excursion_mv"] == pytest.approx(20, rel=0.01)
    assert found["cm_excursion_down_mv"] == pytest.approx(30, rel=0.01)
    assert found["pg_excursion_mv"] == pytest.approx(8, rel=0.01)
    assert found["steer_lead_ns"] == pytest.approx(0.3, abs=0.02)
    assert found["steer_gap_ns"] == 0


def test_settle_picks_the_worse_direction_in_either_order(tmp_path, capsys, vdd_108):
    folder = simulate(tmp_path, "settle_waves.sp", lag_up="0.6n", lag_down="0.2n", pg_up="0.009", pg_down="0.004")
    status, found, _ = run_post("settle", folder, capsys)
    assert status == 0
    assert found["steer_lead_ns"] == pytest.approx(0.2, abs=0.02)
    assert found["pg_excursion_mv"] == pytest.approx(9, rel=0.01)


def test_settle_finds_a_late_group(tmp_path, capsys, vdd_108):
    status, found, _ = run_post("settle", simulate(tmp_path, "settle_waves.sp", late="0.7n"), capsys)
    assert status == 0
    assert found["select_skew_ns"] == pytest.approx(0.7, abs=0.02)
    assert found["break_skew_ns"] == pytest.approx(0.7, abs=0.02)
    assert found["steer_lead_ns"] == pytest.approx(0.3, abs=0.02)


def test_settle_finds_a_steering_gap(tmp_path, capsys, vdd_108):
    status, found, _ = run_post("settle", simulate(tmp_path, "settle_waves.sp", lag_down="-0.4n"), capsys)
    assert status == 0
    assert found["steer_lead_ns"] == pytest.approx(-0.4, abs=0.02)
    assert found["steer_gap_ns"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("gain_up", ["0", "0.5", "-1"])
def test_settle_of_a_code_that_never_arrives_fails(tmp_path, capsys, vdd_108, gain_up):
    # 0: the banks never see the code; 0.5: 6 dB short; -1: the wrong sign
    status, found, error = run_post("settle", simulate(tmp_path, "settle_waves.sp", gain_up=gain_up), capsys)
    assert status == 1
    assert "settle_us" not in found
    assert "level" in error


def test_check_level():
    assert measure.check_level(0.189, 0.1893, 2.0) == pytest.approx(-0.014, abs=0.01)
    for value in (0.0945, 0.0, -0.189, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.check_level(value, 0.1893, 2.0)


def test_steering_lead_in_both_directions():
    time = np.linspace(0, 10e-9, 10001)
    falling = np.clip(1 - (time - 2e-9) / 1e-9, 0, 1)
    rising = np.clip((time - 2.5e-9) / 1e-9, 0, 1)
    lead, _, _ = measure.steering_lead(time, falling, rising, 0.5, 1e-9, 9e-9)
    assert lead == pytest.approx(0.5e-9, abs=1e-12)
    lead, _, _ = measure.steering_lead(time, rising, falling, 0.5, 1e-9, 9e-9)
    assert lead == pytest.approx(0.5e-9, abs=1e-12)
    late = np.clip(1 - (time - 3e-9) / 1e-9, 0, 1)
    lead, _, _ = measure.steering_lead(time, late, rising, 0.5, 1e-9, 9e-9)
    assert lead == pytest.approx(-0.5e-9, abs=1e-12)
    assert measure.both_high_time(time, late, rising, 0.5, 1e-9, 9e-9) == pytest.approx(0.5e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.steering_lead(time, falling, falling, 0.5, 1e-9, 9e-9)


# loop sign

def test_phase_margin_rejects_positive_feedback():
    freq = np.logspace(0, 10, 2001)
    loop = -1000 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 10e6))
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        measure.phase_margin(freq, loop)
    margin, _ = measure.phase_margin(freq, -loop)
    assert 0 < margin < 90


# noise groups

def band_of(contributions):
    """A noise band print as read_printed gives it: input-referred rms over the 20 kHz band."""
    band = {"inoise_total": 1.0}
    for device, density in contributions.items():
        band[f"inoise_total.{device}"] = density * np.sqrt(post.NOISE_BAND)
    return band


def test_noise_groups_put_the_sink_resistors_with_the_sinks():
    groups, _ = post.noise_contributions(band_of({
        "xdut.xotac.xm15p.msky130_fd_pr__nfet_01v8_lvt": 30e-9,
        "xdut.xotac.xr15p.xr1": 40e-9,
        "xdut.xotac.xm1p.msky130_fd_pr__pfet_01v8_lvt": 12e-9,
        "xdut.xotaf.xr15n.xr1": 5e-9,
        "rsrcp": 6.4e-9}))
    assert np.sqrt(groups["x1_sinks"]) == pytest.approx(50e-9, rel=1e-6)
    assert np.sqrt(groups["ota_c"]) == pytest.approx(12e-9, rel=1e-6)
    assert np.sqrt(groups["x2_sinks"]) == pytest.approx(5e-9, rel=1e-6)
    assert np.sqrt(groups["stage_2"]) == pytest.approx(5e-9, rel=1e-6)
    assert np.sqrt(groups["source"]) == pytest.approx(6.4e-9, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_largest_devices_in_either_order(order):
    densities = [9e-9, 3e-9, 7e-9, 1e-9, 5e-9, 4e-9, 8e-9][::order]
    contributions = {f"xdut.xotaf.xm{index}": value for index, value in enumerate(densities)}
    contributions["xdut.xotac.xm1"] = 20e-9
    _, devices = post.noise_contributions(band_of(contributions))
    top = post.largest(devices, "xdut.xotaf.")
    assert [np.sqrt(power) for _, power in top] == pytest.approx([9e-9, 8e-9, 7e-9, 5e-9, 4e-9], rel=1e-6)
    with pytest.raises(measure.MeasureError):
        post.largest(devices, "xdut.xotac.")


OWN_GROUP_BAND = {
    # drawn OTA_c names as the merged extraction writes them, sinks and their resistors among them
    "xdut.xotac.x6_sinkp_xg_s15p_vss.msky130_fd_pr__nfet_01v8_lvt": 30e-9,
    "xdut.xotac.x43_vss_s15n_vss.xr1": 25e-9,
    "xdut.xotac.x2_fn_xp_tail_vdd.msky130_fd_pr__pfet_01v8_lvt": 4e-9,
    "xdut.xotac.x9_fp_vbn_s3p_vss.msky130_fd_pr__nfet_01v8": 6e-9,
    "xdut.xotac.x11_s3p_vss_vss.xr1": 2e-9,
    "xdut.xotac.x1_vdd_ap_yp_vdd.msky130_fd_pr__pfet_01v8_lvt": 1e-9,
    "xdut.xotac.x5_vdd_pg_tail_vdd.msky130_fd_pr__pfet_01v8_lvt": 3e-9,
    "xdut.xotac.x0_rcn_vcmi_sref_vdd.msky130_fd_pr__pfet_01v8_lvt": 0.5e-9,
    "xdut.xotaf.xm15p.msky130_fd_pr__nfet_01v8_lvt": 9e-9,
    "xdut.xotaf.xr15n.xr1": 8e-9,
    "xdut.xotaf.xm1p.msky130_fd_pr__pfet_01v8_lvt": 5e-9,
    "xdut.xotaf.xm3n.msky130_fd_pr__nfet_01v8": 7e-9,
    "xdut.xotaf.xr3n.xr1": 1.5e-9,
    "xdut.xotaf.xm5p.msky130_fd_pr__pfet_01v8_lvt": 2.5e-9,
    "xdut.xotaf.xm7p.msky130_fd_pr__pfet_01v8_lvt": 0.7e-9,
    "xdut.xrnetc.xrfb0p.xr1": 50e-9,
}


@pytest.mark.parametrize("order", [1, -1])
def test_noise_own_group_leaves_out_the_sinks(order):
    print("own top five of OTA_c and OTA_f, sinks and other blocks left out")
    _, devices = post.noise_contributions(band_of(dict(list(OWN_GROUP_BAND.items())[::order])))
    ota_c = post.largest_in_group(devices, "ota_c")
    assert [device.split(".")[2] for device, _ in ota_c] == [
        "x9_fp_vbn_s3p_vss", "x2_fn_xp_tail_vdd", "x5_vdd_pg_tail_vdd", "x11_s3p_vss_vss", "x1_vdd_ap_yp_vdd"]
    assert [np.sqrt(power) for _, power in ota_c] == pytest.approx([6e-9, 4e-9, 3e-9, 2e-9, 1e-9], rel=1e-6)
    ota_f = post.largest_in_group(devices, "ota_f")
    assert [device.split(".")[2] for device, _ in ota_f] == ["xm3n", "xm1p", "xm5p", "xr3n", "xm7p"]
    assert [np.sqrt(power) for _, power in ota_f] == pytest.approx([7e-9, 5e-9, 2.5e-9, 1.5e-9, 0.7e-9], rel=1e-6)

    # the whole-subcircuit list still starts with the sinks
    assert post.largest(devices, "xdut.xotac.")[0][0].split(".")[2] == "x6_sinkp_xg_s15p_vss"


def test_noise_own_group_missing_fails():
    print("own group with too few devices, and an unknown group")
    _, devices = post.noise_contributions(band_of({"xdut.xotaf.xm15p": 9e-9, "xdut.xotaf.xm1p": 5e-9,
                                                    "xdut.xotac.xm1p": 4e-9}))
    with pytest.raises(measure.MeasureError, match="ota_f"):
        post.largest_in_group(devices, "ota_f")
    with pytest.raises(measure.MeasureError, match="no noise group"):
        post.largest_in_group(devices, "ota_x")


def test_noise_band_without_devices_fails():
    with pytest.raises(measure.MeasureError):
        post.noise_contributions({"inoise_total": 1e-6, "onoise_total": 1e-5})


# supply shares

def test_block_shares_add_up():
    window = np.ones(10, dtype=bool)
    shares = {block: 0.1 * (index + 1) for index, block in enumerate(post.IDD_BLOCKS)}
    traces = {f"i(va{block})": np.full(10, value * 1e-3) for block, value in shares.items()}
    found = post.block_shares(traces, window, sum(shares.values()))
    assert found == pytest.approx(shares)
    with pytest.raises(measure.MeasureError):
        post.block_shares(traces, window, 1.1 * sum(shares.values()))


# distortion at the lowest code

def test_hd3_low_of_known_tones(tmp_path, capsys):
    status, found, _ = run_post("hd3_low", simulate(tmp_path, "hd3_low_waves.sp"), capsys)
    assert status == 0
    assert found["out_c0_100k_vppd"] == pytest.approx(0.4, rel=1e-3)
    assert found["out_c0_1m_vppd"] == pytest.approx(0.4, rel=1e-3)
    assert found["hd3_c0_100k_dbc"] == pytest.approx(-44.0, abs=0.1)
    assert found["hd3_c0_1m_dbc"] == pytest.approx(-56.0, abs=0.1)


def test_hd3_low_keeps_each_tone_to_its_own_file(tmp_path, capsys):
    status, found, _ = run_post("hd3_low", simulate(tmp_path, "hd3_low_waves.sp", hd3_100k=-58, hd3_1m=-41,
                                                    amp=0.1), capsys)
    assert status == 0
    assert found["out_c0_100k_vppd"] == pytest.approx(0.2, rel=1e-3)
    assert found["hd3_c0_100k_dbc"] == pytest.approx(-58.0, abs=0.1)
    assert found["hd3_c0_1m_dbc"] == pytest.approx(-41.0, abs=0.1)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_hd3_low_without_a_readable_tone_fails(tmp_path, capsys, damage):
    folder = simulate(tmp_path, "hd3_low_waves.sp")
    if damage == "missing":
        (folder / "hd3_low_1m.raw").unlink()
    else:
        shutil.copy(CASES / "garbled.raw", folder / "hd3_low_1m.raw")
    status, found, error = run_post("hd3_low", folder, capsys)
    assert status != 0
    assert "hd3_c0_1m_dbc" not in found
    assert error
