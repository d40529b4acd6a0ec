import numpy as np
import pytest

from measure import combiner_model as cm
from measure.combiner_model import CombinerError
from measure.series import Series

ROTATION = np.exp(1j * np.pi / 3)
LINEAR = Series(gate_dc_v=0.67, coefficients=np.array([6e-3, 30e-3]), output_ohm=540.0, residual_a=0.0)


def write_nodes(path, phasors, frequency=15.625e6):
    fields = []
    for value in phasors:
        fields += [f"{frequency:.10e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
    path.write_text(" ".join(fields) + "\n")


def test_ideal_nodes_give_unit_gains_and_their_amplitude(tmp_path):
    phasors = 0.13 * np.exp(-0.06j) * ROTATION ** np.arange(6)
    write_nodes(tmp_path / "nodes.txt", phasors)
    gains, amplitude = cm.node_gains(cm.read_nodes(tmp_path / "nodes.txt"))
    assert gains == pytest.approx(np.ones(6), abs=1e-9)
    assert amplitude == pytest.approx(0.13, rel=1e-9)


def test_one_node_error_gives_a_sixth_of_it_as_image():
    error = 0.06
    phasors = 0.13 * ROTATION ** np.arange(6)
    phasors[1] *= 1 + error
    gains, amplitude = cm.node_gains(phasors)
    # one node of six off by eps: negative over positive sequence is eps/(6 + eps)
    expected = 20 * np.log10(error / (6 + error))
    assert cm.model_image_dbc(gains, amplitude, LINEAR) == pytest.approx(expected, abs=0.01)


def test_turned_node_and_the_opposite_turn_give_the_same_image():
    phasors = 0.13 * ROTATION ** np.arange(6)
    late, early = phasors.copy(), phasors.copy()
    late[2] *= np.exp(0.03j)
    early[2] *= np.exp(-0.03j)
    images = [cm.model_image_dbc(*cm.node_gains(p), LINEAR) for p in (late, early)]
    assert images[0] == pytest.approx(images[1], abs=1e-6)
    assert images[0] == pytest.approx(20 * np.log10(2 * np.sin(0.015) / abs(5 + np.exp(0.03j))), abs=0.01)


def test_nodes_in_the_wrong_order_fail():
    # node k at -k*60 deg: a negative sequence only
    with pytest.raises(CombinerError, match="no positive sequence"):
        cm.node_gains(0.13 * ROTATION ** -np.arange(6))


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 x\n",
                                  " ".join(["nan"] * 18) + "\n", " ".join(["1"] * 18) + "\n" + " ".join(["1"] * 18) + "\n"])
def test_a_garbled_record_fails(tmp_path, text):
    (tmp_path / "nodes.txt").write_text(text)
    with pytest.raises(CombinerError):
        cm.read_nodes(tmp_path / "nodes.txt")


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(CombinerError, match="cannot read"):
        cm.read_nodes(tmp_path / "nodes.txt")


def test_command_fails_without_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert cm.main() == 1
    assert "combiner_model:" in capsys.readouterr().err
