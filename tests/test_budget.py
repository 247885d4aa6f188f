import os

import pytest

from frontend.budget import BudgetError, collect, main, table


def make_run(top, path, start, seconds):
    folder = top / path
    folder.mkdir(parents=True)
    command, log = folder / "run.log.cmd", folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_runs_grouped_by_bench(tmp_path):
    make_run(tmp_path, "spec/carrier/tt", 1000, 300)
    make_run(tmp_path, "spec/carrier/ss_cold", 1000, 500)
    make_run(tmp_path, "spec/por/tt", 1000, 20)

    rows = {row[0]: row for row in table(collect(tmp_path))}

    assert rows["spec/carrier"][1:5] == (2, 400, 500, "ss_cold")
    assert rows["spec/carrier"][5] == pytest.approx(800 / 60)
    assert rows["spec/por"][1:3] == (1, 20)


def test_longest_found_in_either_order(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    make_run(first, "spec/gap/a", 1000, 90)
    make_run(first, "spec/gap/b", 1000, 30)
    make_run(second, "spec/gap/a", 1000, 30)
    make_run(second, "spec/gap/b", 1000, 90)

    assert table(collect(first))[0][3:5] == (90, "a")
    assert table(collect(second))[0][3:5] == (90, "b")


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path, "spec/carrier/tt", 1000, 300)
    (tmp_path / "spec/carrier/tt/run.log").unlink()

    with pytest.raises(BudgetError):
        collect(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "spec/carrier/tt", 1000, -5)

    with pytest.raises(BudgetError):
        collect(tmp_path)


def test_folder_without_runs_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "holds no run" in capsys.readouterr().err


def test_command_bench_adds_its_own_runs(tmp_path):
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    for name, start, end in (("command.log.cmd", 1000, 1000), ("command.log", 1500, 1500),
                             ("bridge.sp", 1010, 1010), ("bridge.log", 1050, 1050),
                             ("frontend_3.sp", 1100, 1100), ("frontend_3.log", 1400, 1400),
                             ("frontend_4.5.sp", 1100, 1100), ("frontend_4.5.log", 1300, 1300)):
        path = folder / name
        path.write_text("")
        os.utime(path, (start, end))

    assert collect(tmp_path)["spec/model"] == [("tt", 40 + 300 + 200)]
