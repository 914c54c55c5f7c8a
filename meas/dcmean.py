# ==============================================================================
# dcmean.py   Decimated bitstream against a DC input
# ==============================================================================

import sys

import numpy as np

from meas import MeasError, cli, wrdata
from meas.sinc2 import taps
from meas.waveform import crossings, sample


def decimate(bits, skip, length):
    """Sinc2 and plain mean over the last 2 length - 1 decisions after skip."""
    span = 2 * length - 1
    usable = len(bits) - skip
    if usable < span:
        raise MeasError(f"{usable} decisions after the first {skip}, a sinc2 of length {length} needs {span}")
    last = np.asarray(bits[-span:], dtype=float)
    return float(np.dot(taps(length), last)), float(last.mean())


def check(table, vdd, full_scale, skip=32, length=64, delay=1):
    if full_scale <= 0:
        raise MeasError(f"full scale must be positive, got {full_scale}")
    if skip < 0 or length < 1 or delay < 0:
        raise MeasError("skip and delay must be at least 0 and length at least 1")
    time = table.real("time")

    # Decision y[n + delay] belongs to input u[n]
    instants = crossings(time, table.real("p1e"), vdd / 2, "fall")
    if len(instants) <= delay:
        raise MeasError(f"{len(instants)} falls of p1e, more than the delay of {delay} are needed")
    bits = np.where(sample(time, table.real("dout"), instants) > vdd / 2, 1.0, -1.0)[delay:]
    inputs = sample(time, table.real("uin"), instants)[:len(instants) - delay]

    sinc, plain = decimate(bits, skip, length)
    level = float(np.mean(inputs[-(2 * length - 1):]))
    return {
        "periods": len(instants),
        "dc_in_mv": 1e3 * level,
        "dc_out_mv": 1e3 * full_scale * sinc,
        "error_pct": 100 * (sinc - level / full_scale),
        "mean_error_pct": 100 * (plain - level / full_scale),
    }


def main(argv=None):
    parser = cli.parser("dcmean", "Decimated bitstream against a DC input, in percent of full scale.")
    parser.add_argument("--full-scale", type=float, required=True, help="differential full scale in volts")
    parser.add_argument("--file", default="dc.txt")
    parser.add_argument("--skip", type=int, default=32, help="periods the loop is given to settle")
    parser.add_argument("--length", type=int, default=64, help="sinc2 length")
    parser.add_argument("--delay", type=int, default=1, help="periods from input sample to its decision")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        return check(table, vdd, args.full_scale, args.skip, args.length, args.delay).items()

    return cli.finish("dcmean", measure)


if __name__ == "__main__":
    sys.exit(main())
