"""atrpga model."""

import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from atrpga import measure
from atrpga.raw import RawError, read
from spicelib import RawRead

# physical constants
BOLTZMANN_J_PER_K = 1.380649e-23
ELECTRON_CHARGE_C = 1.602176634e-19

# the IP's surroundings
SOURCE_OHM = 2500.0
CODES = range(15)
COARSE_RUN_CODES = (0, 3, 6, 9, 12)
FINE_RUN_CODES = (12, 13, 14)
NOISE_CODE = 14
NOISE_HZ = 1e6
HD3_CODES = (14, 0)
HD3_TONE_HZ = 1e6
HD3_OUTPUT_VPPD = 0.4

# Mismatch coefficients. Pair and sink threshold coefficients are the atrpga architecture's
# (section "Budgets" and "The X sinks"); the resistor ratio sigma is its step-error budget for
# resistor mismatch, 0.05 dB at 3 sigma.
AVT_PFET_LVT_V_UM = 10.9e-3
AVT_NFET_V_UM = 3.4e-3
RESISTOR_RATIO_SIGMA = (10 ** (0.05 / 20) - 1) / 3

# drawn sizes that the offset figure needs (spice/atrpga_ota_c.spice, spice/atrpga_ota_f.spice)
PAIR_AREA_UM2 = {1: 2 * 550 * 0.5, 2: 412 * 0.5}
SINK_AREA_UM2 = {1: 1000 * 1.0, 2: 500 * 1.0}
SINK_GM_PER_AMP = 22.0
SINK_DEGENERATION = {1: 1.7, 2: 1.7}

# frequency grids
BANDWIDTH_GRID_HZ = np.logspace(5, 9, 1601)
FIT_TOP_HZ = 200e6
NORMAL_RAD_S = 2 * math.pi * 1e7


class ModelError(ValueError):
    """A parameter that the block runs cannot give, or a figure the model cannot reach."""


def split_code(code):
    """Coarse and fine code of a gain code; 15 acts as 14."""
    code = min(int(code), 14)
    return code // 3, code % 3


def coarse_groups_on(coarse):
    """Select lines tc0 to tc3: group n is on while c <= 3 - n."""
    return [coarse <= 3 - group for group in range(4)]


def fine_groups_on(fine):
    """Select lines tf0 and tf1: tf0 while f <= 1, tf1 while f = 0."""
    return [fine <= 1, fine == 0]


def thermal_voltage_v(temperature_c):
    return BOLTZMANN_J_PER_K * (temperature_c + 273.15) / ELECTRON_CHARGE_C


# blocks

@dataclass
class OpAmp:
    """Loaded open-loop gain of one op-amp, A0 prod(1 - s/zk) / prod(1 - s/pk).

    Poles and zeros are s-plane roots divided by 2 pi, in Hz (a left-half-plane pole has a
    negative real part).
    """
    dc_gain: float
    poles_hz: tuple
    zeros_hz: tuple

    def __post_init__(self):
        self.poles_hz = tuple(complex(*value) if isinstance(value, (list, tuple)) else complex(value)
                              for value in self.poles_hz)
        self.zeros_hz = tuple(complex(*value) if isinstance(value, (list, tuple)) else complex(value)
                              for value in self.zeros_hz)

    @property
    def dominant_pole_hz(self):
        return float(min(abs(pole) for pole in self.poles_hz))

    @property
    def second_pole_hz(self):
        """Lowest pole above a tenth of the GBW; lower ones pair with a zero (a doublet)."""
        magnitudes = [abs(pole) for pole in self.poles_hz if abs(pole) >= 0.1 * self.gbw_hz]
        return float(min(magnitudes)) if magnitudes else math.inf

    @property
    def gbw_hz(self):
        return self.dc_gain * self.dominant_pole_hz

    def gain(self, freq_hz):
        s_hz = 1j * np.asarray(freq_hz, dtype=float)
        result = self.dc_gain * np.ones_like(s_hz)
        for zero in self.zeros_hz:
            result = result * (1 - s_hz / zero)
        for pole in self.poles_hz:
            result = result / (1 - s_hz / pole)
        return result

    def polynomials(self):
        """Numerator and denominator in S = s / NORMAL_RAD_S, highest power first."""
        def product(roots_hz):
            polynomial = np.array([1.0 + 0j])
            for root in roots_hz:
                polynomial = np.polymul(polynomial, [-NORMAL_RAD_S / (2 * np.pi * root), 1.0])
            return polynomial.real
        return self.dc_gain * product(self.zeros_hz), product(self.poles_hz)

    def to_json(self):
        return {"dc_gain": self.dc_gain, "poles_hz": [[pole.real, pole.imag] for pole in self.poles_hz],
                "zeros_hz": [[zero.real, zero.imag] for zero in self.zeros_hz]}


@dataclass
class Network:
    """One stage's resistor network at one code, per side."""
    input_ohm: float
    feedback_ohm: float
    shunt_siemens: float
    feedback_farad: float
    x_farad: float


@dataclass
class XNode:
    """The op-amp's side of an X node, per side."""
    sink_siemens: float
    sink_farad: float
    gate_farad: float
    sink_current_a: float = 0.0
    sink_noise_factor: float = 0.0
    amplifier_noise_v: float = 0.0


@dataclass
class Stage:
    network: Network
    x: XNode
    amplifier: OpAmp

    @property
    def input_siemens(self):
        return 1.0 / self.network.input_ohm

    @property
    def conductance_siemens(self):
        """Every conductance at X: input, feedback, shunt and the sink's output conductance."""
        return (self.input_siemens + 1.0 / self.network.feedback_ohm + self.network.shunt_siemens
                + self.x.sink_siemens)

    @property
    def x_capacitance_farad(self):
        """CX: gates, sink and network; Cfb is counted apart."""
        return self.network.x_farad + self.x.sink_farad + self.x.gate_farad

    def total_admittance(self, freq_hz):
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return self.conductance_siemens + s * (self.x_capacitance_farad + self.network.feedback_farad)

    def feedback_admittance(self, freq_hz):
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return 1.0 / self.network.feedback_ohm + s * self.network.feedback_farad

    def beta(self, freq_hz):
        return self.feedback_admittance(freq_hz) / self.total_admittance(freq_hz)

    @property
    def beta_pole_hz(self):
        return self.conductance_siemens / (2 * np.pi * (self.x_capacitance_farad + self.network.feedback_farad))

    @property
    def beta_zero_hz(self):
        return 1.0 / (2 * np.pi * self.network.feedback_ohm * self.network.feedback_farad)

    def loop_gain(self, freq_hz):
        return self.amplifier.gain(freq_hz) * self.beta(freq_hz)

    def response(self, freq_hz):
        """Closed-loop gain, inverting: -A Gin / (Ytot + A Yfb)."""
        amplifier = self.amplifier.gain(freq_hz)
        return (-amplifier * self.input_siemens
                / (self.total_admittance(freq_hz) + amplifier * self.feedback_admittance(freq_hz)))

    def polynomials(self):
        """Closed-loop numerator and denominator in S = s / NORMAL_RAD_S."""
        numerator, denominator = self.amplifier.polynomials()
        total = np.array([(self.x_capacitance_farad + self.network.feedback_farad) * NORMAL_RAD_S,
                          self.conductance_siemens])
        feedback = np.array([self.network.feedback_farad * NORMAL_RAD_S, 1.0 / self.network.feedback_ohm])
        return (-self.input_siemens * numerator,
                np.polyadd(np.polymul(denominator, total), np.polymul(numerator, feedback)))


@dataclass
class Corner:
    """Everything the model takes from one corner's block runs."""
    corner: str
    vdd_v: float
    temperature_c: float
    coarse: dict = field(default_factory=dict)
    fine: dict = field(default_factory=dict)
    hd3_transfer: dict = field(default_factory=dict)
    operating: dict = field(default_factory=dict)

    def stages(self, code):
        coarse, fine = split_code(code)
        if coarse not in self.coarse or fine not in self.fine:
            raise ModelError(f"no block-run parameters for code {code}")
        return self.coarse[coarse], self.fine[fine]

    def response(self, code, freq_hz):
        first, second = self.stages(code)
        return first.response(freq_hz) * second.response(freq_hz)


# figures

def gain_db(corner, code):
    """Gain at 100 kHz from the source's open-circuit voltage."""
    return float(measure.magnitude_db(corner.response(code, np.array([1e5])))[0])


def ideal_gain(network):
    """Resistor ratio alone, for a known-answer check."""
    return network.feedback_ohm / network.input_ohm


def bandwidth_hz(corner, code):
    return measure.bandwidth_3db(BANDWIDTH_GRID_HZ, corner.response(code, BANDWIDTH_GRID_HZ))


def loop_crossing_hz(stage, grid_hz=BANDWIDTH_GRID_HZ):
    """First frequency at which the stage's loop gain falls to 1."""
    magnitude = np.abs(stage.loop_gain(grid_hz))
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the loop gain does not cross 1 on the grid")
    index = below[0]
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    weight = low / (low - high)
    return float(np.exp(np.log(grid_hz[index - 1]) + weight * np.log(grid_hz[index] / grid_hz[index - 1])))


def step_response(stages, time_s):
    """Unit-step response of a cascade of stages, from the poles of its closed-loop function."""
    numerator, denominator = np.array([1.0]), np.array([1.0])
    for stage in stages:
        stage_numerator, stage_denominator = stage.polynomials()
        numerator = np.polymul(numerator, stage_numerator)
        denominator = np.polymul(denominator, stage_denominator)
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise ModelError("the cascade has a pole in the right half-plane")
    if np.min(np.abs(np.subtract.outer(poles, poles)) + np.eye(len(poles))) < 1e-9:
        raise ModelError("repeated poles: the residue step response does not apply")
    final = np.polyval(numerator, 0) / np.polyval(denominator, 0)
    derivative = np.polyder(denominator)
    scaled_time = np.asarray(time_s, dtype=float) * NORMAL_RAD_S
    response = np.full(scaled_time.shape, final, dtype=complex)
    for pole in poles:
        residue = np.polyval(numerator, pole) / (pole * np.polyval(derivative, pole))
        response += residue * np.exp(pole * scaled_time)
    return response.real, float(final)


def settling_time_s(corner, code, tolerance=0.01, span_s=2e-6, points=8000):
    """Linear settling of the cascade at a code to a share of its final value."""
    time_s = np.linspace(0.0, span_s, points)
    response, final = step_response(corner.stages(code), time_s)
    return measure.settling_time(time_s, response, 0.0, tolerance=tolerance, final=final)


def resistor_noise_a2(resistance_ohm, temperature_c):
    """Current noise density of a resistor, A^2/Hz (4kT/R)."""
    return 4 * BOLTZMANN_J_PER_K * (temperature_c + 273.15) / resistance_ohm


def noise_contributors(corner, code, freq_hz):
    """Input-referred differential noise density of each contributor, V^2/Hz."""
    first, second = corner.stages(code)
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    temperature = corner.temperature_c
    four_kt = 4 * BOLTZMANN_J_PER_K * (temperature + 273.15)
    first_gain = np.abs(first.response(freq_hz))
    contributors = {}

    # a current noise at X is referred to the stage input through Rin, a voltage at the
    # op-amp's gate through Ytot Rin; stage 2 is further divided by stage 1's gain
    for label, stage, divider in (("1", first, np.ones_like(freq_hz)), ("2", second, first_gain)):
        rin = stage.network.input_ohm
        current_gain = (rin / divider) ** 2
        contributors[f"sinks_{label}"] = (2 * stage.x.sink_noise_factor * 2 * ELECTRON_CHARGE_C
                                          * stage.x.sink_current_a * current_gain)
        contributors[f"feedback_{label}"] = 2 * four_kt / stage.network.feedback_ohm * current_gain
        contributors[f"shunt_{label}"] = 2 * four_kt * stage.network.shunt_siemens * current_gain
        contributors[f"opamp_{label}"] = (stage.x.amplifier_noise_v ** 2
                                          * np.abs(stage.total_admittance(freq_hz) * rin / divider) ** 2)
    network_input = first.network.input_ohm - SOURCE_OHM
    contributors["source"] = 2 * four_kt * SOURCE_OHM * np.ones_like(freq_hz)
    contributors["input_1"] = 2 * four_kt * network_input * np.ones_like(freq_hz)
    contributors["input_2"] = 2 * four_kt * second.network.input_ohm / first_gain ** 2
    return contributors


def input_noise_v(corner, code, freq_hz):
    return np.sqrt(sum(noise_contributors(corner, code, freq_hz).values()))


def offset_contributors(corner, code=NOISE_CODE):
    """Input-referred offset sigma of each contributor, V."""
    first, second = corner.stages(code)
    first_gain = abs(first.response(np.array([1e3]))[0])
    referred = {1: first.conductance_siemens * first.network.input_ohm,
                2: second.conductance_siemens * second.network.input_ohm / first_gain}
    contributors = {}
    for stage_number, stage in ((1, first), (2, second)):
        contributors[f"pair_{stage_number}"] = (AVT_PFET_LVT_V_UM / math.sqrt(PAIR_AREA_UM2[stage_number])
                                                * referred[stage_number])
        sink_error_a = (stage.x.sink_current_a * SINK_GM_PER_AMP * AVT_NFET_V_UM
                        / math.sqrt(SINK_AREA_UM2[stage_number]) / SINK_DEGENERATION[stage_number])
        contributors[f"sinks_{stage_number}"] = (sink_error_a * stage.network.input_ohm
                                                 / (1.0 if stage_number == 1 else first_gain))
        # a resistor's ratio error moves its DC current, 0.4 VDD / R, into X
        resistor_current_a = 0.4 * corner.vdd_v * (1 / stage.network.input_ohm + 1 / stage.network.feedback_ohm)
        contributors[f"resistors_{stage_number}"] = (resistor_current_a * RESISTOR_RATIO_SIGMA
                                                     * stage.network.input_ohm
                                                     / (1.0 if stage_number == 1 else first_gain))
    return contributors


def odd_fit(input_v, output_v, order=5):
    """Coefficients a1, a3 (and a5) of output = a1 x + a3 x^3 (+ a5 x^5), output taken from its value at x = 0."""
    input_v = np.asarray(input_v, dtype=float)
    output_v = np.asarray(output_v, dtype=float)
    powers = range(1, order + 1, 2)
    if len(input_v) < len(powers) + 1 or len(input_v) != len(output_v) or not np.all(np.isfinite(output_v)):
        raise ModelError("a DC transfer needs a point at zero and one for each coefficient, all finite")
    columns = np.column_stack([input_v ** power for power in powers])
    solution, *_ = np.linalg.lstsq(columns, output_v - output_v[0], rcond=None)
    return tuple(float(value) for value in solution)


def hd3_dc_dbc(input_v, output_v, output_peak_v, fit_peak_v=None):
    """HD3 of a sine of the given output peak through a DC transfer (input from 0 up), by an odd
    polynomial fitted up to the first point at or above the input of fit_peak_v (default: the same)."""
    input_v = np.asarray(input_v, dtype=float)
    output_v = np.asarray(output_v, dtype=float)
    if len(input_v) < 4 or np.any(np.diff(input_v) <= 0) or input_v[0] != 0:
        raise ModelError("a DC transfer must rise from zero input in at least four points")
    rise = output_v - output_v[0]
    slope = rise[1] / input_v[1]
    if not np.isfinite(slope) or slope <= 0:
        raise ModelError("the DC transfer does not rise from zero")
    fit_input = max(output_peak_v, fit_peak_v or 0.0) / slope
    covering = np.nonzero(input_v >= fit_input)[0]
    if len(covering) == 0:
        raise ModelError(f"the DC transfer does not reach the input of {output_peak_v} V out")
    used = slice(0, covering[0] + 1)
    if covering[0] < 2:
        raise ModelError(f"the DC transfer has fewer than two points up to {output_peak_v} V out")
    if covering[0] >= 3:
        linear, cubic, fifth = odd_fit(input_v[used], output_v[used])
    else:
        linear, cubic = odd_fit(input_v[used], output_v[used], order=3)
        fifth = 0.0
    amplitude = output_peak_v / slope
    fundamental = linear * amplitude + 0.75 * cubic * amplitude ** 3 + 0.625 * fifth * amplitude ** 5
    third = 0.25 * cubic * amplitude ** 3 + 0.3125 * fifth * amplitude ** 5
    return 20 * math.log10(max(abs(third), 1e-30) / abs(fundamental))


def hd3_dbc(corner, code, output_vppd=HD3_OUTPUT_VPPD, tone_hz=HD3_TONE_HZ, fit_vppd=None):
    """HD3 at a tone: the DC transfer's distortion, less loop gain at 3f than at DC in the
    fine stage, whose output stage makes it."""
    if code not in corner.hd3_transfer:
        raise ModelError(f"no DC transfer at code {code}")
    input_v, output_v = corner.hd3_transfer[code]
    dc = hd3_dc_dbc(input_v, output_v, output_vppd / 2, fit_peak_v=(fit_vppd or output_vppd) / 2)
    second = corner.stages(code)[1]
    loop = second.loop_gain(np.array([1e3, 3 * tone_hz]))
    return dc + 20 * math.log10(abs(1 + loop[0]) / abs(1 + loop[1]))


# op-amp fit

def rational_fit(freq_hz, response, zeros, poles, iterations=30):
    """Sanathanan-Koerner fit of N(s)/D(s), D(0) = 1, on relative error; roots in Hz."""
    scaled = 2j * np.pi * np.asarray(freq_hz, dtype=float) / NORMAL_RAD_S
    response = np.asarray(response, dtype=complex)
    previous = np.ones_like(response)
    for _ in range(iterations):
        columns = ([scaled ** power / (response * previous) for power in range(zeros + 1)]
                   + [-(scaled ** power) / previous for power in range(1, poles + 1)])
        matrix = np.column_stack(columns)
        right = 1 / previous
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([right.real, right.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        previous = np.polyval(denominator[::-1], scaled)
    fitted = np.polyval(numerator[::-1], scaled) / previous
    scale = NORMAL_RAD_S / (2 * np.pi)
    return (float(numerator[0]), tuple(np.roots(denominator[::-1]) * scale),
            tuple(np.roots(numerator[::-1]) * scale), float(np.max(np.abs(fitted / response - 1))))


# up to six zeros for the class-AB controls' pole-zero pairs in the fine op-amp's response
FIT_ORDERS = ((1, 2), (1, 3), (2, 3), (3, 4), (4, 5), (5, 6), (6, 7))
FIT_TOLERANCE = 0.02
FAR_ROOT = 20


def fit_opamp(freq_hz, gain):
    """The lowest-order rational fit of the loaded gain up to FIT_TOP_HZ within FIT_TOLERANCE,
    with every pole in the left half-plane; returns the op-amp and its largest relative error."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    keep = freq_hz <= FIT_TOP_HZ
    if keep.sum() < 20 or not np.all(np.isfinite(gain[keep])):
        raise ModelError("too few finite points for the op-amp fit")
    if abs(gain[0]) < 1 or abs(np.angle(gain[0])) > 0.3:
        raise ModelError(f"the op-amp's gain at {freq_hz[0]:.3g} Hz is {gain[0]:.3g}, not a large positive value")
    tried = []
    for zeros, poles in FIT_ORDERS:
        dc_gain, pole_roots, zero_roots, _ = rational_fit(freq_hz[keep], gain[keep], zeros, poles)

        # A root far above the band (FAR_ROOT times its top) can be a spare of the fit's order and
        # land in the right half-plane; the fit is tried whole, then without such roots.
        whole = OpAmp(dc_gain=dc_gain, poles_hz=pole_roots, zeros_hz=zero_roots)
        pruned = OpAmp(dc_gain=dc_gain,
                       poles_hz=tuple(root for root in pole_roots if abs(root) < FAR_ROOT * FIT_TOP_HZ),
                       zeros_hz=tuple(root for root in zero_roots if abs(root) < FAR_ROOT * FIT_TOP_HZ))
        for opamp in (whole, pruned):
            error = float(np.max(np.abs(opamp.gain(freq_hz[keep]) / gain[keep] - 1)))
            stable = all(pole.real < 0 for pole in opamp.poles_hz)
            tried.append(f"{zeros}/{poles}: {100 * error:.1f} %{'' if stable else ', unstable'}")
            if error <= FIT_TOLERANCE and stable:
                return opamp, error
    raise ModelError("no op-amp fit within tolerance (" + "; ".join(tried) + ")")


# parameters from the block runs

def nearest(freq_hz, values, at_hz):
    return values[int(np.argmin(np.abs(np.log(freq_hz / at_hz))))]


def differential_pair(traces, name):
    return traces[name.format(side="p")] - traces[name.format(side="n")]


def positive(value, what):
    if not np.isfinite(value) or value <= 0:
        raise ModelError(f"{what} is {value:.4g}, not a positive value")
    return float(value)


def networks_from_run(traces, first_stage):
    """A network's per-side values from its two copies: output driven and X driven."""
    prefix = "c" if first_stage else "f"
    freq = traces["frequency"]
    omega = 2 * np.pi * 1e7
    feedback = differential_pair(traces, f"i(vn{prefix}ox{{side}})")
    total = -differential_pair(traces, f"i(vn{prefix}xx{{side}})")
    inward = differential_pair(traces, f"i(vn{prefix}xi{{side}})")
    feedback_siemens = positive(nearest(freq, feedback, 1e3).real, "feedback conductance")
    input_siemens = positive(nearest(freq, inward, 1e3).real, "input conductance")
    shunt = float(nearest(freq, total, 1e3).real) - feedback_siemens - input_siemens
    if shunt < -1e-3 * feedback_siemens:
        raise ModelError(f"shunt conductance {shunt:.4g} S is negative")
    return Network(
        input_ohm=(SOURCE_OHM if first_stage else 0.0) + 1 / input_siemens,
        feedback_ohm=1 / feedback_siemens,
        shunt_siemens=max(shunt, 0.0),
        feedback_farad=positive(nearest(freq, feedback, 1e7).imag / omega, "Cfb"),
        x_farad=positive(nearest(freq, total - feedback - inward, 1e7).imag / omega, "network capacitance at X"),
    )


def stage_from_run(traces, stage_number):
    """Loaded op-amp gain, gate and sink admittance from a gate-injection run."""
    freq = traces["frequency"]
    gate = differential_pair(traces, f"v(xdut_g{stage_number}{{side}})")
    x_node = differential_pair(traces, f"v(xdut_x{stage_number}{{side}})")
    output = (differential_pair(traces, "v(xdut_o1{side})") if stage_number == 1
              else differential_pair(traces, "v(out{side})"))
    gate_current = differential_pair(traces, f"i(vg{stage_number}{{side}})")
    probe = differential_pair(traces, f"v(xdut_x{stage_number}{{side}})") - differential_pair(
        traces, f"v(xdut_k{stage_number}{{side}})")
    amplifier, fit_error = fit_opamp(freq, -output / gate)

    # the sink probe is 1 Ohm: its voltage is the sink's current
    omega = 2 * np.pi * 1e6
    sink = probe / x_node
    gate_admittance = -gate_current / gate
    x_node_part = XNode(sink_siemens=positive(nearest(freq, sink, 1e3).real, "sink conductance"),
                        sink_farad=positive(nearest(freq, sink, 1e6).imag / omega, "sink capacitance"),
                        gate_farad=positive(nearest(freq, gate_admittance, 1e6).imag / omega, "gate capacitance"))
    return amplifier, x_node_part, fit_error


def read_transfer(path):
    """Sweep and differential output of a DC transfer's raw file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
        waves = {name: np.real(np.asarray(raw.get_trace(original).get_wave(0)))
                 for name, original in names.items()}
    except Exception as error:
        raise ModelError(f"{path}: unreadable raw file ({error})") from error
    sweep = [name for name in waves if name not in ("v(outp)", "v(outn)")]
    if len(sweep) != 1 or "v(outp)" not in waves or "v(outn)" not in waves:
        raise ModelError(f"{path}: not one sweep and the two outputs ({', '.join(sorted(waves))})")
    return waves[sweep[0]], waves["v(outp)"] - waves["v(outn)"]


def read_run(path, names=None):
    try:
        return read(path, names)
    except RawError as error:
        raise ModelError(str(error)) from error


NOISE_BAND_HZ = 0.02e6
SINK_DEVICES = {1: r"(^|\.)xotac\.(x[mr]15|x\d+\w*_s15[pn](_|\.|$))", 2: r"(^|\.)xotaf\.x[mr]15"}
OPAMP_DEVICES = {1: r"(^|\.)xotac\.", 2: r"(^|\.)xotaf\."}


def printed_values(path):
    """name = value lines; any other non-empty line is an error."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"{path}: unparsed line {line!r}")
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: not a number in {line!r}") from None
    if not values:
        raise ModelError(f"{path}: no values")
    return values


def gate_noise(values, stage_number):
    """The op-amp's own and its sinks' noise densities, referred to its gates, V/rtHz."""
    own = sinks = 0.0
    for name, value in values.items():
        if not name.startswith("inoise_total") or name == "inoise_total":
            continue
        device = name[len("inoise_total"):].lstrip("._")
        if re.search(r"(_thermal|_1overf|\.1overf|\.id|\.ig[bds]|\.rb\w\w|\.r[dsg])$", device):
            continue
        power = value ** 2 / NOISE_BAND_HZ
        if re.search(SINK_DEVICES[stage_number], device):
            sinks += power
        elif re.search(OPAMP_DEVICES[stage_number], device):
            own += power
    if own <= 0 or sinks <= 0:
        raise ModelError(f"no op-amp or sink contributions in the noise run of stage {stage_number}")
    return math.sqrt(own), math.sqrt(sinks)


def sink_currents(log_path):
    """Sink currents echoed by the noise run as model_sink_current_N = value."""
    path = Path(log_path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    currents = {}
    for match in re.finditer(r"^model_sink_current_(\d) = (\S+)$", path.read_text(errors="replace"), re.M):
        try:
            currents[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: not a number in {match.group(0)!r}") from None
    if sorted(currents) != [1, 2]:
        raise ModelError(f"{path}: sink currents missing")
    return currents


OTA_CELLS = {1: ("atrpga_ota_c", "xotac"), 2: ("atrpga_ota_f", "xotaf")}
OPERATING_ROLES = ("pair", "folding", "sink")


def subcircuit_fets(netlist_text, cell):
    """The MOS instances of one subcircuit: name, ports, nets, model and size."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    ports, fets, inside = None, [], False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            ports, inside = [field.lower() for field in fields[2:]], True
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if inside and fields[0][0] in "xX" and len(fields) > 5 and re.fullmatch(
                r"sky130_fd_pr__[np]fet_\w+", fields[5].lower()):
            sizes = dict(re.findall(r"(\w+)=(\S+)", " ".join(fields[6:]).lower()))
            try:
                width, length = float(sizes["w"]), float(sizes["l"])
                multiplier = float(sizes.get("m", sizes.get("mult", 1)))
            except (KeyError, ValueError):
                raise ModelError(f"{cell}: no width or length on {fields[0]}") from None
            fets.append({"name": fields[0].lower(), "drain": fields[1].lower(), "gate": fields[2].lower(),
                         "source": fields[3].lower(), "model": fields[5].lower(), "w_um": width,
                         "l_um": length, "m": multiplier})
    if ports is None:
        raise ModelError(f"no subcircuit {cell} in the netlist")
    return ports, fets


def device_role(fet):
    """pair (gate at X), X sink (drain at a sink port), folding sink (gate vbn, drain at a folding node).

    An extraction may name either end the drain, so the ends are swapped where the source holds
    the net that marks the role.
    """
    marks = {"pair": ("tail",), "sink": ("sinkp", "sinkn"), "folding": ("fp", "fn")}
    if fet["gate"] in ("xp", "xn"):
        role = "pair"
    elif "sinkp" in (fet["drain"], fet["source"]) or "sinkn" in (fet["drain"], fet["source"]):
        role = "sink"
    elif fet["gate"] == "vbn" and ({fet["drain"], fet["source"]} & {"fp", "fn"}):
        role = "folding"
    else:
        return None
    if role == "pair" and fet["drain"] in marks[role] or role != "pair" and fet["source"] in marks[role]:
        fet["drain"], fet["source"] = fet["source"], fet["drain"]
    return role


def operating_lines(netlist_text):
    """Control lines that echo the op-amps' pair, folding-sink and X-sink operating points.

    Each line reads model_op STAGE ROLE NAME MODEL W L M ID GM VDS VSOURCE; the source voltage is
    0 where the source is a port of the op-amp.
    """
    lines = []
    for stage, (cell, instance) in OTA_CELLS.items():
        ports, fets = subcircuit_fets(netlist_text, cell)
        chosen = [(fet, device_role(fet)) for fet in fets if device_role(fet)]
        for role in OPERATING_ROLES:
            if not any(found == role for _, found in chosen):
                raise ModelError(f"{cell}: no {role} device")
        for fet, role in chosen:
            device = f"@m.{instance}.{fet['name']}.m{fet['model']}"
            source = "0" if fet["source"] in ports else f"v({instance}.{fet['source']})"
            lines += [f"let model_op_id = abs({device}[id])", f"let model_op_gm = {device}[gm]",
                      f"let model_op_vds = abs({device}[vds])", f"let model_op_vs = {source}",
                      f'echo "model_op {stage} {role} {fet["name"]} {fet["model"]} {fet["w_um"]:g} {fet["l_um"]:g} '
                      f'{fet["m"]:g} $&model_op_id $&model_op_gm $&model_op_vds $&model_op_vs"']
    return lines


def operating_points(log_path):
    """The echoed operating points, by stage and role: one dict a device."""
    path = Path(log_path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    points = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("model_op "):
            continue
        fields = line.split()
        if len(fields) != 12:
            raise ModelError(f"{path}: unparsed operating point {line!r}")
        try:
            values = [float(value) for value in fields[5:]]
        except ValueError:
            raise ModelError(f"{path}: not a number in {line!r}") from None
        names = ("w_um", "l_um", "m", "id_a", "gm_s", "vds_v", "source_v")
        point = {"name": fields[3], "model": fields[4]} | dict(zip(names, values))
        if point["id_a"] <= 0 or point["gm_s"] <= 0:
            raise ModelError(f"{path}: no current or gm in {line!r}")
        points.setdefault(fields[1], {}).setdefault(fields[2], []).append(point)
    for stage in ("1", "2"):
        for role in OPERATING_ROLES:
            if not points.get(stage, {}).get(role):
                raise ModelError(f"{path}: no {role} operating point of stage {stage}")
    return points


STAGE_TRACES = {
    stage: [f"{kind}({node}{side})" for kind, node in (("v", f"xdut_g{stage}"), ("v", f"xdut_x{stage}"),
                                                       ("v", f"xdut_k{stage}"), ("i", f"vg{stage}"),
                                                       ("v", "xdut_o1" if stage == 1 else "out"))
            for side in "pn"]
    for stage in (1, 2)}
NETWORK_TRACES = [f"i(vn{network}{copy}{port}{side})" for network in "cf" for copy, port in
                  (("o", "x"), ("x", "x"), ("x", "i")) for side in "pn"]


def parameters_from_runs(folder, vdd, temperature_c, corner):
    folder = Path(folder)
    result = Corner(corner=corner, vdd_v=vdd, temperature_c=temperature_c)
    currents = sink_currents(folder / "model_noise.log")
    result.operating = operating_points(folder / "model_noise.log")
    for stage_number, run_codes, target in ((1, COARSE_RUN_CODES, result.coarse), (2, FINE_RUN_CODES, result.fine)):
        for code in run_codes:
            traces = read_run(folder / f"model_s{stage_number}_g{code}.raw", STAGE_TRACES[stage_number])
            networks = read_run(folder / f"model_networks_g{code}.raw", NETWORK_TRACES)
            amplifier, x_node, _ = stage_from_run(traces, stage_number)
            network = networks_from_run(networks, stage_number == 1)
            x_node.sink_current_a = positive(currents[stage_number], "sink current")
            stage = Stage(network=network, x=x_node, amplifier=amplifier)
            key = split_code(code)[stage_number - 1]
            target[key] = stage
    for stage_number, stages in ((1, result.coarse), (2, result.fine)):
        # gate-referred noise densities at code 14: the sinks' to a current factor, the op-amp's own as it is
        stage = stages[split_code(NOISE_CODE)[stage_number - 1]]
        own_v, sink_v = gate_noise(printed_values(folder / f"model_noise_{stage_number}.txt"), stage_number)
        sink_gate_v2 = sink_v ** 2
        sink_current_a2 = sink_gate_v2 * abs(stage.total_admittance(np.array([NOISE_HZ]))[0]) ** 2 / 2
        factor = sink_current_a2 / (2 * ELECTRON_CHARGE_C * stage.x.sink_current_a)
        for each in stages.values():
            each.x.sink_noise_factor = factor
            each.x.amplifier_noise_v = own_v
    for code in HD3_CODES:
        sweep, output = read_transfer(folder / f"model_dc_g{code}.raw")
        result.hd3_transfer[code] = (tuple(float(value) for value in 2 * sweep), tuple(float(value) for value in output))
    return result


def simulated_bandwidths(folder):
    """The transistors' -3 dB bandwidth of each code, from the bw deck's raw files."""
    bandwidths = []
    for code in CODES:
        traces = read_run(Path(folder) / f"bw_c{code}.raw", ["frequency", "v(outp)", "v(outn)"])
        try:
            bandwidths.append(measure.bandwidth_3db(traces["frequency"], traces["v(outp)"] - traces["v(outn)"]))
        except measure.MeasureError as error:
            raise ModelError(f"bw_c{code}.raw: {error}") from error
    return bandwidths


def bandwidth_errors_pct(model_hz, simulated_hz):
    model_hz = np.asarray(model_hz, dtype=float)
    simulated_hz = np.asarray(simulated_hz, dtype=float)
    if len(model_hz) != len(simulated_hz) or len(model_hz) == 0 or np.any(simulated_hz <= 0):
        raise ModelError("bandwidth lists of unequal length, empty, or not positive")
    return 100.0 * (model_hz - simulated_hz) / simulated_hz


def report(corner, simulated_hz):
    """(name, value) figures of the model bench."""
    model_hz = [bandwidth_hz(corner, code) for code in CODES]
    errors = bandwidth_errors_pct(model_hz, simulated_hz)
    figures = [("bw_err_pct", float(np.max(np.abs(errors))))]
    for code in CODES:
        figures += [(f"bw_model_mhz_c{code:02d}", model_hz[code] / 1e6),
                    (f"bw_sim_mhz_c{code:02d}", simulated_hz[code] / 1e6),
                    (f"bw_diff_pct_c{code:02d}", float(errors[code]))]
    first, second = corner.stages(14)
    figures += [("beta_c4", float(abs(first.beta(np.array([1e3]))[0]))),
                ("beta_pole_mhz_c4", first.beta_pole_hz / 1e6),
                ("beta_zero_mhz_c4", first.beta_zero_hz / 1e6),
                ("loop_crossing_mhz_c4", loop_crossing_hz(first) / 1e6),
                ("sink_ro_kohm_x1", 1e-3 / first.x.sink_siemens),
                ("sink_ro_kohm_x2", 1e-3 / second.x.sink_siemens),
                ("cx1_pf", first.x_capacitance_farad * 1e12),
                ("cx2_pf", second.x_capacitance_farad * 1e12),
                ("cfb1_ff", first.network.feedback_farad * 1e15),
                ("cfb2_ff", second.network.feedback_farad * 1e15)]
    for name, stages in (("ota_c", corner.coarse), ("ota_f", corner.fine)):
        for key, stage in sorted(stages.items()):
            label = f"c{key}" if name == "ota_c" else f"f{key}"
            figures += [(f"{name}_a0_{label}", stage.amplifier.dc_gain),
                        (f"{name}_gbw_mhz_{label}", stage.amplifier.gbw_hz / 1e6),
                        (f"{name}_p2_mhz_{label}", stage.amplifier.second_pole_hz / 1e6)]
    figures += [(f"gain_db_c{code:02d}", gain_db(corner, code)) for code in CODES]
    steps = measure.step_errors_db([gain_db(corner, code) for code in CODES])
    figures += [("step_err_db", abs(measure.worst(steps)))]
    figures += [("settle_up_ns", settling_time_s(corner, 14) * 1e9)]
    noise = noise_contributors(corner, NOISE_CODE, np.array([NOISE_HZ]))
    figures += [(f"noise_{name}_nv", float(np.sqrt(value[0])) * 1e9) for name, value in sorted(noise.items())]
    figures += [("noise_nv", float(input_noise_v(corner, NOISE_CODE, np.array([NOISE_HZ]))[0]) * 1e9)]
    offsets = offset_contributors(corner)
    figures += [(f"offset_{name}_mv", value * 1e3) for name, value in sorted(offsets.items())]
    figures += [("offset_sigma_mv", math.sqrt(sum(value ** 2 for value in offsets.values())) * 1e3)]
    figures += [("hd3_dbc_c14", hd3_dbc(corner, 14))]
    return figures


# parameters on file

def to_json(corner):
    def stage_dict(stage):
        return {"network": asdict(stage.network), "x": asdict(stage.x), "amplifier": stage.amplifier.to_json()}
    return {"corner": corner.corner, "vdd_v": corner.vdd_v, "temperature_c": corner.temperature_c,
            "coarse": {str(key): stage_dict(value) for key, value in corner.coarse.items()},
            "fine": {str(key): stage_dict(value) for key, value in corner.fine.items()},
            "hd3_transfer": {str(key): [list(value[0]), list(value[1])] for key, value in corner.hd3_transfer.items()},
            "operating": corner.operating}


def from_json(data):
    def stage(value):
        return Stage(network=Network(**value["network"]), x=XNode(**value["x"]), amplifier=OpAmp(**value["amplifier"]))
    try:
        return Corner(corner=data["corner"], vdd_v=float(data["vdd_v"]), temperature_c=float(data["temperature_c"]),
                      coarse={int(key): stage(value) for key, value in data["coarse"].items()},
                      fine={int(key): stage(value) for key, value in data["fine"].items()},
                      hd3_transfer={int(key): (tuple(value[0]), tuple(value[1]))
                                    for key, value in data["hd3_transfer"].items()},
                      operating=data.get("operating", {}))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"unreadable model parameters ({error})") from error
