import pytest

from maasigmadelta import network_bench
from maasigmadelta.model_bench import BenchError


def test_error_is_the_worst_limited_coefficient():
    plan = network_bench.PLAN["int1_network"]
    values = {"sampling_a": 0.2505, "sampling_b": 0.2490, "resonator_a": 0.0065, "resonator_b": 0.006}
    assert network_bench.coefficient_error(values, plan) == pytest.approx(0.4)


def test_one_missing_unit_of_sixteen_breaks_the_row():
    plan = network_bench.PLAN["int1_network"]
    values = {"sampling_a": 4 / 15, "sampling_b": 0.25, "resonator_a": 0.006, "resonator_b": 0.006}
    assert network_bench.coefficient_error(values, plan) > 1


def test_second_network_judges_both_paths():
    plan = network_bench.PLAN["int2_network"]
    values = {"sampling_a": 0.5, "sampling_b": 0.5, "dac_a": 0.25, "dac_b": 0.2475}
    assert network_bench.coefficient_error(values, plan) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        network_bench.coefficient_error({}, {"resonator_a": 0.006})


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert network_bench.main(["int1_network"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert network_bench.main(["int3_network"]) == 2
