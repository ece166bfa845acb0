import math

import numpy as np
import pytest

from maasigmadelta import model
from maasigmadelta import model_bench as bench

def units(name, top, bottom, count, side="9.1u"):
    return "".join(f"{name}{index} {top} {bottom} cap_cmim w={side} l={side}\n" for index in range(1, count + 1))


# Two networks drawn in units, as the schematic writes them
NETLIST = (
    "* two networks\n.subckt int1_network inp inn suma sumb x1p x1n vdd vss\n"
    + units("XCsa", "ta", "ba", 4) + units("XCsb", "tb", "bb", 4)
    + "XCra tra bra cap_cmim w=2.8u l=2.8u\nXCrb trb brb cap_cmim w=2.8u\n+ l=2.8u\n"
    + units("XCia", "suma", "x1p", 16) + units("XCib", "sumb", "x1n", 16)
    + "XSina ba inp ph1d ph1db vdd vss tgate wn=96u wp=192u\n.ends int1_network\n"
    + ".subckt int2_network x1p x1n suma sumb x2p x2n vdd vss\n"
    + units("XCsxa", "ta", "ba", 4) + units("XCsxb", "tb", "bb", 4)
    + units("XCsda", "ta", "da", 2) + units("XCsdb", "tb", "db", 2)
    + units("XCia", "suma", "x2p", 8) + units("XCib", "sumb", "x2n", 8)
    + ".ends int2_network\n")

# The first network as Magic writes it: devices renumbered, plates in either order, wiring as C lines,
# a ring of shorted dummies and one unit of Ci1 left with its top plate on a net of its own
EXTRACTED = (
    "* int1_network, extracted by Magic\n.subckt int1_network inp inn suma sumb x1p x1n vdd vss\n"
    + "".join(f"X{index} ta ba cap_cmim l=9.1u w=9.1u\n" for index in range(4))
    + "".join(f"X{index} bb tb cap_cmim l=9.1u w=9.1u\n" for index in range(4, 8))
    + "X8 tra bra cap_cmim l=2.8u w=2.8u\nX9 trb brb cap_cmim l=2.8u w=2.8u\n"
    + "".join(f"X{index} suma x1p cap_cmim l=9.1u w=9.1u\n" for index in range(10, 25))
    + "X25 a_120_34# x1p cap_cmim l=9.1u w=9.1u\n"
    + "".join(f"X{index} sumb x1n cap_cmim l=9.1u w=9.1u\n" for index in range(26, 42))
    + "".join(f"X{index} vss vss cap_cmim l=9.1u w=9.1u\n" for index in range(42, 60))
    + "X60 ba inp ph1d vss sg13_lv_nmos w=96u l=0.13u ng=48\n"
    + "Cw0 suma vss 1.5e-15\nCw1 x1p suma 2.5e-16\nCw2 sumb vss 1.75f\nCw3 ta vss 3e-15\n"
    + ".ends int1_network\n")


def test_network_units_by_role():
    sizes, wires = bench.network_capacitors(NETLIST)
    unit, small = (9.1e-6, 9.1e-6), (2.8e-6, 2.8e-6)
    assert [len(side) for side in sizes["sampling1"]] == [4, 4]
    assert [len(side) for side in sizes["integrating1"]] == [16, 16]
    assert sizes["resonator"] == ([small], [small])
    assert [len(side) for side in sizes["sampling2b"]] == [2, 2]
    assert [len(side) for side in sizes["integrating2"]] == [8, 8]
    assert all(size == pytest.approx(unit) for side in sizes["integrating2"] for size in side)
    assert wires == {"parasitic1": [0.0, 0.0], "parasitic2": [0.0, 0.0]}


def test_renamed_network_read_by_its_nets():
    sizes, wiring, stray = bench.cell_capacitors(EXTRACTED, "int1_network")
    assert [len(side) for side in sizes["sampling1"]] == [4, 4]
    assert [len(side) for side in sizes["integrating1"]] == [15, 16]
    assert wiring["suma"] == pytest.approx(1.75e-15) and wiring["sumb"] == pytest.approx(1.75e-15)
    assert stray == 1


def test_network_without_a_role_fails():
    with pytest.raises(bench.BenchError, match="no cap_cmim between trb and brb"):
        bench.cell_capacitors(NETLIST.replace("XCrb trb brb", "XCrb trb x1n"), "int1_network")
    with pytest.raises(bench.BenchError, match="no subcircuit int2_network"):
        bench.network_capacitors(NETLIST.split(".subckt int2_network")[0])
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.network_capacitors(NETLIST.replace(".ends int2_network", ""))


def test_spice_numbers():
    assert bench._value("18.2u") == pytest.approx(18.2e-6)
    assert bench._value("15f") == pytest.approx(15e-15)
    assert bench._value("1meg") == pytest.approx(1e6)
    assert bench._value("2.5e-3") == pytest.approx(2.5e-3)
    with pytest.raises(bench.BenchError):
        bench._value("wide")


def test_noise_fit_finds_white_and_flicker():
    frequency = np.logspace(3, 9, 61)
    gain = np.full_like(frequency, 1.25)
    white, flicker = 4e-17, 1e-10
    output = gain * np.sqrt(flicker / frequency + white)
    found_white, found_flicker = bench.noise_fit(frequency, gain, output, 20e6)
    assert found_white == pytest.approx(white, rel=1e-3)
    assert found_flicker == pytest.approx(flicker, rel=1e-3)
    with pytest.raises(bench.BenchError, match="too few"):
        bench.noise_fit(frequency, gain, output, 2e3)


def test_drive_figures_of_a_tanh_stage():
    half_input = np.linspace(-0.3, 0.3, 61)
    largest, per_volt = 160e-6, 1.2e-3
    # per_volt against the differential input, which is twice the swept half
    current = -largest * np.tanh(2 * half_input * per_volt / largest)
    found_largest, found_slope = bench.drive_figures((half_input, current))
    assert found_largest == pytest.approx(largest * math.tanh(0.6 * per_volt / largest), rel=1e-6)
    assert found_slope == pytest.approx(per_volt, rel=0.01)
    assert bench.drive_figures((half_input[::-1], current[::-1]))[0] == pytest.approx(found_largest)
    with pytest.raises(bench.BenchError):
        bench.drive_figures((half_input[half_input > 0], current[half_input > 0]))


def square(time, start, width, period):
    return np.where(((time - start) % period) < width, 1.0, 0.0)


def test_transfer_window_is_the_shortest_dac_to_phase_2_end():
    time = np.arange(0, 400e-9, 0.05e-9)
    phase2 = square(time, 32e-9, 30e-9, 62.5e-9)
    dac_positive = square(time, 34e-9, 28e-9, 125e-9)
    dac_negative = square(time, 97e-9, 27e-9, 125e-9)
    window = bench.transfer_window(time, phase2, dac_positive, dac_negative, 0.5, 20e-9)
    assert window == pytest.approx(124.5e-9 - 97e-9, abs=0.1e-9)
    with pytest.raises(bench.BenchError):
        bench.transfer_window(time, phase2 * 0, dac_positive, dac_negative, 0.5, 20e-9)


def test_transistor_states_read_at_phase_2_edges():
    period = bench.PERIOD_S
    cycles = bench.RESET_CYCLES + bench.COMPARED_CYCLES + 1
    time = np.arange(0, cycles * period, 0.1e-9)
    phase2 = square(time, period / 2 + 1e-9, period / 2 - 2e-9, period)
    step = np.floor((time - period / 2) / period)
    x1 = 0.001 * np.maximum(step - bench.RESET_CYCLES + 1, 0) + 0.007
    x2 = np.full_like(time, -0.003)
    start, values = bench.transistor_states(time, x1, x2, phase2, 0.5)
    assert start == pytest.approx((0.008, -0.003))
    assert len(values) == bench.COMPARED_CYCLES
    assert values[0] == pytest.approx(0.008)
    assert values[5] == pytest.approx(0.013)
    with pytest.raises(bench.BenchError, match="phase-2 ends"):
        bench.transistor_states(time[time < 30 * period], x1[time < 30 * period], x2[time < 30 * period],
                                phase2[time < 30 * period], 0.5)


def test_drive_include_sets_each_bit_in_its_phase_1():
    text = bench.drive_include([1, -1, 1], 1.2)
    lines = text.splitlines()
    assert lines[0].startswith(".param level_fs=0.5 tone=250000")
    change = bench.RESET_CYCLES * bench.PERIOD_S + 8e-9
    assert f"+ {change:.6e} 0.0000" in lines
    assert f"+ {change + 0.1e-9:.6e} 1.2000" in lines
    assert f"+ {change + bench.PERIOD_S + 0.1e-9:.6e} 0.0000" in lines
    assert lines[-1] == "+ )"


def test_deck_drops_listed_cells_inlines_bodies_and_makes_includes_absolute():
    source = bench.ROOT / "bench/ota_ac.sp"
    text = bench.deck(source, "/run/header.spice", "/run/cells.spice", [(".param noise_run=0\n", ".param noise_run=1\n")])
    assert "ota_core.spice" not in text and "bias.spice" not in text
    assert "ota_ac.inc" not in text and "tran 0.2n $&const.tend" in text
    assert ".param noise_run=1\n" in text and ".param noise_run=0" not in text
    assert "Xbias pd ib ib_second vdd 0 bias" in text
    assert text.splitlines()[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    integrator = bench.deck(bench.ROOT / "bench/model/integrator.sp", "h", "n")
    assert f".include {bench.ROOT / 'spice/modulator.spice'}" in integrator
    assert ".include drive.inc" in integrator
    with pytest.raises(bench.BenchError, match="expected one line"):
        bench.deck(source, "h", "n", [("no such line\n", "x\n")])


def test_drive_decks_take_the_bias_cell_outputs():
    first, second = (bench.deck(decks[1], "h", "n") for decks in (bench.FIRST_OTA, bench.SECOND_OTA))
    assert "Xbias pd ib ib_second vdd 0 bias" in first
    assert "Xbias pd ib_first ib vdd 0 bias" in second
    for text in (first, second):
        assert "Iref" not in text and "ota_drive.inc" not in text and "wrdata ota_drive.txt drive" in text


def test_second_ota_gets_its_own_load():
    sizes, _ = bench.network_capacitors(NETLIST)
    line = bench.second_load(sizes)
    assert line == ".param side_integrating=25.74u side_sampling=18.2u side_resonator=12.87u side_load=2.8u"
    body = (bench.ROOT / "bench/ota_ac.inc").read_text()
    old = bench.load_line(body)
    text = bench.deck(bench.SECOND_OTA[0], "h", "n", [(old + "\n", line + "\n")])
    assert text.count(line) == 1 and old not in text
    assert "Xbias pd ib_first ib vdd 0 bias" in text
    assert "Xcomparator outp outn 0 0 q qb vdd 0 comparator" in text and "comparator.spice" not in text
    with pytest.raises(bench.BenchError, match="load sides 0 times"):
        bench.load_line(body.replace(".param side_", "* "))


def test_equivalent_side_of_a_role():
    sizes, _ = bench.network_capacitors(NETLIST)
    assert bench.equivalent_side(sizes, "integrating1") == pytest.approx(36.4e-6)
    uneven = {"sampling1": ([(9.1e-6, 9.1e-6)] * 4, [(9.1e-6, 9.1e-6)] * 2)}
    assert bench.equivalent_side(uneven, "sampling1") == pytest.approx(9.1e-6 * math.sqrt(3))
    with pytest.raises(bench.BenchError, match="no units"):
        bench.equivalent_side(sizes, "absent")
    with pytest.raises(bench.BenchError, match="no units"):
        bench.equivalent_side({"resonator": ([(2.8e-6, 2.8e-6)], [])}, "resonator")


def test_held_outputs_of_the_ota_deck():
    text = (bench.ROOT / "bench/ota_ac.inc").read_text()
    assert bench.held_outputs(text) == pytest.approx((0.0, 0.34, -0.34))
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.held_outputs(text.replace("let half =", "let whole ="))
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.held_outputs(text + "\nlet half = 0.2\n")


def test_gain_curve_from_printed_gains():
    outputs = (0.0, 0.34, -0.34)
    gains_db = 20 * np.log10(model.StaticGain(1000.0, 1.2).incremental(np.array(outputs)))
    curve = bench.gain_curve(outputs, list(gains_db))
    assert curve.gain == pytest.approx(1000.0, rel=1e-6)
    assert curve.curvature == pytest.approx(1.2, rel=1e-5)
    with pytest.raises(bench.BenchError, match="2 gains printed for 3"):
        bench.gain_curve(outputs, list(gains_db[:2]))
    with pytest.raises(model.ModelError):
        bench.gain_curve(outputs, [60.0, math.nan, 57.0])


def test_printed_values_and_missing_ones():
    log = "gain_db = 6.14e+01\nnoise\ngbw_mhz             =  1.634225e+02\ngain_db = 5.79e+01\n"
    assert bench.printed(log, "gain_db") == [61.4, 57.9]
    assert bench.printed(log, "gbw_mhz") == [163.4225]
    with pytest.raises(bench.BenchError, match="offset"):
        bench.printed(log, "offset_mv")
