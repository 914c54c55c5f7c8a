# ==============================================================================
# test_meas_flowreport.py   Tests of the flow report reader
# ==============================================================================

import json
from pathlib import Path

import pytest

from meas import MeasError
from meas.flowreport import figures

CASES = Path(__file__).parent / "cases" / "flow"
BASE  = "ihp-sg13g2/ganvar_sinc3/base"


# ------------------------------------------------------------------------------
# Work folder of a finished run
# ------------------------------------------------------------------------------

@pytest.fixture
def work(tmp_path):
    logs = tmp_path / "flow" / "logs" / BASE
    results = tmp_path / "flow" / "results" / BASE
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    for name in ("6_report.json", "5_2_route.json"):
        (logs / name).write_text((CASES / name).read_text())
    (results / "6_final.gds").write_bytes(b"\0")
    return tmp_path / "flow"


def edit(work, name, change):
    path = work / "logs" / BASE / name
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


def set_slacks(check, slow, fast):
    def change(metrics):
        metrics[f"finish__timing__{check}__ws__corner:slow"] = slow
        metrics[f"finish__timing__{check}__ws__corner:fast"] = fast
        metrics[f"finish__timing__{check}__ws"] = min(slow, fast)
    return change


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_run(work):
    found = figures(work)
    assert found["setup"] == {"slow": pytest.approx(88.0433), "fast": pytest.approx(87.9593)}
    assert found["hold"] == {"slow": pytest.approx(0.41402), "fast": pytest.approx(0.171954)}
    assert found["drc"] == 3
    assert found["antenna"] == 2


def test_command_line(tmp_path, work, meas_command):
    result = meas_command("flowreport", "--work", "flow")
    assert result.returncode == 0, result.stderr
    assert result.figures == {
        "setup_slack_ns": pytest.approx(87.9593),
        "hold_slack_ns": pytest.approx(0.171954),
        "violations": 5,
    }


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("slow, fast", [(1.25, -0.5), (-0.5, 1.25)])
def test_worst_corner_is_picked(work, meas_command, check, slow, fast):
    edit(work, "6_report.json", set_slacks(check, slow, fast))
    result = meas_command("flowreport", "--work", "flow")
    assert result.returncode == 0, result.stderr
    assert result.figures[f"{check}_slack_ns"] == pytest.approx(-0.5)


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_unfinished_flow_fails(work, meas_command):
    (work / "results" / BASE / "6_final.gds").unlink()
    result = meas_command("flowreport", "--work", "flow")
    assert result.returncode != 0 and "did not finish" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_report_fails(work, meas_command, name):
    (work / "logs" / BASE / name).unlink()
    result = meas_command("flowreport", "--work", "flow")
    assert result.returncode != 0 and name in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_garbled_report_fails(work, meas_command, name):
    path = work / "logs" / BASE / name
    path.write_text(path.read_text()[:120])
    result = meas_command("flowreport", "--work", "flow")
    assert result.returncode != 0 and "not JSON" in result.stderr
    assert result.stdout == ""


def test_missing_corner_fails(work):
    def change(metrics):
        del metrics["finish__timing__hold__ws__corner:fast"]
    edit(work, "6_report.json", change)
    with pytest.raises(MeasError, match=r"hold slack for corners \['slow'\]"):
        figures(work)


def test_corner_disagreeing_with_session_fails(work):
    def change(metrics):
        metrics["finish__timing__setup__ws"] = 12.5
    edit(work, "6_report.json", change)
    with pytest.raises(MeasError, match="whole session"):
        figures(work)


def test_untimed_corner_fails(work):
    edit(work, "6_report.json", set_slacks("setup", 1e30, 87.9593))
    with pytest.raises(MeasError, match="no setup path timed at the slow corner"):
        figures(work)


@pytest.mark.parametrize("value", ["0", -1, 2.5, None])
def test_bad_violation_count_fails(work, value):
    def change(metrics):
        metrics["detailedroute__route__drc_errors"] = value
    edit(work, "5_2_route.json", change)
    with pytest.raises(MeasError, match="detailedroute__route__drc_errors"):
        figures(work)


def test_missing_antenna_metric_fails(work):
    def change(metrics):
        del metrics["detailedroute__antenna__violating__nets"]
    edit(work, "5_2_route.json", change)
    with pytest.raises(MeasError, match="no metric detailedroute__antenna__violating__nets"):
        figures(work)
