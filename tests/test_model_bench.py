import numpy as np
import pytest

from measure import model_bench, products, sweep
from measure.model_bench import ModelBenchError
from model import multipath

PARAMETERS = {"series": [6e-3, 30e-3, 20e-3, -10e-3], "output_ohm": 540.0, "amplitude_v": 0.13,
              "duty_error_s": 2e-12, "on_edge_s": 40e-12, "off_edge_s": 30e-12, "gate_dc_v": 0.67}


def test_lostart_figures_become_duty_error_and_ramp_widths():
    timing = model_bench.lo_timing({"duty_min_pct": 33.4, "duty_max_pct": 33.6, "out_fall_ps": 32.0,
                                    "out_rise_ps": 24.0, "cycles": 3})
    # 33.5 % at 500 MHz is 0.1667 % of 2 ns long
    assert timing["duty_error_s"] == pytest.approx((0.335 - 1 / 3) * 2e-9)
    assert timing["on_edge_s"] == pytest.approx(40e-12)
    assert timing["off_edge_s"] == pytest.approx(30e-12)


def test_missing_lostart_figures_fail():
    with pytest.raises(ModelBenchError, match="out_rise_ps"):
        model_bench.lo_timing({"duty_min_pct": 33.4, "duty_max_pct": 33.6, "out_fall_ps": 32.0})


def test_duty_error_stays_fixed_in_seconds():
    fast = model_bench.params_at(PARAMETERS, 500e6)
    slow = model_bench.params_at(PARAMETERS, 50e6)
    assert (fast.duty - 1 / 3) * 2e-9 == pytest.approx(2e-12)
    assert (slow.duty - 1 / 3) * 20e-9 == pytest.approx(2e-12)
    assert slow.load.output_ohm == 540.0


def test_named_products_follow_a_duty_error_and_a_third_order_term():
    figures = model_bench.figures_at(model_bench.params_at(PARAMETERS, 500e6), 500e6)
    linear = dict(PARAMETERS, series=PARAMETERS["series"][:3])
    without = model_bench.figures_at(model_bench.params_at(linear, 500e6), 500e6)
    # 3fLO+3fBB needs both the duty error and the cubic term
    assert figures["lo3_bb3_dbc"] > -150
    assert without["lo3_bb3_dbc"] < figures["lo3_bb3_dbc"] - 100
    assert figures["image_dbc"] < -200


def test_product_names_prefer_what_six_paths_pass():
    # fLO 50 MHz, fBB 5 MHz: 25 MHz is fLO - 5fBB (passed) and 5fBB (cancelled)
    assert sweep.product_name(5, 10, 1) == "fLO - 5fBB"
    assert sweep.product_name(33, 32, 1) == "fLO + fBB"
    assert sweep.product_name(99, 32, 1) == "3fLO + 3fBB"
    assert sweep.product_name(93, 32, 1) == "3fLO - 3fBB"
    assert sweep.product_name(32, 32, 1) == "fLO"


def test_ratio_is_reduced():
    assert sweep.ratio_of(500e6, 15.625e6) == (32, 1)
    assert sweep.ratio_of(50e6, 20e6) == (5, 2)


def test_transistor_and_model_levels_are_read_alike(tmp_path):
    params = model_bench.params_at(PARAMETERS, 500e6)
    f0 = 500e6 / 32
    bins = multipath.output_bins(params, [(1, 1.0, 0.0)], 32, f0, products.TOP_BIN)
    time = np.arange(2 * 65536 + 1) / (65536 * f0)
    value = np.zeros_like(time)
    for number, amplitude in enumerate(bins):
        value += np.real(amplitude * np.exp(2j * np.pi * number * f0 * time))
    path = tmp_path / "vdiff.txt"
    np.savetxt(path, np.column_stack([time, value]))
    from_record = products.record_levels(path, periods=2)
    from_model = products.levels(bins)
    for name in ("wanted", "lo3_bb3", "lo5_bbm1"):
        assert from_record[name] == pytest.approx(from_model[name], abs=0.05)


def test_products_command_fails_on_a_missing_record(tmp_path, capsys):
    (tmp_path / "params.json").write_text('{"series": [0, 0.03]}')
    assert products.main([str(tmp_path / "params.json"), "500e6", str(tmp_path / "none.txt"), "1"]) == 1
    assert "products:" in capsys.readouterr().err


def test_model_bench_fails_without_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "model_bench:" in capsys.readouterr().err
