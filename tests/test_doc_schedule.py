# ==============================================================================
# test_doc_schedule.py   Tests of the sign-off run schedule
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import schedule  # noqa: E402


def run_folder(root, relative, seconds, name="run"):
    folder = root / relative
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_runs_are_timed_and_summed(tmp_path):
    run_folder(tmp_path, "spec/int1_dc/tt", 180)
    run_folder(tmp_path, "spec/int1_dc/tt_sample_1", 120)
    run_folder(tmp_path, "spec/settle/ss_cold", 60)
    run_folder(tmp_path, "spec/flow/tt", 90, name="command")
    run_folder(tmp_path, "faults/cint2_from_cs2/run/spec/model/tt", 600, name="command")
    run_folder(tmp_path, "faults/cint2_from_cs2", 900)                  # the whole fault run
    (tmp_path / "faults/cint2_from_cs2/build.log.cmd").write_text("make layout\n")
    (tmp_path / "faults/cint2_from_cs2/build.log").write_text("done\n")
    os.utime(tmp_path / "faults/cint2_from_cs2/build.log.cmd", (1000, 1000))
    os.utime(tmp_path / "faults/cint2_from_cs2/build.log", (1012, 1012))
    run_folder(tmp_path, "cells/int1", 30, name="netgen")
    run_folder(tmp_path, "spec/settle/tt", 6, name="post")
    run_folder(tmp_path, "spec/int1_dc/ss_cold", 6, name="post")
    rows, total = schedule.table(schedule.runs(tmp_path))
    found = {name: (count, least, largest, subtotal) for name, count, least, largest, subtotal in rows}
    assert found["int1_dc"] == (2, pytest.approx(2.0), pytest.approx(3.0), pytest.approx(5.0))
    assert found["settle"][3] == pytest.approx(1.0)
    assert found["flow"][3] == pytest.approx(3.0)       # two threads
    assert found["model (faults/cint2_from_cs2/run/spec)"][3] == pytest.approx(10.0)
    assert found["netgen (cells/int1)"][3] == pytest.approx(0.5)
    assert found["post scripts"] == (2, pytest.approx(0.1), pytest.approx(0.1), pytest.approx(0.2))
    assert found["build (faults/cint2_from_cs2)"][3] == pytest.approx(0.2)
    assert total == pytest.approx(5.0 + 1.0 + 3.0 + 10.0 + 0.5 + 0.2 + 0.2)
    assert rows[0][0] == "model (faults/cint2_from_cs2/run/spec)"


def test_largest_and_least_in_both_orders(tmp_path):
    run_folder(tmp_path, "spec/mod_low/ff_hot", 60)
    run_folder(tmp_path, "spec/mod_low/tt", 240)
    run_folder(tmp_path, "spec/mod_wide/ff_hot", 240)
    run_folder(tmp_path, "spec/mod_wide/tt", 60)
    rows, _ = schedule.table(schedule.runs(tmp_path))
    for name, count, least, largest, subtotal in rows:
        assert (count, least, largest) == (2, pytest.approx(1.0), pytest.approx(4.0))


def test_unfinished_run_fails(tmp_path):
    run_folder(tmp_path, "spec/settle/tt", 60)
    (tmp_path / "spec/settle/tt/run.log").unlink()
    with pytest.raises(schedule.ScheduleError, match="did not end"):
        schedule.runs(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(schedule.ScheduleError, match="no run folder"):
        schedule.runs(tmp_path)
    assert schedule.main([str(tmp_path / "absent")]) == 1


def test_misplaced_or_backdated_run_fails(tmp_path):
    run_folder(tmp_path, "spec/settle", 60)
    with pytest.raises(schedule.ScheduleError, match="GROUP/BENCH/CORNER"):
        schedule.runs(tmp_path)
    other = tmp_path / "other"
    run_folder(other, "spec/settle/tt", -5)
    with pytest.raises(schedule.ScheduleError, match="older"):
        schedule.runs(other)
