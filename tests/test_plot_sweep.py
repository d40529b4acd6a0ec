import json

import numpy as np
import pytest

from measure import plot_sweep, spurs

GM = 0.03
AMPLITUDE = 0.13
C5 = 40.0


def parameters(series):
    return {"series": list(series), "amplitude_v": AMPLITUDE, "duty_error_s": 0.0,
            "on_edge_s": 0.0, "off_edge_s": 0.0, "output_ohm": 1e15}


def hand_impedance(f_hz, lo_hz):
    """Choke as its parallel equivalent, beside Rp, the pad and half the 100 ohm load."""
    resistance, reactance = 0.5, 2 * np.pi * f_hz * 1e-6
    square = resistance ** 2 + reactance ** 2
    conductance = 1 / 50 + 1 / (20 * 2 * np.pi * lo_hz * 1e-6) + resistance / square
    susceptance = 2 * np.pi * f_hz * 150e-15 - reactance / square
    return 1 / (conductance + 1j * susceptance)


def record(path, lo_hz, wanted_dbm, spur_bin, spur_dbc):
    """One baseband period at fBB = fLO/32 on a 5 ps grid: the wanted tone and one spur."""
    period = spurs.LO_PER_BASEBAND / lo_hz
    time = 70e-9 + np.linspace(0, period, int(round(period / 5e-12)) + 1)
    wanted = np.sqrt(2 * spurs.LOAD_OHM * 1e-3 * 10 ** (wanted_dbm / 10))
    phase = 2 * np.pi * (time - time[0]) / period
    value = wanted * np.cos(spurs.WANTED_BIN * phase) + wanted * 10 ** (spur_dbc / 20) * np.cos(spur_bin * phase + 0.4)
    np.savetxt(path, np.column_stack([time, value]))
    return str(path)


def test_model_curve_wanted_by_hand():
    lo_mhz = np.array([50.0, 500.0, 1000.0])
    curve_lo, wanted, worst = plot_sweep.model_curve(parameters([0.0, GM]), lo_mhz)
    for lo, level in zip(lo_mhz, wanted):
        volts = 6 * (2 * np.sin(np.pi / 3) / np.pi) * GM * AMPLITUDE * abs(hand_impedance(lo * 1.03125e6, lo * 1e6))
        assert level == pytest.approx(10 * np.log10(volts ** 2 / 200 / 1e-3), abs=1e-6)
    assert (worst < -250).all()
    assert list(curve_lo) == list(lo_mhz)


def test_model_curve_fifth_order_sets_worst():
    lo_mhz = np.array([500.0])
    _, _, worst = plot_sweep.model_curve(parameters([0.0, GM, 0.0, 0.0, 0.0, C5]), lo_mhz)
    fundamental = GM * AMPLITUDE + 10 / 16 * C5 * AMPLITUDE ** 5
    lo_hz, bb_hz = 500e6, 500e6 / 32
    load = abs(hand_impedance(lo_hz - 5 * bb_hz, lo_hz)) / abs(hand_impedance(lo_hz + bb_hz, lo_hz))
    hand = 20 * np.log10(C5 * AMPLITUDE ** 5 / 16 / fundamental * load)
    assert worst[0] == pytest.approx(hand, abs=1e-6)


def test_transistor_points_and_axes(tmp_path):
    records = [(50e6, 50e6 / 32, record(tmp_path / "a.txt", 50e6, 1.7, spurs.LO_BIN * 3 + 3, -48.0)),
               (500e6, 500e6 / 32, record(tmp_path / "b.txt", 500e6, 1.3, spurs.LO_BIN * 3 - 3, -50.2))]
    points = plot_sweep.transistor_points(records)
    assert [p.lo_mhz for p in points] == [50, 500]
    assert [p.wanted_dbm for p in points] == pytest.approx([1.7, 1.3], abs=0.01)
    assert [p.spur_dbc for p in points] == pytest.approx([-48.0, -50.2], abs=0.01)
    assert [p.product for p in points] == ["3fLO + 3fBB", "3fLO - 3fBB"]

    curve = plot_sweep.model_curve(parameters([0.0, GM]), np.array([50.0, 500.0]))
    figure = plot_sweep.draw(curve, points, "test")
    top, bottom = figure.axes
    model_wanted, measured_wanted = top.lines[0], top.lines[1]
    assert list(model_wanted.get_xdata()) == [50, 500]
    assert list(measured_wanted.get_xdata()) == [50, 500]
    assert list(measured_wanted.get_ydata()) == pytest.approx([1.7, 1.3], abs=0.01)
    assert list(bottom.lines[1].get_ydata()) == pytest.approx([-48.0, -50.2], abs=0.01)
    assert "extracted" in measured_wanted.get_label() and "model" in model_wanted.get_label()


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    params_path = tmp_path / "params.json"
    params_path.write_text(json.dumps(parameters([0.0, GM])))
    good = record(tmp_path / "good.txt", 500e6, 1.3, 100, -50.0)
    image = str(tmp_path / "out.png")

    assert plot_sweep.main([str(tmp_path / "none.json"), image, "t", "500e6", "15.625e6", good]) == 1
    assert "cannot read" in capsys.readouterr().err

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-9 0.1\n2e-9 zero\n")
    assert plot_sweep.main([str(params_path), image, "t", "500e6", "15.625e6", str(garbled)]) == 1
    assert "not numbers" in capsys.readouterr().err

    params_path.write_text(json.dumps({"series": [0.0, GM]}))
    assert plot_sweep.main([str(params_path), image, "t", "500e6", "15.625e6", good]) == 1
    assert "amplitude_v is missing" in capsys.readouterr().err

    assert plot_sweep.main([str(params_path), image, "t"]) == 1
    assert not (tmp_path / "out.png").exists()
