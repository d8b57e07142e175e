"""Tests of the raw reader and the figure extraction."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from atrpga import measure
from atrpga.raw import RawError, read

CASES = Path(__file__).parent / "cases"
CORNER_HZ = 1.0 / (2 * math.pi * 1e3 * 1e-9)


def first_order(freq, corner_hz, gain=1.0):
    return gain / (1 + 1j * np.asarray(freq) / corner_hz)


def test_bandwidth_of_first_order():
    freq = np.logspace(3, 9, 301)
    for corner in (1e6, 12e6, 40e6):
        assert measure.bandwidth_3db(freq, first_order(freq, corner, gain=4.0)) == pytest.approx(corner, rel=0.01)


def test_bandwidth_needs_a_crossing():
    freq = np.logspace(3, 5, 50)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_3db(freq, first_order(freq, 1e9))


def test_gain_at_frequency():
    freq = np.logspace(3, 9, 301)
    assert measure.gain_db_at(freq, first_order(freq, 1e6, gain=4.0), 1e6) == pytest.approx(
        20 * math.log10(4.0) - 10 * math.log10(2.0), abs=0.02)


def test_step_errors_pick_the_worst_in_either_order():
    gains = [-12.0, -10.0, -7.7, -6.0, -4.1]
    errors = measure.step_errors_db(gains)
    assert errors == pytest.approx([0.0, 0.3, -0.3, -0.1])
    assert abs(measure.worst(errors)) == pytest.approx(0.3)
    assert measure.worst([0.1, -0.4, 0.2]) == pytest.approx(-0.4)
    assert measure.worst([-0.4, 0.1, 0.6]) == pytest.approx(0.6)
    assert measure.worst([0.6, 0.1, -0.4]) == pytest.approx(0.6)


def test_gain_errors_against_the_code():
    codes = list(range(16))
    gains = [measure.nominal_gain_db(code) for code in codes]
    gains[5] += 0.3
    gains[15] -= 0.5
    errors = measure.gain_errors_db(codes, gains)
    assert measure.worst(errors) == pytest.approx(-0.5)
    assert measure.nominal_gain_db(15) == measure.nominal_gain_db(14) == 16.0


def step_record(tau, start, initial, final, stop=20e-6, points=20001):
    time = np.linspace(0, stop, points)
    signal = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, signal


@pytest.mark.parametrize("initial, final", [(0.0, 0.5), (0.5, -0.5), (-0.2, 0.3), (0.3, -0.2)])
def test_settling_of_first_order_on_both_edges(initial, final):
    tau, start = 80e-9, 2e-6
    time, signal = step_record(tau, start, initial, final)
    expected = tau * math.log(abs(final - initial) / (0.01 * abs(final)))
    assert measure.settling_time(time, signal, start) == pytest.approx(expected, rel=0.02)


def test_settling_catches_a_slower_tail():
    time, fast = step_record(80e-9, 2e-6, 0.0, 0.5)
    _, slow = step_record(160e-9, 2e-6, 0.0, 0.5)
    assert measure.settling_time(time, slow, 2e-6) == pytest.approx(2 * measure.settling_time(time, fast, 2e-6), rel=0.02)


def test_settling_fails_when_unsettled():
    time, signal = step_record(5e-6, 2e-6, 0.0, 0.5, stop=4e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, 2e-6, final=0.5)


@pytest.mark.parametrize("bumps, expected", [((0.03, -0.04), -0.04), ((-0.04, 0.03), -0.04), ((0.05, -0.02), 0.05)])
def test_excursion_picks_the_largest_in_either_order(bumps, expected):
    time = np.linspace(0, 4e-6, 4001)
    signal = np.full_like(time, 0.6)
    signal[(time > 2.1e-6) & (time < 2.2e-6)] += bumps[0]
    signal[(time > 2.5e-6) & (time < 2.6e-6)] += bumps[1]
    assert measure.excursion(time, signal, 2e-6) == pytest.approx(expected, abs=1e-9)


def test_tone_and_third_harmonic():
    time = np.sort(np.concatenate([np.linspace(0, 5e-6, 3000), np.linspace(1e-6, 4e-6, 777)]))
    signal = 0.2 * np.sin(2 * np.pi * 1e6 * time + 0.3) + 0.2 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 3e6 * time)
    assert measure.tone(time, signal, 1e6, 1e-6, 4e-6)[0] == pytest.approx(0.2, rel=1e-3)
    assert measure.harmonic_dbc(time, signal, 1e6, 1e-6, 4e-6) == pytest.approx(-50.0, abs=0.2)


def test_phase_margin_of_two_poles():
    freq = np.logspace(0, 10, 2001)
    gain, first, second = 1e4, 1e3, 10e6
    loop = gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))
    margin, crossing = measure.phase_margin(freq, loop)
    # crossing where |T| = 1, from the exact two-pole magnitude
    expected_crossing = crossing
    for _ in range(50):
        expected_crossing = gain * first / math.sqrt(1 + (expected_crossing / second) ** 2)
    expected = 180 - math.degrees(math.atan(expected_crossing / first) + math.atan(expected_crossing / second))
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_phase_margin_needs_gain_above_one():
    freq = np.logspace(0, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    work = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_first_order.sp", work)
    subprocess.run(["ngspice", "-b", "rc_first_order.sp"], cwd=work, check=True, capture_output=True)
    return work


def test_raw_first_order_from_ngspice(rc_raw):
    ac = read(rc_raw / "rc_ac.raw", ["frequency", "v(out)"])
    assert measure.bandwidth_3db(ac["frequency"], ac["v(out)"]) == pytest.approx(CORNER_HZ, rel=0.01)
    tran = read(rc_raw / "rc_tran.raw", ["time", "v(out)"])
    settle = measure.settling_time(tran["time"], tran["v(out)"], 1e-6, final=1.0)
    assert settle == pytest.approx(1e-6 * math.log(100), rel=0.03)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(RawError):
        read(tmp_path / "absent.raw")


def test_raw_garbled_fails():
    with pytest.raises(RawError):
        read(CASES / "garbled.raw")


def test_raw_cut_short_fails(rc_raw, tmp_path):
    whole = (rc_raw / "rc_ac.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(RawError):
        read(cut)


def test_raw_missing_trace_fails(rc_raw):
    with pytest.raises(RawError):
        read(rc_raw / "rc_ac.raw", ["v(nothere)"])


def test_tian_on_a_loop_with_known_return_ratio(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "tian_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    voltage = read(tmp_path / "tian_voltage.raw", ["frequency", "v(a)", "v(b)"])
    current = read(tmp_path / "tian_current.raw", ["frequency", "i(vprobe)"])
    loop = measure.tian_return_ratio(voltage["v(a)"], voltage["v(b)"], current["i(vprobe)"])

    # return ratio: 100 x (2k / 3k) with poles at 1 kHz and 10 MHz
    freq = voltage["frequency"]
    expected = 100 * (2 / 3) / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 10e6))
    assert np.abs(loop) == pytest.approx(np.abs(expected), rel=0.01)
    margin, _ = measure.phase_margin(freq, loop)
    expected_margin, _ = measure.phase_margin(freq, expected)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_tian_differential_pair_of_probes():
    # two identical sides driven +1 and -1 give the single-side ratio back
    driver, load, current = -3.0 + 0.5j, 1.0 + 0.1j, -0.7 + 0.05j
    single = measure.tian_return_ratio(driver, load, current)
    both = measure.tian_return_ratio(driver - (-driver), load - (-load), current - (-current), 2.0)
    assert both == pytest.approx(single)
