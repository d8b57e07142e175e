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

    The phase is unwrapped from the sweep's start, which must lie within 90 deg of zero; the
    margin is read where the magnitude first falls through one.
    """
    freq = np.asarray(freq, dtype=float)
    return_ratio = np.asarray(return_ratio)
    magnitude = np.abs(return_ratio)
    phase = np.degrees(np.unwrap(np.angle(return_ratio)))

    # a loop of the wrong sign starts near 180 deg and would read a large margin
    start_phase = float(np.degrees(np.angle(return_ratio[0])))
    if abs(start_phase) > 90.0:
        raise MeasureError(f"the return ratio starts at {start_phase:.0f} deg, not near 0 deg: "
                           "the loop is not negative feedback")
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


def time_into_band(time, signal, target, tolerance, start):
    """Time from start until the signal enters target +/- tolerance and stays there.

    A signal that ends outside the band has not arrived, whatever it does before.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("the record ends before the event")
    time, signal = time[after], signal[after]
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal holds non-finite values")
    outside = np.nonzero(np.abs(signal - target) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"the signal ends at {signal[-1]:.6g}, outside {target:.6g} +/- {tolerance:.3g}")
    return float(time[last + 1] - start)


def check_level(value, expected, tolerance_db):
    """Fail unless value has the sign of expected and lies within tolerance_db of it."""
    if expected == 0:
        raise MeasureError("an expected level of zero leaves no band")
    if not np.isfinite(value) or value * expected <= 0:
        raise MeasureError(f"level {value:.4g} has not the sign of the expected {expected:.4g}")
    error = 20.0 * np.log10(value / expected)
    if abs(error) > tolerance_db:
        raise MeasureError(f"level {value:.4g} is {error:+.2f} dB from the expected {expected:.4g}")
    return float(error)


def crossing_time(time, signal, level, start, stop, rising):
    """First time in [start, stop] at which the signal crosses level, rising or falling."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start} and {stop} s")
    above = signal[inside] > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    steps = [index for index in steps if above[index + 1] == rising]
    if not steps:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.3g} between {start} and {stop} s")
    first = inside[steps[0]]
    low, high = signal[first], signal[first + 1]
    weight = (level - low) / (high - low)
    return float(time[first] + weight * (time[first + 1] - time[first]))


def steering_lead(time, gate, gate_bar, level, start, stop):
    """Lead of the falling gate over its partner's rising gate for one pMOS steering pair.

    The switch whose gate falls turns on; its partner turns off when its gate rises. The
    result is the time from the falling crossing of level to the rising one: positive means
    make-before-break, negative a gap with both switches off. Both gates must switch once.
    """
    start_high = np.interp(start, time, gate) > level
    if start_high == (np.interp(start, time, gate_bar) > level):
        raise MeasureError("the pair's gates start at the same level")
    falling, rising = (gate, gate_bar) if start_high else (gate_bar, gate)
    fall = crossing_time(time, falling, level, start, stop, rising=False)
    rise = crossing_time(time, rising, level, start, stop, rising=True)
    return rise - fall, fall, rise


def both_high_time(time, gate, gate_bar, level, start, stop):
    """Time in [start, stop] during which both gates sit above level."""
    grid = np.linspace(start, stop, max(int((stop - start) / 1e-12), 2))
    both = (np.interp(grid, time, gate) > level) & (np.interp(grid, time, gate_bar) > level)
    return float(np.count_nonzero(both) * (grid[1] - grid[0]))
