import json

import numpy as np
import pytest

from measure import plot_twotone
from model.multipath import Load

GM = 0.03
C3 = -0.3
AMPLITUDE = 0.13


def parameters(series):
    return {"series": list(series), "amplitude_v": AMPLITUDE, "duty_error_s": 0.0,
            "on_edge_s": 0.0, "off_edge_s": 0.0, "output_ohm": 1e15}


def test_third_order_intermodulation_by_hand():
    found = plot_twotone.spectrum(parameters([0.0, GM, 0.0, C3]))
    lo_bin, (first, second) = plot_twotone.LO_BIN, plot_twotone.TONE_BINS
    f0 = plot_twotone.LO_HZ / lo_bin
    swing = plot_twotone.TONE_SCALE * AMPLITUDE
    current = 3 / 4 * abs(C3) * swing ** 3 / abs(GM * swing + 9 / 4 * C3 * swing ** 3)
    impedance = np.abs(Load(output_ohm=1e15).impedance(f0 * np.arange(lo_bin, lo_bin + 5), plot_twotone.LO_HZ))

    lower = lo_bin + 2 * first - second
    upper = lo_bin + 2 * second - first
    assert (lower, upper) == (lo_bin + 1, lo_bin + 4)
    assert found.lower_im3_dbc == pytest.approx(20 * np.log10(current * impedance[1] / impedance[2]), abs=1e-6)
    assert found.upper_im3_dbc == pytest.approx(20 * np.log10(current * impedance[4] / impedance[2]), abs=1e-6)
    assert found.dbc[lo_bin + second] == pytest.approx(20 * np.log10(impedance[3] / impedance[2]), abs=1e-6)

    # the images and the second-order products stay cancelled (f2 - f1 falls on 2f1 - f2 here)
    for number in (lo_bin - first, lo_bin - second, lo_bin - (second - first), lo_bin + first + second,
                   2 * lo_bin + first + second, second - first):
        assert found.dbc[number] < -200, number


def test_axes_data():
    found = plot_twotone.spectrum(parameters([0.0, GM, 0.0, C3]))
    whole, near = plot_twotone.draw(found, "test").axes
    segments = near.collections[0].get_segments()
    offsets = [segment[0][0] for segment in segments]
    tops = {round(segment[0][0], 6): segment[1][1] for segment in segments}
    f0_mhz = plot_twotone.LO_HZ / plot_twotone.LO_BIN / 1e6
    assert offsets[0] == pytest.approx(-plot_twotone.ZOOM_BINS * f0_mhz)
    assert tops[round(f0_mhz, 6)] == pytest.approx(found.lower_im3_dbc)
    assert tops[round(4 * f0_mhz, 6)] == pytest.approx(found.upper_im3_dbc)
    assert tops[round(2 * f0_mhz, 6)] == pytest.approx(0.0)
    assert len(whole.collections[0].get_segments()) == plot_twotone.TOP_BIN + 1


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    image = tmp_path / "out.png"
    assert plot_twotone.main([str(tmp_path / "none.json"), str(image)]) == 1
    assert "cannot read" in capsys.readouterr().err

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"series": [0.0, 0.03], "amplitude_v": ')
    assert plot_twotone.main([str(garbled), str(image)]) == 1
    assert "not JSON" in capsys.readouterr().err

    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"series": [0.0, GM], "amplitude_v": AMPLITUDE}))
    assert plot_twotone.main([str(partial), str(image)]) == 1
    assert "duty_error_s is missing" in capsys.readouterr().err
    assert not image.exists()
