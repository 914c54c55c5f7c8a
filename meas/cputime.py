# ==============================================================================
# cputime.py   CPU time of an ngspice run from its log
# ==============================================================================

import re
import sys

from meas import MeasError, cli

# printed by "rusage time"; ngspice takes it from getrusage, user plus system
PATTERN = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")


def cpu_seconds(text, source="log"):
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        found = PATTERN.match(line)
        if not found:
            continue
        try:
            values.append(float(found.group(1)))
        except ValueError:
            raise MeasError(f"{source}:{number}: analysis time is not a number: {found.group(1)!r}") from None
    if len(values) != 1:
        raise MeasError(f"{source}: {len(values)} analysis-time lines, expected exactly one (rusage time)")
    if values[0] < 0:
        raise MeasError(f"{source}: negative analysis time {values[0]}")
    return values[0]


def main(argv=None):
    parser = cli.parser("cputime", "CPU time of an ngspice run, from its rusage line.")
    parser.add_argument("--log", default="run.log")
    args = parser.parse_args(argv)

    def measure():
        path = cli.run_path(args.log)
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasError(f"cannot read {path}: {error.strerror}") from None
        return [("cpu_min", cpu_seconds(text, str(path)) / 60)]

    return cli.finish("cputime", measure)


if __name__ == "__main__":
    sys.exit(main())
