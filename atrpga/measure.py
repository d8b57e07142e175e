"""Figures from simulated waveforms and responses."""

import numpy as np


class MeasureError(ValueError):
    """A figure that the data cannot give."""


def nominal_gain_db(code):
    """Programmed gain of a code; 15 acts as 14."""
    return -12.0 + 2.0 * min(int(code), 14)


def magnitude_db(response):
    return 20.0 * np.log10(np.abs(response))


def gain_db_at(freq, response, at_hz):
    """Gain of a frequency response at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    return float(np.interp(np.log10(at_hz), np.log10(freq), magnitude_db(response)))


def bandwidth_3db(freq, response):
    """First frequency at which the gain falls 3.01 dB below its value at the sweep's start."""
    freq = np.asarray(freq, dtype=float)
    gain = magnitude_db(response)
    target = gain[0] - 10.0 * np.log10(2.0)
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB within the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("the response starts below its own reference")

    # interpolate the crossing in log frequency
    low, high = gain[index - 1], gain[index]
    weight = (low - target) / (low - high)
    log_freq = np.log10(freq[index - 1]) + weight * (np.log10(freq[index]) - np.log10(freq[index - 1]))
    return float(10.0 ** log_freq)


def step_errors_db(gains_db, step_db=2.0):
    """Error of each step between neighbouring codes."""
    gains = np.asarray(gains_db, dtype=float)
    if len(gains) < 2:
        raise MeasureError("a step needs two codes")
    return np.diff(gains) - step_db


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def gain_errors_db(codes, gains_db):
    """Error of each code's gain against its programmed value."""
    return np.asarray(gains_db, dtype=float) - np.array([nominal_gain_db(code) for code in codes])


def final_value(time, signal, window=0.05):
    """Mean of the record's last stretch (a share of its length)."""
    time = np.asarray(time, dtype=float)
    start = time[-1] - window * (time[-1] - time[0])
    return float(np.mean(np.asarray(signal, dtype=float)[time >= start]))


def settling_time(time, signal, start, tolerance=0.01, final=None):
    """Time from start until the signal stays within tolerance of its final value.

    The band is a share of the final value's magnitude. A signal still outside the band at
    the record's end has not settled.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if final is None:
        final = final_value(time, signal)
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("a final value of zero leaves no band")
    after = time >= start
    if not np.any(after):
        raise MeasureError("the record ends before the step")
    outside = np.nonzero(after & (np.abs(signal - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the signal is still outside its band at the record's end")

    # interpolate the last exit from the band
    error_out = abs(signal[last] - final) - band
    error_in = abs(signal[last + 1] - final) - band
    weight = error_out / (error_out - error_in) if error_out != error_in else 0.0
    leave = time[last] + weight * (time[last + 1] - time[last])
    return float(max(leave - start, 0.0))


def excursion(time, signal, start, reference=None, settle_window=None):
    """Largest departure from the value held before start, signed."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if reference is None:
        window = settle_window or 0.05 * (start - time[0])
        before = (time < start) & (time >= start - window)
        if not np.any(before):
            raise MeasureError("no samples before the step to take the reference from")
        reference = float(np.mean(signal[before]))
    after = time >= start
    if not np.any(after):
        raise MeasureError("the record ends before the step")
    return worst(signal[after] - reference)


def tone(time, signal, freq, start, stop, harmonics=1):
    """Amplitudes of a tone and its harmonics by least squares over [start, stop].

    The record is resampled on a uniform grid first, because ngspice's time step varies.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start} to {stop} s lies outside the record")
    periods = (stop - start) * freq
    points = max(int(periods * 64 * harmonics), 256)
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, signal)
    columns = [np.ones_like(grid)]
    for order in range(1, harmonics + 1):
        columns += [np.sin(2 * np.pi * order * freq * grid), np.cos(2 * np.pi * order * freq * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return [float(np.hypot(solution[2 * order - 1], solution[2 * order])) for order in range(1, harmonics + 1)]


def harmonic_dbc(time, signal, freq, start, stop, order=3):
    """Level of one harmonic against the fundamental."""
    amplitudes = tone(time, signal, freq, start, stop, harmonics=order)
    if amplitudes[0] == 0:
        raise MeasureError("no fundamental")
    return float(20.0 * np.log10(max(amplitudes[order - 1], 1e-30) / amplitudes[0]))


def phase_margin(freq, return_ratio):
    """Phase margin of a loop from its return ratio (positive at DC for negative feedback).

    The phase is unwrapped from the sweep's start; the margin is read where the magnitude
    first falls through one.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(return_ratio)
    phase = np.degrees(np.unwrap(np.angle(return_ratio)))
    if magnitude[0] <= 1.0:
        raise MeasureError("the loop gain is below one at the sweep's start")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls through one within the sweep")
    index = below[0]
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    weight = low / (low - high)
    crossing_phase = phase[index - 1] + weight * (phase[index] - phase[index - 1])
    log_freq = np.log10(freq[index - 1]) + weight * (np.log10(freq[index]) - np.log10(freq[index - 1]))
    return float(180.0 + crossing_phase), float(10.0 ** log_freq)


def tian_return_ratio(driver_voltage, load_voltage, probe_current, injected_current=1.0):
    """Return ratio of a loop broken by a series probe, from Tian's two injections.

    Voltage run: the probe source (from the driver side to the load side) carries the AC
    voltage; driver_voltage and load_voltage are the node voltages on its two sides.
    Current run: the probe carries no AC voltage and injected_current flows into the load
    side node; probe_current is the probe's current from the driver side to the load side.
    For a differential loop pass the p - n differences (injections +1 and -1, so 2 for
    injected_current); for a common-mode loop the p + n sums.
    """
    voltage_ratio = -np.asarray(driver_voltage) / np.asarray(load_voltage)
    probe_current = np.asarray(probe_current)
    current_ratio = -probe_current / (injected_current + probe_current)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)
