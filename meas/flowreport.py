# ==============================================================================
# flowreport.py   Slack and routing violations from the ORFS metrics
# ==============================================================================

import json
import math
import sys
from pathlib import Path

from meas import MeasError, cli

PLATFORM = "ihp-sg13g2"
DESIGN   = "ganvar_sinc3"
VARIANT  = "base"
CORNERS  = ("slow", "fast")

# OpenSTA reports about 1e30 where no path is timed.
UNTIMED_NS = 1e6

# The corners' figures are rounded to 6 digits in the metrics, as is the
# flow's own worst over all corners that they are checked against.
AGREEMENT_NS = 1e-3


# ------------------------------------------------------------------------------
# Metrics files
# ------------------------------------------------------------------------------

def load_metrics(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise MeasError(f"{path}: expected an object of metrics")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise MeasError(f"{source}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasError(f"{source}: metric {key} is not a number: {value!r}")
    return float(value)


def count(metrics, key, source):
    value = number(metrics, key, source)
    if value < 0 or value != int(value):
        raise MeasError(f"{source}: metric {key} is not a count: {metrics[key]!r}")
    return int(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def corner_slacks(final, check, corners, source):
    prefix = f"finish__timing__{check}__ws__corner:"
    found = sorted(key[len(prefix):] for key in final if key.startswith(prefix))
    if found != sorted(corners):
        raise MeasError(f"{source}: {check} slack for corners {found}, expected {sorted(corners)}")

    slacks = {}
    for corner in corners:
        value = number(final, prefix + corner, source)
        if abs(value) >= UNTIMED_NS:
            raise MeasError(f"{source}: no {check} path timed at the {corner} corner ({value:g} ns)")
        slacks[corner] = value

    overall = number(final, f"finish__timing__{check}__ws", source)
    worst = min(slacks.values())
    if abs(worst - overall) > AGREEMENT_NS:
        raise MeasError(f"{source}: worst {check} slack over the corners is {worst:g} ns, "
                        f"but {overall:g} ns over the whole session")
    return slacks


def figures(work, corners=CORNERS, design=DESIGN, platform=PLATFORM, variant=VARIANT):
    work = Path(work)
    logs = work / "logs" / platform / design / variant
    results = work / "results" / platform / design / variant

    # The GDS is the last thing the flow writes.
    final_gds = results / "6_final.gds"
    if not final_gds.is_file():
        raise MeasError(f"the flow did not finish: {final_gds} is missing")

    final_path = logs / "6_report.json"
    route_path = logs / "5_2_route.json"
    final = load_metrics(final_path)
    route = load_metrics(route_path)

    setup = corner_slacks(final, "setup", corners, final_path)
    hold = corner_slacks(final, "hold", corners, final_path)
    drc = count(route, "detailedroute__route__drc_errors", route_path)
    antenna = count(route, "detailedroute__antenna__violating__nets", route_path)

    return {
        "setup": setup,
        "hold": hold,
        "drc": drc,
        "antenna": antenna,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = cli.parser("flowreport", "Worst slack over the library corners and routing violations of an ORFS run.")
    parser.add_argument("--work", default="flow", help="the flow's WORK_HOME")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)

    def measure():
        found = figures(cli.run_path(args.work), args.corners, args.design)
        for check in ("setup", "hold"):
            slacks = ", ".join(f"{corner} {value:.4f} ns" for corner, value in found[check].items())
            print(f"flowreport: {check} slack {slacks}", file=sys.stderr)
        print(f"flowreport: {found['drc']} routing DRC and {found['antenna']} antenna violations",
              file=sys.stderr)
        return [
            ("setup_slack_ns", min(found["setup"].values())),
            ("hold_slack_ns", min(found["hold"].values())),
            ("violations", found["drc"] + found["antenna"]),
        ]

    return cli.finish("flowreport", measure)


if __name__ == "__main__":
    sys.exit(main())
