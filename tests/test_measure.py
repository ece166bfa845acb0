import math

import numpy as np
import pytest

from maasigmadelta import measure
from maasigmadelta.measure import MeasurementError


# Settling

def step(tau, final=0.4, start=10e-9, stop=300e-9, points=30001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settle_exponential_known_answer():
    time, value = step(2e-9)
    expected = 2e-9 * math.log(0.4 / 0.4e-3)
    assert measure.settle_time(time, value, 10e-9, 300e-9, 0.4e-3) == pytest.approx(expected, abs=0.05e-9)


def test_settle_catches_factor_of_two():
    fast = measure.settle_time(*step(2e-9), 10e-9, 300e-9, 0.4e-3)
    slow = measure.settle_time(*step(4e-9), 10e-9, 300e-9, 0.4e-3)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_settle_falling_step_same_as_rising():
    time, value = step(2e-9)
    rising = measure.settle_time(time, value, 10e-9, 300e-9, 0.4e-3)
    falling = measure.settle_time(time, -value, 10e-9, 300e-9, 0.4e-3)
    assert falling == pytest.approx(rising, rel=1e-6)


def test_settle_times_from_the_given_edge():
    time, value = step(2e-9)
    from_edge = measure.settle_time(time, value, 10e-9, 300e-9, 0.4e-3)
    from_zero = measure.settle_time(time, value, 0.0, 300e-9, 0.4e-3)
    assert from_zero == pytest.approx(from_edge + 10e-9, abs=0.01e-9)


def test_settle_late_exit_counts():
    time, value = step(2e-9)
    glitch = (time > 60e-9) & (time < 61e-9)
    value = value + np.where(glitch, 2e-3, 0.0)
    assert measure.settle_time(time, value, 10e-9, 300e-9, 0.4e-3) == pytest.approx(51e-9, abs=0.05e-9)


def test_settle_measures_against_value_at_end_not_ideal():
    time, value = step(2e-9, final=0.399)
    expected = 2e-9 * math.log(0.399 / 0.4e-3)
    assert measure.settle_time(time, value, 10e-9, 300e-9, 0.4e-3) == pytest.approx(expected, abs=0.05e-9)


def test_settle_rejects_bad_window_and_input():
    time, value = step(2e-9)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, value, 10e-9, 400e-9, 0.4e-3)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, value, 20e-9, 10e-9, 0.4e-3)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, np.full_like(value, np.nan), 10e-9, 300e-9, 0.4e-3)
    with pytest.raises(MeasurementError):
        measure.settle_time(time[::-1], value, 10e-9, 300e-9, 0.4e-3)


# Ones-fraction

PERIOD = 62.5e-9


def bitstream(bits, ready_cycle=3, settle=5e-9, points_per_cycle=100):
    """Clock high in the first half of each cycle. Each bit appears `settle` after the rising edge."""
    cycles = ready_cycle + len(bits) + 2
    time = np.arange(cycles * points_per_cycle) * PERIOD / points_per_cycle
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, 1.2, 0.0)
    ready = np.where(time >= ready_cycle * PERIOD - 10e-9, 1.2, 0.0)
    bit = np.zeros_like(time)
    for index, value in enumerate(bits):
        begin = (ready_cycle + index) * PERIOD + settle
        bit[(time >= begin) & (time < begin + PERIOD)] = 1.2 * value
    return time, bit, clock, ready


def test_ones_fraction_known_answer():
    pattern = [1, 1, 0, 1, 0, 1, 1, 0] * 16
    time, bit, clock, ready = bitstream(pattern)
    assert measure.ones_fraction(time, bit, clock, ready, 0.6, 128) == pytest.approx(80 / 128)


def test_ones_fraction_reads_after_ready_only():
    pattern = [0] * 8 + [1] * 8
    time, bit, clock, ready = bitstream(pattern, ready_cycle=3)
    late = np.where(time >= 11 * PERIOD - 10e-9, 1.2, 0.0)
    assert measure.ones_fraction(time, bit, clock, late, 0.6, 8) == 1.0
    assert measure.ones_fraction(time, bit, clock, ready, 0.6, 8) == 0.0


def test_ones_fraction_uses_falling_edge():
    # Bits change 5 ns after each rising edge, so a rising-edge read would take the previous bit
    pattern = [1, 0] * 8
    time, bit, clock, ready = bitstream(pattern)
    assert measure.ones_fraction(time, bit, clock, ready, 0.6, 1) == 1.0
    inverted_clock = 1.2 - clock
    assert measure.ones_fraction(time, bit, inverted_clock, ready, 0.6, 1) == 0.0


def test_ones_fraction_too_few_cycles_or_no_ready():
    time, bit, clock, ready = bitstream([1, 0, 1])
    with pytest.raises(MeasurementError):
        measure.ones_fraction(time, bit, clock, ready, 0.6, 128)
    with pytest.raises(MeasurementError):
        measure.ones_fraction(time, bit, clock, np.zeros_like(ready), 0.6, 2)


def test_ideal_ones_fraction_sign():
    assert measure.ideal_ones_fraction(0.25) == 0.625
    assert measure.ideal_ones_fraction(-0.25) == 0.375
    with pytest.raises(MeasurementError):
        measure.ideal_ones_fraction(1.5)


# Common mode after ready

def phases(cycles=20, ready_cycle=4, points_per_cycle=500):
    """Phase 1 high in the first half of each cycle and phase 2 in the second, 1 ns apart.

    Phase 1 falls 30.81 ns into each cycle and phase 2 62.06 ns into it, on an exact 0.125 ns grid.
    """
    index = np.arange(cycles * points_per_cycle)
    time = index * PERIOD / points_per_cycle
    position = index % points_per_cycle
    phase1 = np.where((position >= 4) & (position <= 246), 1.2, 0.0)
    phase2 = np.where((position >= 254) & (position <= 496), 1.2, 0.0)
    ready = np.where(time >= ready_cycle * PERIOD + 10e-9, 1.2, 0.0)
    return time, phase1, phase2, ready


def test_common_mode_error_known_answer():
    time, phase1, phase2, ready = phases()
    steady = np.full_like(time, 0.55)
    drifting = 0.55 + 0.03 * np.exp(-(time - 4 * PERIOD) / (3 * PERIOD)).clip(max=1)
    error = measure.common_mode_error(time, [steady, drifting], phase1, phase2, ready, 0.6, 0.55, 8)
    # The first reading is 0.5 ns before phase 1 ends in cycle 4, 30.3125 ns after the decay began
    first = 30.8125e-9 - 0.5e-9
    assert error == pytest.approx(0.03 * math.exp(-first / (3 * PERIOD)), rel=1e-3)


def test_common_mode_error_takes_worst_of_either_trace_and_sign():
    time, phase1, phase2, ready = phases()
    low = np.full_like(time, 0.55 - 0.012)
    high = np.full_like(time, 0.55 + 0.007)
    for order in ([low, high], [high, low]):
        assert measure.common_mode_error(time, order, phase1, phase2, ready, 0.6, 0.55, 8) == pytest.approx(0.012)


def test_common_mode_error_reads_only_after_ready_and_within_cycles():
    time, phase1, phase2, ready = phases(cycles=30)
    trace = np.full_like(time, 0.55)
    trace[time < 4 * PERIOD] = 0.9
    trace[time > 14 * PERIOD] = 0.7
    assert measure.common_mode_error(time, [trace], phase1, phase2, ready, 0.6, 0.55, 8) == pytest.approx(0.0, abs=1e-12)
    assert measure.common_mode_error(time, [trace], phase1, phase2, ready, 0.6, 0.55, 12) == pytest.approx(0.15)


def test_common_mode_error_reads_before_each_phase_end():
    # A kick in the last 0.35 ns of every phase 1 is past the reading point, one 2.8 ns long is not
    time, phase1, phase2, ready = phases()
    position = time % PERIOD
    late = np.where((position > 30.45e-9) & (position < 31e-9), 0.6, 0.55)
    early = np.where((position > 28e-9) & (position < 31e-9), 0.6, 0.55)
    assert measure.common_mode_error(time, [late], phase1, phase2, ready, 0.6, 0.55, 8) == pytest.approx(0.0, abs=1e-9)
    assert measure.common_mode_error(time, [early], phase1, phase2, ready, 0.6, 0.55, 8) == pytest.approx(0.05)


def test_common_mode_error_rejects_short_or_missing():
    time, phase1, phase2, ready = phases(cycles=8)
    trace = np.full_like(time, 0.55)
    with pytest.raises(MeasurementError):
        measure.common_mode_error(time, [trace], phase1, phase2, ready, 0.6, 0.55, 8)
    with pytest.raises(MeasurementError):
        measure.common_mode_error(time, [trace], phase1, phase2, np.zeros_like(ready), 0.6, 0.55, 2)
    with pytest.raises(MeasurementError):
        measure.common_mode_error(time, [], phase1, phase2, ready, 0.6, 0.55, 2)


def test_cm_command_prints_millivolts(tmp_path, capsys):
    time, phase1, phase2, ready = phases()
    first = np.full_like(time, 0.555)
    second = np.full_like(time, 0.541)
    columns = (first, second, phase1, phase2, ready)
    rows = "\n".join(" ".join(f"{t:.9e} {column[index]:.6f}" for column in columns) for index, t in enumerate(time))
    (tmp_path / "cm.txt").write_text(rows + "\n")
    (tmp_path / "run.log").write_text("supply_v = 1.2\nvcm_v = 0.55\n")
    assert measure.main(["--folder", str(tmp_path), "cm", "cm.txt"]) == 0
    assert "cm_error_mv = 9.0000" in capsys.readouterr().out
    (tmp_path / "run.log").write_text("supply_v = 1.2\n")
    assert measure.main(["--folder", str(tmp_path), "cm", "cm.txt"]) == 1


# Sampler distortion

def tone_record(third=1e-3, cycles=128, period=64, amplitude=0.0625, phase=0.4):
    angle = 2 * np.pi * np.arange(cycles) / period + phase
    return amplitude * np.sin(angle) + third * amplitude * np.sin(3 * angle + 1.1)


def test_distortion_known_third_harmonic():
    assert measure.harmonic_distortion_db(tone_record(1e-3), 64) == pytest.approx(-60.0, abs=0.01)


def test_distortion_doubling_the_harmonic_costs_six_db():
    small = measure.harmonic_distortion_db(tone_record(1e-3), 64)
    large = measure.harmonic_distortion_db(tone_record(2e-3), 64)
    assert large - small == pytest.approx(6.02, abs=0.01)


def test_distortion_sums_harmonics_and_ignores_dc():
    angle = 2 * np.pi * np.arange(128) / 64
    record = 0.1 + np.sin(angle) + 1e-3 * np.cos(2 * angle) + 1e-3 * np.sin(5 * angle)
    assert measure.harmonic_distortion_db(record, 64) == pytest.approx(10 * math.log10(2e-6), abs=0.01)
    assert measure.harmonic_distortion_db(record, 64, harmonics=4) == pytest.approx(-60.0, abs=0.01)


def test_distortion_excludes_nyquist():
    record = tone_record(1e-3) + 0.2 * (-1.0) ** np.arange(128)
    assert measure.harmonic_distortion_db(record, 64) == pytest.approx(-60.0, abs=0.01)


def test_distortion_fits_out_dac_bits_and_resonator():
    # Increments of the ideal loop, 0.25 (u - v) - 0.006 x2, with a 3rd harmonic 60 dB under the tone
    angle = 2 * np.pi * np.arange(140) / 64 + 0.3
    first = second = 0.0
    increments, bits, resonator = [], [], []
    for step in range(140):
        bit = 1.0 if second > 0 else -1.0
        increment = 0.25 * (0.5 * np.sin(angle[step]) - bit) - 0.006 * second + 0.125e-3 * np.sin(3 * angle[step])
        increments.append(increment)
        bits.append(bit)
        resonator.append(second)
        second += 0.5 * first - 0.25 * bit
        first += increment
    record, bits, resonator = (np.array(values[12:]) for values in (increments, bits, resonator))
    assert measure.harmonic_distortion_db(record, 64, regressors=(bits, resonator)) == pytest.approx(-60.0, abs=0.01)
    assert measure.harmonic_amplitudes(record, 64, regressors=(bits, resonator))[0] == pytest.approx(0.125, rel=1e-6)
    assert measure.harmonic_distortion_db(record, 64, regressors=(bits,)) > -58


def leaky_loop(leak, cycles=140):
    # The bits come from the ideal loop, as in the sampler bench, and the integrator loses `leak` of x1 each cycle
    angle = 2 * np.pi * np.arange(cycles) / 64 + 0.3
    ideal_first = ideal_second = first = second = 0.0
    increments, bits, resonator, states = [], [], [], []
    for step in range(cycles):
        bit = 1.0 if ideal_second > 0 else -1.0
        ideal_first, ideal_second = (ideal_first + 0.25 * (0.5 * np.sin(angle[step]) - bit) - 0.006 * ideal_second,
                                     ideal_second + 0.5 * ideal_first - 0.25 * bit)
        increment = 0.25 * (0.5 * np.sin(angle[step]) - bit) - 0.006 * second - leak * first
        increments.append(increment)
        bits.append(bit)
        resonator.append(second)
        states.append(first)
        second += 0.5 * first - 0.25 * bit
        first += increment
    return (np.array(values[12:140]) for values in (increments, states, bits, resonator))


def test_integrator_leak_known_answer_and_sign():
    record, states, bits, resonator = leaky_loop(8.5e-4)
    assert measure.integrator_leak(record, states, 64, regressors=(bits, resonator)) == pytest.approx(-8.5e-4, rel=1e-6)
    record, states, bits, resonator = leaky_loop(-4e-4)
    assert measure.integrator_leak(record, states, 64, regressors=(bits, resonator)) == pytest.approx(4e-4, rel=1e-6)


def test_unfitted_leak_reads_as_distortion():
    record, _, bits, resonator = leaky_loop(8.5e-4)
    assert measure.harmonic_distortion_db(record, 64, regressors=(bits, resonator)) > -70
    with pytest.raises(MeasurementError):
        measure.integrator_leak(record, np.ones(12), 64, regressors=(bits, resonator))


def test_fitted_leak_leaves_a_known_harmonic():
    record, states, bits, resonator = leaky_loop(8.5e-4)
    angle = 2 * np.pi * np.arange(12, 140) / 64 + 0.3
    # the increments carry the tone at 0.125; a 3rd harmonic 60 dB under it must read as such
    distorted = record + 0.125e-3 * np.sin(3 * angle)
    assert measure.harmonic_distortion_db(distorted, 64, regressors=(bits, resonator, states)) == pytest.approx(-60.0, abs=0.05)
    assert measure.harmonic_distortion_db(record, 64, regressors=(bits, resonator, states)) < -120


def test_distortion_rejects_bad_records():
    with pytest.raises(MeasurementError):
        measure.harmonic_distortion_db(tone_record(cycles=100), 64)
    with pytest.raises(MeasurementError):
        measure.harmonic_distortion_db(tone_record(cycles=32, period=32), 32)
    bad = tone_record()
    bad[7] = np.nan
    with pytest.raises(MeasurementError):
        measure.harmonic_distortion_db(bad, 64)
    with pytest.raises(MeasurementError):
        measure.harmonic_distortion_db(np.zeros(128) + 1e-3 * (-1.0) ** np.arange(128), 64)
    with pytest.raises(MeasurementError):
        measure.harmonic_distortion_db(tone_record(), 64, harmonics=32)
    angle = 2 * np.pi * np.arange(128) / 64
    with pytest.raises(MeasurementError):
        measure.harmonic_distortion_db(tone_record(), 64, regressors=(np.cos(3 * angle),))
    with pytest.raises(MeasurementError):
        measure.harmonic_distortion_db(tone_record(), 64, regressors=(np.ones(64),))


def integrator_waveform(steps, levels, bits, points_per_cycle=500):
    """x1 takes each step in phase 2, the second half of each cycle, and x2 each level in phase 1.

    Step and bit n belong to cycle n + 1, whose phase 1 ends at the first reading of that increment.
    """
    cycles = len(steps) + 2
    time = np.arange(cycles * points_per_cycle) * PERIOD / points_per_cycle
    position = (time % PERIOD) / PERIOD
    phase1 = np.where((position > 0.01) & (position < 0.49), 1.2, 0.0)
    first = np.zeros_like(time)
    second = np.zeros_like(time)
    dac = np.zeros_like(time)
    for cycle, (step, level, bit) in enumerate(zip(steps, levels, bits)):
        first[time >= (cycle + 1.75) * PERIOD] += step
        second[time >= (cycle + 0.6) * PERIOD] = level
        during = (time >= (cycle + 1.5) * PERIOD) & (time < (cycle + 2) * PERIOD)
        dac[during] = 1.2 * bit
    return time, first, second, dac, phase1


def test_sampler_record_reads_increments_bits_and_resonator():
    steps = [0.01, -0.02, 0.03, 0.005]
    levels = [0.1, 0.2, -0.3, 0.4]
    bits = [1, 0, 0, 1]
    time, first, second, dac, phase1 = integrator_waveform(steps, levels, bits)
    increments, read_bits, resonator = measure.sampler_record(time, first, second, dac, phase1, 0.6, 0.5 * PERIOD, 4)
    assert increments == pytest.approx(steps, abs=1e-12)
    assert list(read_bits) == [1, -1, -1, 1]
    assert resonator == pytest.approx(levels, abs=1e-12)
    with pytest.raises(MeasurementError):
        measure.sampler_record(time, first, second, dac, phase1, 0.6, 0.5 * PERIOD, 8)


def test_sampler_record_reads_after_the_settling_phase():
    # A step that is still settling when phase 2 ends is read whole at the end of the next phase 1
    steps = [0.01, -0.02, 0.03, 0.005]
    time, first, second, dac, phase1 = integrator_waveform(steps, [0.0] * 4, [1, 0, 1, 0])
    late = np.zeros_like(time)
    for cycle, step in enumerate(steps):
        late[time >= (cycle + 2.2) * PERIOD] += 0.001 * np.sign(step)
    increments, _, _ = measure.sampler_record(time, first + late, second, dac, phase1, 0.6, 0.5 * PERIOD, 4)
    assert increments == pytest.approx([step + 0.001 * np.sign(step) for step in steps], abs=1e-12)


def write_sampler_files(folder, third=1e-3, log=True):
    # the ideal loop's bits and x2 (in volts of a 0.5 V reference), with a 3rd harmonic `third` of the tone
    cycles = 129
    angle = 2 * np.pi * np.arange(cycles) / 64
    first = second = 0.0
    steps, levels, bits = [], [], []
    for step in range(cycles):
        bit = 1.0 if second > 0 else -1.0
        increment = 0.25 * (0.25 * np.sin(angle[step]) - 0.5 * bit) - 0.006 * second
        steps.append(increment + third * 0.0625 * np.sin(3 * angle[step]))
        levels.append(second)
        bits.append(1 if bit > 0 else 0)
        first, second = first + increment, second + 0.5 * first - 0.125 * bit
    time, first, second, dac, phase1 = integrator_waveform(steps, levels, bits, points_per_cycle=100)
    columns = (first, second, dac, phase1)
    rows = "\n".join(" ".join(f"{t:.12e} {column[index]:.12e}" for column in columns) for index, t in enumerate(time))
    (folder / "sampler.txt").write_text(rows + "\n")
    if log:
        (folder / "run.log").write_text("supply_v = 1.2\nrecord_start_s = 3.125e-08\ntone_cycles = 64\nrecord_cycles = 128\n")


def test_distortion_command_prints_figures(tmp_path, capsys):
    write_sampler_files(tmp_path)
    assert measure.main(["--folder", str(tmp_path), "distortion", "sampler.txt"]) == 0
    printed = capsys.readouterr().out
    assert "distortion_db = -60.000" in printed
    assert "tone_increment_mv = 62.5000" in printed


def test_distortion_command_fails_on_missing_or_garbled_input(tmp_path):
    write_sampler_files(tmp_path, log=False)
    assert measure.main(["--folder", str(tmp_path), "distortion", "sampler.txt"]) == 1
    write_sampler_files(tmp_path)
    assert measure.main(["--folder", str(tmp_path), "distortion", "missing.txt"]) == 1
    text = (tmp_path / "sampler.txt").read_text().split("\n")
    text[40] = "0.1 0.2 garbled"
    (tmp_path / "sampler.txt").write_text("\n".join(text))
    assert measure.main(["--folder", str(tmp_path), "distortion", "sampler.txt"]) == 1


# Sampling apart from transfer

def lagging_samples(fixed, peak, width, cycles=64, amplitude=0.25, full_scale=0.5):
    times = (np.arange(cycles) + 1.49) * PERIOD
    frequency = 1 / (64 * PERIOD)
    position = amplitude * np.sin(2 * np.pi * frequency * times) / full_scale
    delay = fixed + peak / (1 + (position / width) ** 2)
    return times, amplitude * np.sin(2 * np.pi * frequency * (times - delay)), frequency


def test_sampling_delay_known_answer():
    times, samples, frequency = lagging_samples(0.8e-9, 1.5e-9, 0.16)
    fixed, peak, width, left = measure.sampling_delay(times, samples, 0.25, frequency, 0.5)
    assert fixed == pytest.approx(0.8e-9, rel=0.03)
    assert peak == pytest.approx(1.5e-9, rel=0.03)
    assert width == pytest.approx(0.16, rel=0.03)
    assert left < 2e-6


def test_sampling_delay_doubles_and_keeps_its_sign():
    times, samples, frequency = lagging_samples(1.6e-9, 3.0e-9, 0.16)
    fixed, peak, _, _ = measure.sampling_delay(times, samples, 0.25, frequency, 0.5)
    assert fixed == pytest.approx(1.6e-9, rel=0.03)
    assert peak == pytest.approx(3.0e-9, rel=0.03)
    times, samples, frequency = lagging_samples(-0.5e-9, 0.0, 0.16)
    fixed, peak, _, _ = measure.sampling_delay(times, samples, 0.25, frequency, 0.5)
    assert fixed + peak == pytest.approx(-0.5e-9, rel=0.03)


def test_sampling_delay_rejects_bad_input():
    times, samples, frequency = lagging_samples(0.8e-9, 1.5e-9, 0.16)
    with pytest.raises(MeasurementError):
        measure.sampling_delay(times[:40], samples[:40], 0.25, frequency, 0.5)
    with pytest.raises(MeasurementError):
        measure.sampling_delay(times[:-1], samples, 0.25, frequency, 0.5)
    with pytest.raises(MeasurementError):
        measure.sampling_delay(times, samples, 0.0, frequency, 0.5)
    with pytest.raises(MeasurementError):
        measure.sampling_delay(times, np.zeros(64), 0.25, frequency, 0.5)
    bad = samples.copy()
    bad[9] = np.inf
    with pytest.raises(MeasurementError):
        measure.sampling_delay(times, bad, 0.25, frequency, 0.5)


def write_sampling_files(folder, log=True):
    # Cs1 holds each cycle's sample, with its 3rd harmonic 60 dB down, and the transfer adds a 5th
    # harmonic 66 dB under the increments' tone
    cycles = 65
    readings = (np.arange(cycles) + 1.49) * PERIOD
    angle = 2 * np.pi * readings / (64 * PERIOD)
    samples = 0.25 * np.sin(angle) + 0.25e-3 * np.sin(3 * angle)
    bits = (np.arange(cycles) + 1) % 2
    steps = 0.25 * samples - 0.125 * (2 * bits - 1) + 0.5e-3 * 0.0625 * np.sin(5 * angle)
    time, first, second, dac, phase1 = integrator_waveform(steps, np.zeros(cycles), bits, points_per_cycle=100)
    held = np.concatenate([[0.0], samples, [0.0]])
    across = held[np.minimum((time // PERIOD).astype(int), cycles + 1)]
    columns = (first, second, dac, phase1, across)
    rows = "\n".join(" ".join(f"{t:.12e} {column[index]:.12e}" for column in columns) for index, t in enumerate(time))
    (folder / "sampling.txt").write_text(rows + "\n")
    if log:
        (folder / "run.log").write_text("supply_v = 1.2\nrecord_start_s = 3.125e-08\ntone_cycles = 64\n"
                                        "record_cycles = 64\nlevel_fs_used = 0.5\nfull_scale_v = 0.5\n"
                                        "tone_hz_used = 250000\n")


def test_sampling_command_parts_known_answer(tmp_path, capsys):
    write_sampling_files(tmp_path)
    assert measure.main(["--folder", str(tmp_path), "sampling", "sampling.txt"]) == 0
    printed = capsys.readouterr().out
    assert f"distortion_db = {10 * math.log10(1e-6 + 0.25e-6):.3f}" in printed
    assert "sampled_distortion_db = -60.000" in printed
    assert "transfer_distortion_db = -66.021" in printed
    assert "sampled_tone_mv = 250.0000" in printed
    assert "transfer_scale = 0.25000" in printed
    assert "leak_per_cycle = " in printed


def test_sampling_command_fails_on_missing_or_garbled_input(tmp_path):
    write_sampling_files(tmp_path, log=False)
    assert measure.main(["--folder", str(tmp_path), "sampling", "sampling.txt"]) == 1
    write_sampling_files(tmp_path)
    assert measure.main(["--folder", str(tmp_path), "sampling", "missing.txt"]) == 1
    text = (tmp_path / "sampling.txt").read_text().split("\n")
    text[50] = " ".join(text[50].split()[:8])
    (tmp_path / "sampling.txt").write_text("\n".join(text))
    assert measure.main(["--folder", str(tmp_path), "sampling", "sampling.txt"]) == 1


# SNDR

def tone_with_noise(noise_rms, length=1 << 14, rate=16e6, amplitude=0.5, seed=7):
    resolution = rate / length
    tone = 37 * resolution
    time = np.arange(length) / rate
    noise = np.random.default_rng(seed).normal(0, noise_rms, length)
    return amplitude * np.sin(2 * np.pi * tone * time) + noise, rate, tone


def expected_sndr(noise_rms, rate=16e6, band=250e3, amplitude=0.5):
    return 10 * math.log10((amplitude ** 2 / 2) / (noise_rms ** 2 * band / (rate / 2)))


def test_sndr_white_noise_known_answer():
    samples, rate, tone = tone_with_noise(1e-3)
    assert measure.sndr_db(samples, rate, 250e3, tone) == pytest.approx(expected_sndr(1e-3), abs=0.6)


def test_sndr_noise_doubling_costs_six_db():
    quiet = measure.sndr_db(*tone_with_noise(1e-3)[:2], 250e3, tone_with_noise(1e-3)[2])
    loud = measure.sndr_db(*tone_with_noise(2e-3)[:2], 250e3, tone_with_noise(2e-3)[2])
    assert quiet - loud == pytest.approx(6.02, abs=0.6)


def test_sndr_counts_in_band_distortion():
    samples, rate, tone = tone_with_noise(1e-4)
    time = np.arange(len(samples)) / rate
    distorted = samples + 5e-3 * np.sin(2 * np.pi * 3 * tone * time)
    assert measure.sndr_db(distorted, rate, 250e3, tone) == pytest.approx(20 * math.log10(0.5 / 5e-3), abs=0.5)


def test_sndr_rejects_bad_input():
    samples, rate, tone = tone_with_noise(1e-3)
    with pytest.raises(MeasurementError):
        measure.sndr_db(samples[:10], rate, 250e3, tone)
    with pytest.raises(MeasurementError):
        measure.sndr_db(samples, rate, 250e3, 300e3)
    bad = samples.copy()
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.sndr_db(bad, rate, 250e3, tone)


# Files from the benches

def test_read_wrdata_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0\n 1e-9 2.0\n 2e-9 3.0\n")
    time, (value,) = measure.read_wrdata(good, 1)
    assert list(value) == [1.0, 2.0, 3.0]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0\n 1e-9 nonsense\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(garbled, 1)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(good, 2)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "missing.txt", 1)


def test_ones_command_prints_both_figures(tmp_path, capsys):
    pattern = ([1] * 5 + [0] * 3) * 16
    time, bit, clock, ready = bitstream(pattern)
    rows = "\n".join(f"{t:.6e} {b:.4f} {t:.6e} {c:.4f} {t:.6e} {r:.4f}" for t, b, c, r in zip(time, bit, clock, ready))
    (tmp_path / "bits.txt").write_text(rows + "\n")
    (tmp_path / "run.log").write_text("supply_v = 1.2\nvin_fs_used = 0.25\n")
    assert measure.main(["--folder", str(tmp_path), "ones", "bits.txt"]) == 0
    printed = capsys.readouterr().out
    assert "ones_fraction = 0.625000" in printed
    assert "ones_error = 0.000000" in printed


def test_ones_command_fails_without_log(tmp_path):
    (tmp_path / "bits.txt").write_text("0 0 0 0 0 0\n1 1 1 1 1 1\n")
    assert measure.main(["--folder", str(tmp_path), "ones", "bits.txt"]) == 1
