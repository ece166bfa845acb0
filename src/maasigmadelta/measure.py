"""Measurements on simulated waveforms: settling time, ones-fraction, common mode, distortion, sampling delay and SNDR."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """The input can't give the figure asked for."""


# Waveform files

def read_wrdata(path, vectors):
    """Read an ngspice wrdata file of `vectors` signals: time and value columns for each, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * vectors:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns where {2 * vectors} were expected")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    table = np.array(rows)
    time = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(vectors)]


def _check_trace(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("time and value must be equal, one-dimensional and at least two long")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, value


def _check_record(samples):
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 64:
        raise MeasurementError("the record must be one-dimensional and at least 64 samples long")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds a value that is not finite")
    return samples


# Settling

def settle_time(time, value, start, end, band):
    """Time from `start` to the last exit from +-band around the value at `end`.

    A trace that never leaves the band after `start` settles in zero time.
    """
    time, value = _check_trace(time, value)
    if not (time[0] <= start < end <= time[-1]):
        raise MeasurementError(f"window {start:g} to {end:g} s is not inside the trace ({time[0]:g} to {time[-1]:g} s)")
    if band <= 0:
        raise MeasurementError("the band must be positive")
    final = np.interp(end, time, value)
    inside = (time >= start) & (time <= end)
    window_time, window_error = time[inside], value[inside] - final
    outside = np.abs(window_error) > band
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= len(window_time):
        raise MeasurementError("the trace is still outside the band at the end of the window")

    # Interpolate the crossing back into the band
    edge = band if window_error[last] > 0 else -band
    before, after = window_error[last], window_error[last + 1]
    share = (before - edge) / (before - after) if before != after else 0.0
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return crossing - start


# Ones-fraction

def edges(time, value, threshold, rising=True):
    """Times at which the trace crosses `threshold` upwards (or downwards)."""
    time, value = _check_trace(time, value)
    above = value > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def bits_after_ready(time, bit, clock, ready, threshold, count, skip=0):
    """The `count` bits taken at the falling clock edges after ready rises, `skip` edges left out first.

    The bit is read at each falling edge of the clock, half a period after the comparator fired.
    """
    if count < 1 or skip < 0:
        raise MeasurementError("count must be at least one and skip at least zero")
    risen = edges(time, ready, threshold)
    if len(risen) == 0:
        raise MeasurementError("ready never rises")
    strobes = edges(time, clock, threshold, rising=False)
    strobes = strobes[strobes > risen[0]][skip:]
    if len(strobes) < count:
        raise MeasurementError(f"only {len(strobes)} clock cycles after ready, where {count} were asked for")
    return np.interp(strobes[:count], time, bit) > threshold


def ones_fraction(time, bit, clock, ready, threshold, count):
    """Share of ones in the `count` bits taken at the falling clock edges after ready rises."""
    return float(bits_after_ready(time, bit, clock, ready, threshold, count).mean())


def ideal_ones_fraction(input_fs):
    """Ones-fraction of an ideal single-bit loop for a DC input of `input_fs` of full scale (-1 to 1)."""
    if not -1 <= input_fs <= 1:
        raise MeasurementError(f"input {input_fs} lies outside full scale")
    return (1 + input_fs) / 2


# Common mode after ready

def common_mode_error(time, common_modes, phase1, phase2, ready, threshold, target, cycles, before=0.5e-9):
    """Largest distance from `target` of any trace in `common_modes`, read `before` each phase ends.

    The readings are the falling edges of both phases in the first `cycles` clock cycles after ready rises.
    """
    if cycles < 1:
        raise MeasurementError("cycles must be at least one")
    if not common_modes:
        raise MeasurementError("no common-mode trace")
    risen = edges(time, ready, threshold)
    if len(risen) == 0:
        raise MeasurementError("ready never rises")
    readings = []
    for phase in (phase1, phase2):
        ends = edges(time, phase, threshold, rising=False)
        ends = ends[ends > risen[0]]
        if len(ends) < cycles:
            raise MeasurementError(f"only {len(ends)} phase ends after ready, where {cycles} were asked for")
        readings.extend(ends[:cycles] - before)
    worst = 0.0
    for trace in common_modes:
        time, trace = _check_trace(time, trace)
        worst = max(worst, float(np.max(np.abs(np.interp(readings, time, trace) - target))))
    return worst


# Sampler distortion

def phase_end_readings(time, phase, threshold, start, count, before=0.5e-9):
    """Times `before` each of the first `count` falling edges of `phase` after `start`."""
    if count < 1:
        raise MeasurementError("count must be at least one")
    ends = edges(time, phase, threshold, rising=False)
    ends = ends[ends > start]
    if len(ends) < count:
        raise MeasurementError(f"only {len(ends)} phase ends after {start:g} s, where {count} were asked for")
    return ends[:count] - before


def sampler_record(time, first, second, dac, phase, threshold, start, count, before=0.5e-9):
    """Per-cycle increments of `first`, read `before` each end of `phase` after `start`.

    Returns the `count` increments, the DAC level of the cycle that made each (+1 where `dac` was high at
    any point between the two readings, else -1), and `second` as it stood at the first of them.
    """
    if count < 1:
        raise MeasurementError("count must be at least one")
    readings = phase_end_readings(time, phase, threshold, start, count + 1, before)
    time, first = _check_trace(time, first)
    _, second = _check_trace(time, second)
    _, dac = _check_trace(time, dac)
    increments = np.diff(np.interp(readings, time, first))
    high = dac > threshold
    bits = np.array([1.0 if high[(time > begin) & (time < end)].any() else -1.0
                     for begin, end in zip(readings[:-1], readings[1:])])
    return increments, bits, np.interp(readings[:-1], time, second)


def _harmonic_fit(samples, period, harmonics, regressors):
    """Least-squares weights of the tone and harmonic columns (cosine, sine), a constant, Nyquist and regressors."""
    samples = _check_record(samples)
    length = len(samples)
    if int(period) != period or period < 4 or length % period:
        raise MeasurementError(f"a record of {length} samples does not hold whole periods of {period} samples")
    if not 2 <= harmonics < period / 2:
        raise MeasurementError(f"harmonics 2 to {harmonics} do not all lie between the tone and half the sample rate")

    index = np.arange(length)
    others = [np.ones(length), (-1.0) ** index]
    for regressor in regressors:
        regressor = np.asarray(regressor, float)
        if regressor.shape != samples.shape or not np.all(np.isfinite(regressor)):
            raise MeasurementError("each regressor must be finite and as long as the record")
        others.append(regressor)
    angle = 2 * np.pi * index / period
    tones = [column for order in range(1, harmonics + 1) for column in (np.cos(order * angle), np.sin(order * angle))]
    matrix = np.column_stack(tones + others)
    if np.linalg.matrix_rank(matrix) != len(tones) + np.linalg.matrix_rank(np.column_stack(others)):
        raise MeasurementError("a regressor holds the tone or one of its harmonics, so they can't be told apart")

    return np.linalg.lstsq(matrix, samples, rcond=None)[0]


def harmonic_amplitudes(samples, period, harmonics=7, regressors=()):
    """Amplitudes of a tone and of its harmonics 2 to `harmonics`, fitted by least squares.

    The record must hold whole periods of the tone, which repeats every `period` samples. Every harmonic
    is fitted together with a constant, the Nyquist component and each of `regressors`, so that those
    take up what is known not to come from the tone (the DAC's bits, say).
    """
    weights = _harmonic_fit(samples, period, harmonics, regressors)[:2 * harmonics]
    return np.hypot(weights[0::2], weights[1::2])


def integrator_leak(increments, state, period, harmonics=7, regressors=()):
    """Coefficient of the integrator's state in its increments, fitted with the tone, harmonics and regressors.

    A lossy integrator gives -(1 - pole) here. A leak is linear, but the state of a loop holds the tone's
    harmonics, so an unfitted leak reads as distortion in harmonic_amplitudes.
    """
    return float(_harmonic_fit(increments, period, harmonics, tuple(regressors) + (state,))[-1])


def harmonic_distortion_db(samples, period, harmonics=7, regressors=()):
    """Power of harmonics 2 to `harmonics` against the tone, in dB (see harmonic_amplitudes)."""
    return _distortion_db(harmonic_amplitudes(samples, period, harmonics, regressors), samples)


def _distortion_db(amplitudes, samples):
    samples = np.asarray(samples, float)
    if amplitudes[0] <= 1e-9 * np.sqrt(np.mean(samples ** 2)):
        raise MeasurementError("no tone in the record")
    if not np.any(amplitudes[1:]):
        raise MeasurementError("no distortion at all in the record, which no simulation gives")
    return 10 * math.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


# Sampling delay

def sampling_delay(times, samples, amplitude, frequency, full_scale):
    """Delay with which `samples` lag the source amplitude sin(2 pi frequency t), as a function of the source.

    The delay is tau0 + tau1 / (1 + (x / width)^2), with x the source at each reading in units of
    `full_scale`, which is the shape of an RC lag through a gate whose conductance grows with the square
    of x. An offset and a gain error are fitted beside it. Returns tau0 and tau1 in seconds, width, and
    the rms of what the fit leaves, in the units of the samples.
    """
    samples = _check_record(samples)
    times = np.asarray(times, float)
    if times.shape != samples.shape or not np.all(np.isfinite(times)):
        raise MeasurementError("the reading times must be finite and as many as the samples")
    if amplitude <= 0 or frequency <= 0 or full_scale <= 0:
        raise MeasurementError("amplitude, frequency and full scale must be positive")
    source = amplitude * np.sin(2 * np.pi * frequency * times)
    slope = 2 * np.pi * frequency * amplitude * np.cos(2 * np.pi * frequency * times)
    error = source - samples
    if np.std(samples) < 0.1 * amplitude:
        raise MeasurementError("the samples do not follow the source")
    position = source / full_scale

    best = None
    for width in np.geomspace(0.01, 10, 600):
        matrix = np.column_stack([np.ones_like(source), source, slope, slope / (1 + (position / width) ** 2)])
        weights = np.linalg.lstsq(matrix, error, rcond=None)[0]
        left = float(np.sqrt(np.mean((error - matrix @ weights) ** 2)))
        if best is None or left < best[0]:
            best = (left, width, weights)
    left, width, weights = best
    return float(weights[2]), float(weights[3]), float(width), left


# SNDR

def sndr_db(samples, sample_rate, bandwidth, tone, signal_bins=3, dc_bins=3):
    """SNDR in dB of a sampled record with one tone, over 0 to `bandwidth`.

    A Hann window is applied. The tone takes the bins within signal_bins of its own, and DC the first dc_bins.
    """
    samples = _check_record(samples)
    length = len(samples)
    resolution = sample_rate / length
    if not 0 < tone < bandwidth <= sample_rate / 2:
        raise MeasurementError("the tone must lie inside the band, and the band below half the sample rate")
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(length))) ** 2
    tone_bin = int(round(tone / resolution))
    last_bin = int(math.floor(bandwidth / resolution))
    if tone_bin - signal_bins <= dc_bins:
        raise MeasurementError("the tone lies too close to DC for this record length")
    signal = spectrum[tone_bin - signal_bins:tone_bin + signal_bins + 1].sum()
    band = spectrum[dc_bins:last_bin + 1].sum()
    noise = band - signal
    if signal <= 0 or noise <= 0:
        raise MeasurementError("no tone or no noise in the band")
    return 10 * math.log10(signal / noise)


# Command line for bench post scripts

def _log_value(folder, name):
    """A figure that the deck itself printed as `name = value` in its run.log."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no run log")
    found = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                found = float(words[2])
            except ValueError:
                raise MeasurementError(f"{path}: {name} is not a number: {line.strip()!r}") from None
    if found is None:
        raise MeasurementError(f"{path}: the deck printed no {name}")
    return found


def _folder(arguments):
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give --folder or set SIGNOFF_DIR")
    return Path(folder)


def _settle(arguments):
    folder = _folder(arguments)
    time, (differential,) = read_wrdata(folder / arguments.file, 1)
    start = _log_value(folder, "dac_edge_s")
    end = _log_value(folder, "phase_end_s")
    print(f"settle_ns = {settle_time(time, differential, start, end, arguments.band) * 1e9:.4f}")


def _ones(arguments):
    folder = _folder(arguments)
    time, (bit, clock, ready) = read_wrdata(folder / arguments.file, 3)
    supply = _log_value(folder, "supply_v")
    input_fs = _log_value(folder, "vin_fs_used")
    fraction = ones_fraction(time, bit, clock, ready, supply / 2, arguments.count)
    print(f"ones_fraction = {fraction:.6f}")
    print(f"ones_error = {abs(fraction - ideal_ones_fraction(input_fs)):.6f}")


def _common_mode(arguments):
    folder = _folder(arguments)
    time, (first, second, phase1, phase2, ready) = read_wrdata(folder / arguments.file, 5)
    supply = _log_value(folder, "supply_v")
    target = _log_value(folder, "vcm_v")
    error = common_mode_error(time, [first, second], phase1, phase2, ready, supply / 2, target, arguments.cycles)
    print(f"cm_error_mv = {error * 1e3:.4f}")


def _sampler_settings(folder):
    """Supply, record start, tone period and record length (whole cycles) that the sampler decks print."""
    supply = _log_value(folder, "supply_v")
    start = _log_value(folder, "record_start_s")
    period = _log_value(folder, "tone_cycles")
    count = _log_value(folder, "record_cycles")
    if abs(period - round(period)) > 1e-6 or abs(count - round(count)) > 1e-6:
        raise MeasurementError("tone_cycles and record_cycles must be whole numbers")
    return supply, start, round(period), round(count)


def _distortion(arguments):
    folder = _folder(arguments)
    time, (first, second, dac, phase1) = read_wrdata(folder / arguments.file, 4)
    supply, start, period, count = _sampler_settings(folder)
    increments, bits, resonator = sampler_record(time, first, second, dac, phase1, supply / 2, start, count)

    # x1 at the start of each cycle is fitted with the bits and x2. An integrator's leak is linear, but x1
    # holds the bits' pattern, so an unfitted leak reads as harmonics of the tone.
    state = np.interp(phase_end_readings(time, phase1, supply / 2, start, count), time, first)
    amplitudes = harmonic_amplitudes(increments, period, arguments.harmonics, (bits, resonator, state))
    leak = -integrator_leak(increments, state, period, arguments.harmonics, (bits, resonator))
    print(f"distortion_db = {_distortion_db(amplitudes, increments):.3f}")
    print(f"leak_per_cycle = {leak:.4e}")
    print(f"tone_increment_mv = {amplitudes[0] * 1e3:.4f}")
    print(f"x1_peak_v = {np.max(np.abs(first[time > start])):.4f}")


def _sampling(arguments):
    folder = _folder(arguments)
    time, (first, second, dac, phase1, sampled) = read_wrdata(folder / arguments.file, 5)
    supply, start, period, count = _sampler_settings(folder)
    level = _log_value(folder, "level_fs_used")
    full_scale = _log_value(folder, "full_scale_v")
    tone = _log_value(folder, "tone_hz_used")

    # Sampling and transfer together, as the row sees them
    increments, bits, resonator = sampler_record(time, first, second, dac, phase1, supply / 2, start, count)
    together = harmonic_amplitudes(increments, period, arguments.harmonics, (bits, resonator))

    # Sampling alone: the voltage across Cs1 as phase 1 ends, paired with the increment that it makes
    readings = phase_end_readings(time, phase1, supply / 2, start, count)
    samples = np.interp(readings, time, sampled)
    alone = harmonic_amplitudes(samples, period, arguments.harmonics)

    # Transfer alone: what the sampled values, scaled to the increments, leave in them
    others = np.column_stack([samples, bits, resonator, np.ones(count), (-1.0) ** np.arange(count)])
    scale = np.linalg.lstsq(others, increments, rcond=None)[0][0]
    transfer = harmonic_amplitudes(increments - scale * samples, period, arguments.harmonics, (bits, resonator))

    # Leak: the share of x1 that each cycle loses, fitted beside the tone and its harmonics
    state = np.interp(readings, time, first)
    leak = -integrator_leak(increments, state, period, arguments.harmonics, (bits, resonator))

    tau0, tau1, width, left = sampling_delay(readings, samples, level * full_scale, tone, full_scale)
    print(f"distortion_db = {_distortion_db(together, increments):.3f}")
    print(f"sampled_distortion_db = {_distortion_db(alone, samples):.3f}")
    print(f"transfer_distortion_db = {10 * math.log10(np.sum(transfer[1:] ** 2) / together[0] ** 2):.3f}")
    print(f"sampled_tone_mv = {alone[0] * 1e3:.4f}")
    print(f"transfer_scale = {scale:.5f}")
    print(f"leak_per_cycle = {leak:.4e}")
    print(f"delay_fixed_ps = {tau0 * 1e12:.1f}")
    print(f"delay_peak_ps = {tau1 * 1e12:.1f}")
    print(f"delay_width_fs = {width:.4f}")
    print(f"delay_fit_rms_uv = {left * 1e6:.3f}")


def _spectrum(arguments):
    folder = _folder(arguments)
    time, (bit, clock, ready) = read_wrdata(folder / arguments.file, 3)
    supply = _log_value(folder, "supply_v")
    tone = _log_value(folder, "tone_hz_used")
    count = _log_value(folder, "record_cycles")
    skip = _log_value(folder, "skip_cycles")
    if abs(count - round(count)) > 1e-6 or abs(skip - round(skip)) > 1e-6:
        raise MeasurementError("record_cycles and skip_cycles must be whole numbers")
    bits = bits_after_ready(time, bit, clock, ready, supply / 2, round(count), round(skip))
    levels = np.where(bits, 1.0, -1.0)
    np.savetxt(folder / "record.txt", levels, fmt="%+.0f")
    print(f"sndr_db = {sndr_db(levels, arguments.clock, arguments.band, tone):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maasigmadelta.measure")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    commands = parser.add_subparsers(dest="command", required=True)
    settle = commands.add_parser("settle", help="settling time of a differential output step")
    settle.add_argument("file")
    settle.add_argument("--band", type=float, default=0.4e-3, help="volts either side of the final value")
    ones = commands.add_parser("ones", help="ones-fraction of the bitstream after ready")
    ones.add_argument("file")
    ones.add_argument("--count", type=int, default=128)
    common = commands.add_parser("cm", help="output common-mode error of both integrators after ready")
    common.add_argument("file")
    common.add_argument("--cycles", type=int, default=8)
    distortion = commands.add_parser("distortion", help="distortion of the first integrator's per-cycle increments")
    distortion.add_argument("file")
    distortion.add_argument("--harmonics", type=int, default=7)
    sampling = commands.add_parser("sampling", help="distortion of the first integrator's sampling apart from its transfer")
    sampling.add_argument("file")
    sampling.add_argument("--harmonics", type=int, default=7)
    spectrum = commands.add_parser("spectrum", help="SNDR of the bitstream of a coherent tone after ready")
    spectrum.add_argument("file")
    spectrum.add_argument("--clock", type=float, default=16e6, help="sample rate, Hz")
    spectrum.add_argument("--band", type=float, default=250e3, help="signal band, Hz")
    arguments = parser.parse_args(argv)
    try:
        {"settle": _settle, "ones": _ones, "cm": _common_mode, "distortion": _distortion,
         "sampling": _sampling, "spectrum": _spectrum}[arguments.command](arguments)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
