import numpy as np
import pytest

from measure import series
from measure.series import SeriesError


def write_run(folder, gate, current, log="gate_dc_v = 0.67\nro_slice_ohm = 3000\n"):
    rows = [f"{v:.9e} {v:.9e} {v:.9e} {i:.9e}" for v, i in zip(gate, current)]
    (folder / "series.txt").write_text("\n".join(rows) + "\n")
    (folder / "series.log").write_text(log)


def test_fit_returns_a_known_series_of_one_path_device():
    gate = np.arange(0.35, 1.0, 0.005)
    slice_coefficients = [2e-3, 10e-3, 8e-3, -5e-3, 2e-3, -1e-3]
    current = np.polynomial.polynomial.polyval(gate - 0.67, slice_coefficients)
    coefficients, residual = series.fit(gate, current, 0.67)
    assert coefficients[:6] == pytest.approx(3 * np.array(slice_coefficients), rel=1e-6, abs=1e-9)
    assert residual < 1e-9


def test_fit_is_centred_on_the_gate_dc():
    gate = np.arange(0.35, 1.0, 0.005)
    current = 10e-3 * (gate - 0.6) + 1e-3
    coefficients, _ = series.fit(gate, current, 0.7)
    # at 0.7 V the slice carries 2 mA and 10 mS; the device is three slices
    assert coefficients[0] == pytest.approx(6e-3, rel=1e-6)
    assert coefficients[1] == pytest.approx(30e-3, rel=1e-6)


def test_read_gives_the_output_resistance_of_one_side(tmp_path):
    gate = np.arange(0.35, 1.0, 0.005)
    write_run(tmp_path, gate, 10e-3 * gate)
    result = series.read(tmp_path)
    assert result.gate_dc_v == pytest.approx(0.67)
    # two path devices of three slices in parallel
    assert result.output_ohm == pytest.approx(500.0)


def test_too_few_points_near_the_gate_dc_fail():
    gate = np.arange(0.35, 0.5, 0.005)
    with pytest.raises(SeriesError, match="points within"):
        series.fit(gate, 10e-3 * gate, 0.8)


@pytest.mark.parametrize("log", ["ro_slice_ohm = 3000\n", "gate_dc_v = 0.67\n",
                                 "gate_dc_v = nan\nro_slice_ohm = 3000\n",
                                 "gate_dc_v = 0.67\nro_slice_ohm = -5\n"])
def test_a_missing_or_bad_figure_fails(tmp_path, log):
    gate = np.arange(0.35, 1.0, 0.005)
    write_run(tmp_path, gate, 10e-3 * gate, log)
    with pytest.raises(SeriesError):
        series.read(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "series.txt").write_text("0.5 0.5 0.5 1e-3\n0.51 x 0.51 1.1e-3\n")
    (tmp_path / "series.log").write_text("gate_dc_v = 0.5\nro_slice_ohm = 3000\n")
    with pytest.raises(SeriesError, match="not numbers"):
        series.read(tmp_path)


def test_a_missing_record_fails(tmp_path):
    (tmp_path / "series.log").write_text("gate_dc_v = 0.5\nro_slice_ohm = 3000\n")
    with pytest.raises(SeriesError, match="cannot read"):
        series.read(tmp_path)


def test_command_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert series.main([]) == 1
    assert "series:" in capsys.readouterr().err
