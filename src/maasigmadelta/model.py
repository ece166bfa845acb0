"""Behavioural model of the modulator, one clock cycle a step, in units of the differential reference."""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 16e6
BAND_HZ = 250e3


class ModelError(ValueError):
    """A parameter set or an input the model can't use."""


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner. Capacitors are each side's, voltages differential."""

    corner: str
    temperature_c: float
    reference_v: float

    # capacitors of the integrator networks
    sampling1_f: float
    resonator_f: float
    integrating1_f: float
    parasitic1_f: float
    sampling2a_f: float
    sampling2b_f: float
    integrating2_f: float
    parasitic2_f: float

    # the OTA in each integrator; gain at zero output and the curvature a of its static gain
    # A0 (1 - a x^2), x the differential output in volts
    gain1: float
    gain2: float
    curvature1_v2: float
    curvature2_v2: float
    gbw1_hz: float
    gbw2_hz: float
    slew1_v_s: float
    slew2_v_s: float
    offset1_v: float
    offset2_v: float

    # clock generator: time from the DAC edge to the end of phase 2
    transfer_s: float

    # input-referred noise of the first OTA: white density and flicker coefficient (density K/f)
    white_v2_hz: float
    flicker_v2: float

    # comparator
    comparator_offset_v: float
    comparator_noise_v: float

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no parameter file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a table of parameters")
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, source="parameters"):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in data]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise ModelError(f"{source}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
        values = {}
        for name in names:
            value = data[name]
            if name == "corner":
                if not isinstance(value, str):
                    raise ModelError(f"{source}: corner must be a name")
                values[name] = value
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{source}: {name} = {value!r} is not a finite number")
            values[name] = float(value)
        parameters = cls(**values)
        parameters.check()
        return parameters

    def check(self):
        positive = ["reference_v", "sampling1_f", "resonator_f", "integrating1_f", "sampling2a_f", "sampling2b_f",
                    "integrating2_f", "gain1", "gain2", "gbw1_hz", "gbw2_hz", "slew1_v_s", "slew2_v_s", "transfer_s"]
        not_negative = ["parasitic1_f", "parasitic2_f", "white_v2_hz", "flicker_v2", "comparator_noise_v"]
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)} must be positive")
        for name in not_negative:
            if getattr(self, name) < 0:
                raise ModelError(f"{name} = {getattr(self, name)} must not be negative")
        if self.temperature_c < -273.15:
            raise ModelError("temperature below absolute zero")


def ideal(corner="ideal"):
    """The plan's loop with infinite gain and bandwidth and no noise: 0.25, 0.006, 0.5 and 0.25."""
    return Parameters(
        corner=corner, temperature_c=27.0, reference_v=0.5,
        sampling1_f=0.5e-12, resonator_f=0.012e-12, integrating1_f=2e-12, parasitic1_f=0.0,
        sampling2a_f=0.5e-12, sampling2b_f=0.25e-12, integrating2_f=1e-12, parasitic2_f=0.0,
        gain1=math.inf, gain2=math.inf, curvature1_v2=0.0, curvature2_v2=0.0, gbw1_hz=math.inf, gbw2_hz=math.inf,
        slew1_v_s=math.inf, slew2_v_s=math.inf, offset1_v=0.0, offset2_v=0.0,
        transfer_s=28e-9, white_v2_hz=0.0, flicker_v2=0.0,
        comparator_offset_v=0.0, comparator_noise_v=0.0)


# OTA static transfer

@dataclass(frozen=True)
class StaticGain:
    """Static transfer of an OTA: the output x needs the input x / (A0 (1 - a x^2)).

    A0 (1 - a x^2) is the static gain, output over input. Its slope, the incremental gain that an AC run
    reads at a held output, is A0 (1 - a x^2)^2 / (1 + a x^2), about A0 (1 - 3 a x^2). With a > 0 the
    output never reaches 1 / sqrt(a), which stands for the OTA's swing.
    """

    gain: float
    curvature: float = 0.0

    def __post_init__(self):
        if not (self.gain > 0) or not math.isfinite(self.curvature):
            raise ModelError(f"a static gain needs A0 > 0 and a finite curvature, not {self.gain} and {self.curvature}")

    @property
    def reach(self):
        """Largest output magnitude where the incremental gain is still positive."""
        return math.inf if self.curvature == 0 else 1 / math.sqrt(abs(self.curvature))

    def input_for(self, output):
        return output / (self.gain * (1 - self.curvature * output ** 2))

    def incremental(self, output):
        square = self.curvature * np.asarray(output, float) ** 2
        return self.gain * (1 - square) ** 2 / (1 + square)

    def scaled(self, unit):
        """The same curve with its output counted in units of `unit` volts."""
        return StaticGain(self.gain, self.curvature * unit ** 2)


def _curvature_misfit(curvature, outputs, log_gains):
    square = curvature * outputs ** 2
    shape = 2 * np.log1p(-square) - np.log1p(square)
    offset = np.mean(log_gains - shape)
    return float(np.sum((log_gains - offset - shape) ** 2)), offset


def fit_static_gain(outputs, gains):
    """A0 and a of the static gain A0 (1 - a x^2) from incremental gains read at held outputs x (volts).

    The fit is least squares on the logarithm of the gain. With one point at zero output and two at +-h
    it gives A0 the gain at zero exactly, and the mean of the logarithms at +-h.
    """
    try:
        outputs = np.asarray(outputs, float)
        gains = np.asarray(gains, float)
    except (TypeError, ValueError):
        raise ModelError("held outputs and gains must be numbers") from None
    if outputs.ndim != 1 or outputs.shape != gains.shape:
        raise ModelError("one gain for each held output is needed")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(gains)) and np.all(gains > 0)):
        raise ModelError("held outputs must be finite and gains finite and positive")
    if len(np.unique(np.round(np.abs(outputs), 9))) < 2:
        raise ModelError("the gain curve needs held outputs at two magnitudes at least")
    log_gains = np.log(gains)
    widest = float(np.max(outputs ** 2))

    # golden-section search of a over the range where the slope stays positive at the widest point
    low, high = -(1 - 1e-9) / widest, (1 - 1e-9) / widest
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(200):
        if _curvature_misfit(left, outputs, log_gains)[0] < _curvature_misfit(right, outputs, log_gains)[0]:
            high, right = right, left
            left = high - ratio * (high - low)
        else:
            low, left = left, right
            right = low + ratio * (high - low)
    curvature = (low + high) / 2
    if abs(curvature) * widest > 0.999:
        raise ModelError("the held gains follow no curve A0 (1 - a x^2) inside its range")
    return StaticGain(float(math.exp(_curvature_misfit(curvature, outputs, log_gains)[1])), float(curvature))


# Integrators

@dataclass(frozen=True)
class Integrator:
    """One switched-capacitor integrator, y' = pole y + sum(weight x) at the OTA's gain A0 at zero output.

    With its capacitors and its OTA's curve given, the charge transfer follows the curve instead.
    States are in units of the reference, and so is the curve.
    """

    pole: float
    weights: tuple
    tau_s: float
    slew: float
    window_s: float
    integrating: float = 1.0
    sampling: tuple = ()
    parasitic: float = 0.0
    amplifier: StaticGain = None

    @classmethod
    def build(cls, sampling, integrating, parasitic, gain, gbw_hz, slew_v_s, window_s, reference_v, curvature_v2=0.0):
        """Finite gain A0: charge balance at a summing node that sits at -y/A0 instead of ground."""
        total = sum(sampling)
        leak = 0.0 if math.isinf(gain) else 1.0 / gain
        denominator = integrating + (integrating + total + parasitic) * leak
        pole = (integrating + (integrating + parasitic) * leak) / denominator
        weights = tuple(capacitor / denominator for capacitor in sampling)
        feedback = integrating / (integrating + total + parasitic)
        tau = 0.0 if math.isinf(gbw_hz) else 1.0 / (2 * math.pi * feedback * gbw_hz)
        amplifier = None if math.isinf(gain) else StaticGain(gain, curvature_v2).scaled(reference_v)
        return cls(pole, weights, tau, slew_v_s / reference_v, window_s, integrating, tuple(sampling), parasitic, amplifier)

    def transfer(self, previous, samples):
        """Output after the charge transfer of phase 2, fully settled.

        The summing node sits at -g(y) with g(y) = y / (A0 (1 - a y^2)) before and after, so charge
        balance gives Ci y' + (Ci + Cp + S) g(y') = Ci y + (Ci + Cp) g(y) + sum(Cs s), solved for y'.
        """
        linear = self.pole * previous
        for weight, sample in zip(self.weights, samples):
            linear += weight * sample
        if self.amplifier is None or self.amplifier.curvature == 0:
            return linear
        gain, curvature, integrating = self.amplifier.gain, self.amplifier.curvature, self.integrating
        loaded = integrating + sum(self.sampling) + self.parasitic
        reach = self.amplifier.reach
        if abs(previous) >= reach:
            raise ModelError(f"the integrator state {previous:.3g} lies beyond its OTA's reach {reach:.3g}")
        balance = integrating * previous + (integrating + self.parasitic) * self.amplifier.input_for(previous)
        for capacitor, sample in zip(self.sampling, samples):
            balance += capacitor * sample

        # Newton's method inside a bracket, which shrinks to the side of each trial
        low, high = -reach, reach
        output = min(max(linear, -reach * 0.999), reach * 0.999)
        for _ in range(60):
            square = curvature * output * output
            residual = integrating * output + loaded * output / (gain * (1 - square)) - balance
            if residual > 0:
                high = output
            else:
                low = output
            slope = integrating + loaded * (1 + square) / (gain * (1 - square) ** 2)
            step = output - residual / slope if slope > 0 else math.nan
            if not low < step < high:
                step = (low + high) / 2
            if abs(step - output) <= 1e-13 * (1 + abs(output)):
                return step
            output = step
        raise ModelError(f"no charge balance for the integrator near {output:.3g}")

    def settle(self, previous, target):
        """Output at the end of phase 2: slewing at the OTA's limit, then one pole with the closed-loop tau."""
        step = target - previous
        if self.tau_s == 0.0:
            return target
        if abs(step) <= self.slew * self.tau_s:
            return target - step * math.exp(-self.window_s / self.tau_s)
        slewing = abs(step) / self.slew - self.tau_s
        direction = 1.0 if step > 0 else -1.0
        if slewing >= self.window_s:
            return previous + direction * self.slew * self.window_s
        return target - direction * self.slew * self.tau_s * math.exp(-(self.window_s - slewing) / self.tau_s)


def integrators(parameters):
    p = parameters
    first = Integrator.build((p.sampling1_f, p.resonator_f), p.integrating1_f, p.parasitic1_f, p.gain1,
                             p.gbw1_hz, p.slew1_v_s, p.transfer_s, p.reference_v, p.curvature1_v2)
    second = Integrator.build((p.sampling2a_f, p.sampling2b_f), p.integrating2_f, p.parasitic2_f, p.gain2,
                              p.gbw2_hz, p.slew2_v_s, p.transfer_s, p.reference_v, p.curvature2_v2)
    return first, second


# Noise sequences

def flicker_sequence(coefficient, length, clock_hz, generator):
    """Samples whose one-sided density is coefficient / f (V^2/Hz) from clock_hz / length up to clock_hz / 2."""
    if coefficient == 0:
        return np.zeros(length)
    white = np.fft.rfft(generator.standard_normal(length))
    frequency = np.fft.rfftfreq(length, 1 / clock_hz)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(coefficient / frequency[1:] * clock_hz / 2)
    return np.fft.irfft(white * shape, length)


@dataclass(frozen=True)
class Noise:
    """Per-cycle noise sequences in volts, differential, each from its own seeded generator."""

    input: np.ndarray
    resonator: np.ndarray
    second: np.ndarray
    dac2: np.ndarray
    comparator: np.ndarray

    @classmethod
    def silent(cls, length):
        zeros = np.zeros(length)
        return cls(zeros, zeros, zeros, zeros, zeros)

    @classmethod
    def draw(cls, parameters, length, seed):
        """kT/C of every sampling capacitor in both phases, the first OTA's white and flicker noise, the comparator's.

        Each side samples kT/C in phase 1 and again in phase 2, so a differential sample carries 4kT/C.
        The OTA's white density is integrated over the closed-loop bandwidth (pi/2 times the pole) and
        referred to the first integrator's input with unit gain, which holds in band.
        """
        p = parameters
        generators = [np.random.default_rng([seed, stream]) for stream in range(6)]
        kt = BOLTZMANN * (p.temperature_c + 273.15)

        def ktc(capacitor, generator):
            return math.sqrt(4 * kt / capacitor) * generator.standard_normal(length)

        feedback = p.integrating1_f / (p.integrating1_f + p.sampling1_f + p.resonator_f + p.parasitic1_f)
        bandwidth = 0.0 if math.isinf(p.gbw1_hz) else math.pi / 2 * feedback * p.gbw1_hz
        thermal = math.sqrt(p.white_v2_hz * bandwidth) * generators[4].standard_normal(length)
        flicker = flicker_sequence(p.flicker_v2, length, CLOCK_HZ, generators[5])
        return cls(
            input=ktc(p.sampling1_f, generators[0]) + thermal + flicker,
            resonator=ktc(p.resonator_f, generators[1]),
            second=ktc(p.sampling2a_f, generators[2]),
            dac2=ktc(p.sampling2b_f, generators[3]),
            comparator=p.comparator_noise_v * np.random.default_rng([seed, 6]).standard_normal(length))


# The loop

@dataclass(frozen=True)
class Result:
    bits: np.ndarray
    x1: np.ndarray
    x2: np.ndarray


def simulate(parameters, inputs, seed=1, noise=True, bits=None, start=(0.0, 0.0)):
    """Run the loop over `inputs` (units of full scale). With `bits` given, the loop is open and those bits drive it.

    x1[n] and x2[n] are the states that the comparator and the second integrator see in cycle n,
    after phase 2 of cycle n - 1. The states begin at `start`.
    """
    inputs = np.asarray(inputs, float)
    if inputs.ndim != 1 or len(inputs) == 0 or not np.all(np.isfinite(inputs)):
        raise ModelError("inputs must be a finite one-dimensional sequence")
    length = len(inputs)
    if bits is not None:
        bits = np.asarray(bits, float)
        if bits.shape != inputs.shape or not np.all(np.abs(bits) == 1):
            raise ModelError("forced bits must be +1 or -1, one for each input")
    p = parameters
    first, second = integrators(p)
    sequences = Noise.draw(p, length, seed) if noise else Noise.silent(length)
    scale = 1.0 / p.reference_v

    x1 = np.zeros(length + 1)
    x2 = np.zeros(length + 1)
    x1[0], x2[0] = start
    out = np.zeros(length)
    for n in range(length):
        # comparator at the start of phase 1, with its offset and noise
        decision = x2[n] + (p.comparator_offset_v + sequences.comparator[n]) * scale
        v = bits[n] if bits is not None else (1.0 if decision > 0 else -1.0)
        out[n] = v

        # sampled in phase 1: input with kT/C, OTA noise and offset; x2 into Cr; x1 into Cs2a
        u = inputs[n] + (sequences.input[n] + p.offset1_v) * scale
        fed_back = x2[n] + sequences.resonator[n] * scale
        passed = x1[n] + (sequences.second[n] + p.offset2_v) * scale
        dac2 = v + sequences.dac2[n] * scale

        # phase 2: charge transfer through each OTA's static curve, then settling with slew
        target1 = first.transfer(x1[n], (u - v, -fed_back))
        target2 = second.transfer(x2[n], (passed, -dac2))
        x1[n + 1] = first.settle(x1[n], target1)
        x2[n + 1] = second.settle(x2[n], target2)
    return Result(out, x1, x2)


# Tones and SNDR

def tone(level_fs, tone_bin, length):
    """A sine of `tone_bin` whole periods in `length` samples, `level_fs` of full scale."""
    if length < 64 or not 0 < tone_bin < length // 2 or not 0 < level_fs <= 1:
        raise ModelError("a tone needs 64 samples or more, a bin below half the length and a level up to 1")
    return level_fs * np.sin(2 * np.pi * tone_bin * np.arange(length) / length)


def sndr_db(bits, tone_bin):
    """SNDR over the 250 kHz band at 16 MHz, Hann window, for a tone in `tone_bin`."""
    return measure.sndr_db(bits, CLOCK_HZ, BAND_HZ, tone_bin * CLOCK_HZ / len(bits))


def inband_noise(bits, tone_bin, signal_bins=3, dc_bins=3):
    """Noise power in the band, outside the tone's and DC's bins, with the Hann window's power gain taken out."""
    bits = np.asarray(bits, float)
    length = len(bits)
    window = np.hanning(length)
    spectrum = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    last = int(BAND_HZ / (CLOCK_HZ / length))
    band = np.ones(last + 1, bool)
    band[:dc_bins] = False
    band[tone_bin - signal_bins:tone_bin + signal_bins + 1] = False
    bins = np.flatnonzero(band)
    # two-sided to one-sided power per bin, then scaled back to the whole band's width
    return 2 * spectrum[bins].sum() / np.sum(window ** 2) / length * (last + 1) / len(bins)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maasigmadelta.model")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--level", type=float, default=0.5, help="tone level in full scale")
    parser.add_argument("--bin", type=int, default=9, help="tone bin")
    parser.add_argument("--length", type=int, default=2048)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--no-noise", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        parameters = Parameters.load(arguments.parameters)
        inputs = tone(arguments.level, arguments.bin, arguments.length)
        result = simulate(parameters, inputs, arguments.seed, noise=not arguments.no_noise)
        print(f"sndr_db = {sndr_db(result.bits, arguments.bin):.3f}")
    except (ModelError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
