import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from maasigmadelta import model

LENGTH = 2 ** 16


def scaled_capacitors(parameters, factor):
    """Every capacitor scaled alike: the loop's ratios stay, kT/C scales by 1 / factor."""
    names = ["sampling1_f", "resonator_f", "integrating1_f", "sampling2a_f", "sampling2b_f", "integrating2_f"]
    return replace(parameters, **{name: getattr(parameters, name) * factor for name in names})


def ntf_inband(parameters, bits, x2):
    """In-band quantisation noise that the linearised loop predicts, with the quantiser's gain and error
    power taken from the run itself."""
    first, second = model.integrators(parameters)
    gain = np.dot(bits, x2) / np.dot(x2, x2)
    error = bits - gain * x2
    frequency = np.linspace(0, model.BAND_HZ, 20001)[1:]
    delay = np.exp(-2j * np.pi * frequency / model.CLOCK_HZ)
    (input_weight, resonator_weight), (second_weight, dac_weight) = first.weights, second.weights
    first_path = delay / (1 - first.pole * delay)
    second_path = delay / (1 - second.pole * delay)
    loop = resonator_weight * second_weight * first_path * second_path
    denominator = 1 + loop + gain * (input_weight * second_weight * first_path * second_path + dac_weight * second_path)
    ntf = np.abs((1 + loop) / denominator) ** 2
    return error.var() * 2 / model.CLOCK_HZ * ntf.sum() * (frequency[1] - frequency[0])


# Known answers of the ideal loop

def test_ideal_loop_follows_the_difference_equations():
    generator = np.random.default_rng(7)
    inputs = np.clip(0.4 * np.sin(np.arange(500) / 9) + 0.05 * generator.standard_normal(500), -1, 1)
    result = model.simulate(model.ideal(), inputs, noise=False)
    x1 = x2 = 0.0
    for n, u in enumerate(inputs):
        v = 1.0 if x2 > 0 else -1.0
        assert result.bits[n] == v
        assert result.x1[n] == pytest.approx(x1, abs=1e-12)
        assert result.x2[n] == pytest.approx(x2, abs=1e-12)
        x1, x2 = x1 + 0.25 * (u - v) - 0.006 * x2, x2 + 0.5 * x1 - 0.25 * v


def test_forced_bits_open_the_loop():
    inputs = np.full(64, 0.3)
    bits = np.tile([1.0, -1.0], 32)
    result = model.simulate(model.ideal(), inputs, noise=False, bits=bits)
    assert np.array_equal(result.bits, bits)
    assert result.x1[1] == pytest.approx(0.25 * (0.3 - 1))
    assert result.x2[1] == pytest.approx(-0.25)
    assert result.x2[2] == pytest.approx(-0.25 + 0.5 * 0.25 * (0.3 - 1) + 0.25)


def test_ideal_sqnr_with_and_without_the_resonator():
    """About 58 dB with the resonator and 54 to 55.5 dB without, at -6 dBFS (2^16 samples)."""
    for tone_bin in (257, 513):
        inputs = model.tone(0.5, tone_bin, LENGTH)
        with_resonator = model.sndr_db(model.simulate(model.ideal(), inputs, noise=False).bits, tone_bin)
        plain = model.sndr_db(model.simulate(replace(model.ideal(), resonator_f=0.0), inputs, noise=False).bits, tone_bin)
        assert 57.5 < with_resonator < 59.5
        assert 54.0 < plain < 55.8
        assert with_resonator - plain > 2.5


def test_inband_quantisation_noise_follows_the_ntf():
    for tone_bin in (129, 257, 513, 769):
        result = model.simulate(model.ideal(), model.tone(0.5, tone_bin, LENGTH), noise=False)
        measured = model.inband_noise(result.bits, tone_bin)
        predicted = ntf_inband(model.ideal(), result.bits, result.x2[:LENGTH])
        assert abs(10 * math.log10(measured / predicted)) < 1.0


# Finite gain

def test_gain_of_40_db_makes_the_leaky_integrator():
    """With A = 100 the pole is 1 - (Cs/Ci) / (1 + A + Cs/Ci), the gain A (Cs1/Ci) / (1 + A + Cs/Ci), and the
    DC gain A Cs1 / Cs, where Cs is every capacitor on the summing node."""
    parameters = replace(model.ideal(), gain1=100.0, gain2=100.0)
    first, second = model.integrators(parameters)
    assert first.pole == pytest.approx(1 - 0.256 / 101.256, abs=1e-9)
    assert first.weights[0] == pytest.approx(0.25 * 100 / 101.256, abs=1e-9)
    assert second.pole == pytest.approx(1 - 0.75 / 101.75, abs=1e-9)
    state = 0.0
    for _ in range(20000):
        state = first.pole * state + first.weights[0] * 1.0
    assert state == pytest.approx(100 * 0.5 / 0.512, rel=1e-6)


def test_gain_of_40_db_costs_what_the_leaky_ntf_predicts():
    tone_bin = 257
    inputs = model.tone(0.5, tone_bin, LENGTH)
    costs = []
    for parameters in (model.ideal(), replace(model.ideal(), gain1=100.0, gain2=100.0)):
        result = model.simulate(parameters, inputs, noise=False)
        costs.append((model.inband_noise(result.bits, tone_bin), ntf_inband(parameters, result.bits, result.x2[:LENGTH])))
    measured = 10 * math.log10(costs[1][0] / costs[0][0])
    predicted = 10 * math.log10(costs[1][1] / costs[0][1])
    assert abs(measured - predicted) < 0.5


# Gain that falls with output swing

def test_incremental_gain_is_the_slope_of_the_static_transfer():
    curve = model.StaticGain(1000.0, 2.0)
    for output in (-0.3, -0.1, 0.0, 0.2, 0.34):
        step = 1e-6
        slope = 2 * step / (curve.input_for(output + step) - curve.input_for(output - step))
        assert curve.incremental(output) == pytest.approx(slope, rel=1e-6)
    # about A0 (1 - 3 a x^2) for a small swing
    assert curve.incremental(0.05) == pytest.approx(1000 * (1 - 3 * 2.0 * 0.05 ** 2), rel=1e-3)
    assert curve.input_for(0.3) == pytest.approx(0.3 / (1000 * (1 - 2.0 * 0.09)))
    assert curve.reach == pytest.approx(1 / math.sqrt(2.0))
    assert curve.scaled(0.5).input_for(0.6) == pytest.approx(curve.input_for(0.3) / 0.5)


@pytest.mark.parametrize("outputs", [(0.0, 0.34, -0.34), (0.0, 0.1, -0.34, 0.25)])
@pytest.mark.parametrize("gain, curvature", [(900.0, 1.5), (1200.0, -0.4), (500.0, 0.0)])
def test_gain_curve_fit_recovers_a_known_curve(outputs, gain, curvature):
    gains = model.StaticGain(gain, curvature).incremental(np.array(outputs))
    found = model.fit_static_gain(outputs, gains)
    assert found.gain == pytest.approx(gain, rel=1e-6)
    assert found.curvature == pytest.approx(curvature, rel=1e-5, abs=1e-6)


def test_gain_curve_of_three_held_points():
    """60 dB at zero output and 57 dB at +-0.34 V: a from (1 - u)^2 = r (1 + u), u = a h^2."""
    ratio = 10 ** (-3 / 20)
    square = ((2 + ratio) - math.sqrt(ratio ** 2 + 8 * ratio)) / 2
    found = model.fit_static_gain([0.0, 0.34, -0.34], [1000.0, 1000 * ratio, 1000 * ratio])
    assert found.gain == pytest.approx(1000.0, rel=1e-9)
    assert found.curvature == pytest.approx(square / 0.34 ** 2, rel=1e-6)
    assert found.curvature == pytest.approx(1.0, abs=0.12)


@pytest.mark.parametrize("outputs, gains, message", [
    ([0.0, 0.34, -0.34], [1000.0, math.nan, 900.0], "finite"),
    ([0.0, 0.34, -0.34], [1000.0, -900.0, 900.0], "positive"),
    ([0.0, 0.34], [1000.0, 900.0, 900.0], "one gain for each"),
    ([0.34, -0.34, 0.34], [900.0, 900.0, 900.0], "two magnitudes"),
    ([0.0, 0.34, -0.34], ["high", 900.0, 900.0], "numbers"),
    ([0.0, 0.34, -0.34], [1000.0, 1e-6, 1e-6], "no curve"),
])
def test_gain_curve_fit_refuses_bad_points(outputs, gains, message):
    with pytest.raises(model.ModelError, match=message):
        model.fit_static_gain(outputs, gains)


def test_static_gain_refuses_bad_values():
    with pytest.raises(model.ModelError):
        model.StaticGain(0.0, 1.0)
    with pytest.raises(model.ModelError):
        model.StaticGain(1000.0, math.inf)


def test_curved_integrator_settles_on_the_static_transfer():
    """DC input u: at rest S g(y) = Cs u, so with one sampling capacitor y / (A0 (1 - a y^2)) = u."""
    gain, curvature, reference = 20.0, 1.0, 0.5
    stage = model.Integrator.build((0.25,), 1.0, 0.0, gain, math.inf, math.inf, 28e-9, reference, curvature)
    for level in (0.05, -0.08):
        state = 0.0
        for _ in range(3000):
            state = stage.transfer(state, (level,))
        # in volts: a u y^2 A0 + y - A0 u = 0
        volts = level * reference
        expected = (-1 + math.sqrt(1 + 4 * curvature * gain ** 2 * volts ** 2)) / (2 * curvature * gain * volts)
        assert state * reference == pytest.approx(expected, rel=1e-9)
        assert abs(state * reference) < abs(gain * volts) * 0.9


def test_third_harmonic_of_a_curved_integrator():
    """A slow sine through an integrator whose OTA has the static gain A0 (1 - a y^2).

    Far below the leak's corner the output follows y = A0 u (1 - a y^2), about A0 u - a (A0 u)^3, so a
    sine of output amplitude Y carries a third harmonic of a Y^3 / 4 in phase with sin(3 wt).
    """
    gain, curvature, amplitude, period = 20.0, 0.2, 0.1, 16384
    stage = model.Integrator.build((1.0,), 1.0, 0.0, gain, math.inf, math.inf, 28e-9, 1.0, curvature)
    inputs = amplitude / gain * np.sin(2 * np.pi * np.arange(3 * period) / period)
    states = np.zeros(len(inputs) + 1)
    for n, level in enumerate(inputs):
        states[n + 1] = stage.transfer(states[n], (level,))
    record = states[1 + period:1 + 3 * period]
    spectrum = np.fft.rfft(record) * 2 / len(record)
    assert -spectrum[2].imag == pytest.approx(amplitude, rel=0.01)
    assert -spectrum[6].imag == pytest.approx(curvature * amplitude ** 3 / 4, rel=0.03)
    flat = model.Integrator.build((1.0,), 1.0, 0.0, gain, math.inf, math.inf, 28e-9, 1.0)
    assert flat.transfer(0.05, (0.001,)) == pytest.approx(flat.pole * 0.05 + flat.weights[0] * 0.001, abs=1e-15)


def test_curved_integrator_refuses_a_state_beyond_its_reach():
    stage = model.Integrator.build((0.25,), 1.0, 0.0, 100.0, math.inf, math.inf, 28e-9, 0.5, 4.0)
    with pytest.raises(model.ModelError, match="reach"):
        stage.transfer(1.01, (0.0,))


def test_curved_gain_lowers_the_loop_sndr_only_a_little():
    """A gain that halves at 0.34 V in both OTAs costs the ideal loop under 1.5 dB at -6 dBFS."""
    tone_bin = 257
    inputs = model.tone(0.5, tone_bin, LENGTH)
    flat = replace(model.ideal(), gain1=1000.0, gain2=1000.0)
    curved = replace(flat, curvature1_v2=1.8, curvature2_v2=1.8)
    first, _ = model.integrators(curved)
    assert first.amplifier.incremental(0.34 / 0.5) / 1000 == pytest.approx(0.5, abs=0.06)
    plain = model.sndr_db(model.simulate(flat, inputs, noise=False).bits, tone_bin)
    bent = model.simulate(curved, inputs, noise=False)
    assert np.max(np.abs(bent.x1)) * 0.5 < first.amplifier.reach * 0.5
    assert abs(plain - model.sndr_db(bent.bits, tone_bin)) < 1.5


# Settling

def test_settling_is_linear_for_small_steps_and_slews_for_large():
    stage = model.Integrator(pole=1.0, weights=(0.25,), tau_s=1e-9, slew=0.1 / 1e-9, window_s=3e-9)
    assert stage.settle(0.0, 0.05) == pytest.approx(0.05 * (1 - math.exp(-3)))
    assert stage.settle(0.0, -0.05) == pytest.approx(-0.05 * (1 - math.exp(-3)))
    assert stage.settle(0.0, 1.0) == pytest.approx(0.3)
    assert stage.settle(0.0, -1.0) == pytest.approx(-0.3)
    # slews for 1 ns, then decays for 2 ns from 0.1 short of the target
    assert stage.settle(0.0, 0.2) == pytest.approx(0.2 - 0.1 * math.exp(-2))


def test_finite_bandwidth_leaves_a_settling_error():
    parameters = replace(model.ideal(), gbw1_hz=20e6, gbw2_hz=20e6, slew1_v_s=1e9, slew2_v_s=1e9)
    first, _ = model.integrators(parameters)
    assert first.tau_s == pytest.approx(1 / (2 * math.pi * (2 / 2.512) * 20e6))
    inputs = model.tone(0.5, 1, 64)
    ideal = model.simulate(model.ideal(), inputs, noise=False)
    slow = model.simulate(parameters, inputs, noise=False, bits=ideal.bits)
    assert 1e-3 < np.max(np.abs(slow.x1 - ideal.x1)) < 0.2


# Noise

def test_doubling_ktc_power_raises_the_floor_by_3_db():
    """kT/C made to dominate by shrinking every capacitor alike, then doubled by halving them."""
    tone_bin = 257
    inputs = model.tone(0.5, tone_bin, LENGTH)
    floors = []
    for factor in (2e-3, 1e-3):
        parameters = scaled_capacitors(model.ideal(), factor)
        floors.append(model.inband_noise(model.simulate(parameters, inputs, seed=3).bits, tone_bin))
    assert 10 * math.log10(floors[1] / floors[0]) == pytest.approx(3.0, abs=0.3)


def test_flicker_sequence_has_the_asked_density():
    generator = np.random.default_rng(5)
    coefficient = 1e-10
    length = 2 ** 16
    sequence = model.flicker_sequence(coefficient, length, model.CLOCK_HZ, generator)
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / (length * model.CLOCK_HZ)
    frequency = np.fft.rfftfreq(length, 1 / model.CLOCK_HZ)
    for low, high in ((1e3, 1e4), (1e5, 1e6)):
        band = (frequency >= low) & (frequency < high)
        power = spectrum[band].sum() * (frequency[1] - frequency[0])
        assert power == pytest.approx(coefficient * math.log(high / low), rel=0.15)


def test_noise_is_seeded():
    parameters = scaled_capacitors(model.ideal(), 1e-2)
    inputs = model.tone(0.5, 33, 2048)
    first = model.simulate(parameters, inputs, seed=4).bits
    assert np.array_equal(first, model.simulate(parameters, inputs, seed=4).bits)
    assert not np.array_equal(first, model.simulate(parameters, inputs, seed=5).bits)


def test_comparator_offset_shifts_x2_and_not_the_bits():
    """The loop takes up a comparator offset of 0.2 V (0.4 of the reference) in x2."""
    inputs = np.full(4096, 0.25)
    centred = model.simulate(model.ideal(), inputs, noise=False)
    shifted = model.simulate(replace(model.ideal(), comparator_offset_v=0.2), inputs, noise=False)
    assert centred.bits.mean() == pytest.approx(0.25, abs=0.01)
    assert shifted.bits.mean() == pytest.approx(0.25, abs=0.01)
    assert shifted.x2.mean() - centred.x2.mean() == pytest.approx(-0.4, abs=0.05)


# Parameter files

def stored(tmp_path, **changes):
    data = asdict(model.ideal())
    data.update(gain1=1000.0, gain2=800.0, curvature1_v2=1.2, curvature2_v2=0.9, gbw1_hz=150e6, gbw2_hz=100e6, slew1_v_s=2e8, slew2_v_s=1e8)
    data.update(changes)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def test_parameter_file_round_trip(tmp_path):
    parameters = model.Parameters.load(stored(tmp_path))
    parameters.save(tmp_path / "again.json")
    assert model.Parameters.load(tmp_path / "again.json") == parameters
    assert parameters.gain2 == 800.0
    assert parameters.curvature1_v2 == 1.2


@pytest.mark.parametrize("changes, message", [
    ({"gain1": "high"}, "not a finite number"),
    ({"curvature2_v2": math.inf}, "not a finite number"),
    ({"gbw1_hz": -1.0}, "must be positive"),
    ({"flicker_v2": -1e-12}, "must not be negative"),
    ({"extra": 1.0}, "unknown"),
    ({"corner": 3}, "corner must be a name"),
])
def test_bad_parameter_file_fails(tmp_path, changes, message):
    with pytest.raises(model.ModelError, match=message):
        model.Parameters.load(stored(tmp_path, **changes))


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.Parameters.load(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "slow", "gain1": ')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.Parameters.load(path)
    data = asdict(model.ideal())
    del data["transfer_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="transfer_s"):
        model.Parameters.load(path)
    data = asdict(model.ideal())
    del data["curvature1_v2"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="curvature1_v2"):
        model.Parameters.load(path)


def test_command_line_fails_on_a_bad_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "absent.json")]) == 1
    assert "no parameter file" in capsys.readouterr().err
    assert model.main([str(stored(tmp_path)), "--length", "4096", "--bin", "33"]) == 0
    assert "sndr_db = " in capsys.readouterr().out


def test_bad_inputs_fail():
    with pytest.raises(model.ModelError):
        model.simulate(model.ideal(), [0.1, math.nan])
    with pytest.raises(model.ModelError):
        model.simulate(model.ideal(), [0.1, 0.2], bits=[1, 0])
    with pytest.raises(model.ModelError):
        model.tone(0.5, 40, 64)
