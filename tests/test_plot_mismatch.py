import json

import pytest

from measure import plot_mismatch

SPURS = [-45.7, -40.6, -41.9, -46.7]
IMAGES = [-56.1, -45.8, -41.9, -48.0]
LOFT = [-45.7, -40.6, -53.5, -46.7]
MODEL = [-55.9, -45.5, -41.4, -46.4]


def run_folder(tmp_path, spurs=SPURS, worst=None, count=None, corner="tt"):
    """A report.json and its mc sample folders, as signoff leaves them."""
    worst = max(spurs) if worst is None else worst
    count = len(spurs) if count is None else count
    report = {"figures": {"spec.spur_mismatch": worst},
              "checks": {"spec": {"items": [
                  {"name": "spur_500m", "status": "pass", "text": "-43.694 dBc (at most -35) at ss_cold"},
                  {"name": "spur_mismatch", "status": "pass",
                   "text": f"{worst} dBc (at most -30) at tt sample 2; {count} values from {min(spurs)} to {worst}"}]}}}
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    for index, values in enumerate(zip(spurs, IMAGES, LOFT, MODEL), 1):
        folder = tmp_path / "spec" / "mc" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        lines = ["Batch mode", "wanted_dbm = 1.442"]
        lines += [f"{name} = {value:.3f}" for name, value in zip(plot_mismatch.NAMES, values)]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("spurs", [SPURS, SPURS[::-1]])
def test_samples_in_order_and_axes(tmp_path, spurs):
    numbers, table = plot_mismatch.samples(run_folder(tmp_path, spurs))
    assert list(numbers) == [1, 2, 3, 4]
    assert list(table["spur_dbc"]) == spurs
    assert list(table["image_dbc"]) == IMAGES
    assert list(table["model_image_dbc"]) == MODEL

    axes = plot_mismatch.draw(numbers, table, "test").axes[0]
    worst, image, loft, model = axes.lines[:4]
    assert list(worst.get_xdata()) == [1, 2, 3, 4]
    assert list(worst.get_ydata()) == spurs
    assert list(image.get_ydata()) == IMAGES
    assert list(loft.get_ydata()) == LOFT
    assert list(model.get_ydata()) == MODEL


def test_main_writes_image(tmp_path, capsys):
    image = tmp_path / "out.png"
    assert plot_mismatch.main([str(run_folder(tmp_path)), str(image), "title"]) == 0
    assert image.stat().st_size > 1000
    assert "| 2 | -40.6 | -45.8 | -40.6 | -45.5 |" in capsys.readouterr().out


def test_missing_report_fails(tmp_path, capsys):
    assert plot_mismatch.main([str(tmp_path / "report.json"), str(tmp_path / "out.png")]) == 1
    assert "make signoff writes it" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_report_without_the_row_fails(tmp_path):
    path = run_folder(tmp_path)
    report = json.loads(path.read_text())
    del report["figures"]["spec.spur_mismatch"]
    path.write_text(json.dumps(report))
    with pytest.raises(plot_mismatch.PlotError, match="no spec figure"):
        plot_mismatch.samples(path)

    path.write_text('{"figures": {"spec.spur_mismatch": -40.6}, "checks": ')
    with pytest.raises(plot_mismatch.PlotError, match="not JSON"):
        plot_mismatch.samples(path)


def test_stale_or_short_run_folder_fails(tmp_path):
    with pytest.raises(plot_mismatch.PlotError, match="not that report's"):
        plot_mismatch.samples(run_folder(tmp_path / "a", worst=-41.9))
    with pytest.raises(plot_mismatch.PlotError, match="counts 8 samples"):
        plot_mismatch.samples(run_folder(tmp_path / "b", count=8))
    with pytest.raises(plot_mismatch.PlotError, match="holds samples none"):
        plot_mismatch.samples(run_folder(tmp_path / "c", corner="ss_hot"))


def test_garbled_or_missing_figure_fails(tmp_path):
    path = run_folder(tmp_path)
    log = tmp_path / "spec" / "mc" / "tt_sample_3" / "command.log"
    text = log.read_text()
    log.write_text(text.replace("image_dbc = -41.900", "image_dbc = -4l.9"))
    with pytest.raises(plot_mismatch.PlotError, match="image_dbc is not a number"):
        plot_mismatch.samples(path)

    log.write_text("\n".join(line for line in text.splitlines() if not line.startswith("loft")))
    with pytest.raises(plot_mismatch.PlotError, match="gives no loft_dbc"):
        plot_mismatch.samples(path)

