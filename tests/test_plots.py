import shutil
from pathlib import Path

import pytest

from frontend import plots
from frontend.plots import PlotError

CASES = Path(__file__).parent / "cases" / "plots"
PNG = b"\x89PNG"


@pytest.fixture
def build(tmp_path):
    """A build folder with the model's files at every corner, all made up."""
    folder = tmp_path / "build"
    for corner in plots.MODEL_CORNERS:
        compare = folder / "signoff" / "frontend" / "spec" / "model" / corner / "compare.csv"
        compare.parent.mkdir(parents=True)
        shutil.copy(CASES / "compare.csv", compare)
        sweep = folder / "model" / f"sweep_{corner}.csv"
        sweep.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "sweep.csv", sweep)
    return folder


def test_supply_and_efficiency_plots(build, tmp_path):
    out = tmp_path / "plots"

    status = plots.main([str(build), "--only", "supply", "efficiency", "--out", str(out)])

    assert status == 0
    for name in ["supply", "efficiency"]:
        assert (out / f"{name}.png").read_bytes()[:4] == PNG


def test_compare_from_signoff_sim_folder(build, tmp_path):
    for corner in plots.MODEL_CORNERS:
        source = build / "signoff" / "frontend" / "spec" / "model" / corner / "compare.csv"
        target = build / "signoff" / "frontend.sim.model" / "spec" / "model" / corner / "compare.csv"
        target.parent.mkdir(parents=True)
        shutil.move(source, target)

    assert plots.plot_efficiency(build, tmp_path).read_bytes()[:4] == PNG


def test_missing_corner_fails(build, tmp_path):
    (build / "model" / "sweep_ff_hot.csv").unlink()

    with pytest.raises(PlotError, match="sweep_ff_hot.csv"):
        plots.plot_supply(build, tmp_path)
    assert not (tmp_path / "supply.png").exists()


def test_missing_compare_fails(build, tmp_path):
    (build / "signoff" / "frontend" / "spec" / "model" / "sf_hot" / "compare.csv").unlink()

    with pytest.raises(PlotError, match="compare.csv for model at sf_hot"):
        plots.plot_efficiency(build, tmp_path)


def test_one_missing_plot_fails_the_run_but_not_the_others(build, tmp_path):
    out = tmp_path / "plots"

    status = plots.main([str(build), "--only", "startup", "efficiency", "--out", str(out)])

    assert status == 1
    assert (out / "efficiency.png").exists()
    assert not (out / "startup.png").exists()


def test_wrong_header_fails(build, tmp_path):
    path = build / "model" / "sweep_tt.csv"
    path.write_text(path.read_text().replace("supply_v", "vdd_v"))

    with pytest.raises(PlotError, match="header"):
        plots.plot_supply(build, tmp_path)


@pytest.mark.parametrize(
    "line, message",
    [
        ("4.5,1.31,1.3O,31.7,-1.0", "unreadable number"),
        ("4.5,1.31,1.30", "fields"),
        ("4.5,1.31,inf,31.7,-1.0", "not finite"),
    ],
)
def test_garbled_compare_line_fails(build, tmp_path, line, message):
    path = build / "signoff" / "frontend" / "spec" / "model" / "tt" / "compare.csv"
    lines = path.read_text().splitlines()
    lines[3] = line
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(PlotError, match=message):
        plots.plot_efficiency(build, tmp_path)


def test_amplitude_must_rise(build, tmp_path):
    shutil.copy(CASES / "compare_falling.csv", build / "signoff" / "frontend" / "spec" / "model" / "tt" / "compare.csv")

    with pytest.raises(PlotError, match="does not rise"):
        plots.plot_efficiency(build, tmp_path)


def test_empty_table_fails(build, tmp_path):
    (build / "model" / "sweep_tt.csv").write_text("amplitude_vpp,supply_v\n")

    with pytest.raises(PlotError, match="fewer than two"):
        plots.plot_supply(build, tmp_path)


def test_unknown_plot_is_refused(build):
    with pytest.raises(SystemExit):
        plots.main([str(build), "--only", "holdup"])
