# ==============================================================================
# modcheck.py   Whole-modulator bitstream check and supply current
# ==============================================================================

import sys

import numpy as np

from meas import MeasError, cli, wrdata
from meas.sinc2 import worst_error
from meas.waveform import crossings, mean, sample


def check(table, vdd, full_scale, skip=32, length=64, delay=1):
    if full_scale <= 0:
        raise MeasError(f"full scale must be positive, got {full_scale}")
    if skip < 0 or length < 1 or delay < 0:
        raise MeasError("skip and delay must be at least 0 and length at least 1")
    time = table.real("time")
    dout = table.real("dout")
    p1e = table.real("p1e")
    uin = table.real("uin")
    idd = table.real("idd")

    # Sampling instants
    instants = crossings(time, p1e, vdd / 2, "fall")
    periods = len(instants)
    if periods < skip + 2 * length:
        raise MeasError(
            f"{periods} falls of p1e, skip {skip} and sinc2 length {length} "
            f"need at least {skip + 2 * length}")

    # Decision y[n + delay] belongs to input u[n]
    bits = np.where(sample(time, dout, instants) > vdd / 2, 1.0, -1.0)
    inputs = sample(time, uin, instants) / full_scale
    measured = bits[skip + delay:]
    reference = inputs[skip:periods - delay]
    error = worst_error(measured, reference, length)

    idd_mean = mean(time, idd, instants[skip], instants[-1])
    if idd_mean < 0:
        raise MeasError(f"mean idd is {idd_mean:.4g} A, it must be positive when drawn from the supply")
    return {"error_pct": 100 * error, "idd_ua": 1e6 * float(idd_mean), "periods": periods}


def main(argv=None):
    parser = cli.parser("modcheck", "Bitstream against ideal input after sinc2, and mean supply current.")
    parser.add_argument("--full-scale", type=float, required=True, help="differential full scale in volts")
    parser.add_argument("--file", default="mod.txt")
    parser.add_argument("--skip", type=int, default=32, help="periods dropped at the start")
    parser.add_argument("--length", type=int, default=64, help="sinc2 length")
    parser.add_argument("--delay", type=int, default=1, help="periods from input sample to its decision")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    def measure():
        vdd = cli.supply(args.vdd)
        table = wrdata.read(cli.run_path(args.file))
        figures = check(table, vdd, args.full_scale, args.skip, args.length, args.delay)
        return figures.items()

    return cli.finish("modcheck", measure)


if __name__ == "__main__":
    sys.exit(main())
