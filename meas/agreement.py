# ==============================================================================
# agreement.py   Per-period records and the model-circuit comparison
# ==============================================================================

import numpy as np

from meas import MeasError
from meas.waveform import crossings, sample

# X1 is read this long before P2 falls, once it has settled and before the
# switches open.
READ_BEFORE_FALL = 1e-9


def periods(table, vdd):
    """Input, decision, X1 and X2 of every period, from a whole-modulator record.

    Period n samples u at the n-th fall of P1E, decides y(n), which DOUT holds
    from the next fall of P1E, and integrates into X1 in the P2 that follows.
    """
    time = table.real("time")
    instants = crossings(time, table.real("p1e"), vdd / 2, "fall")
    p2_falls = crossings(time, table.real("p2"), vdd / 2, "fall")
    if len(instants) < 3:
        raise MeasError(f"only {len(instants)} falls of p1e")

    # The P2 of period n is the first fall of P2 after its sampling instant
    ends = []
    for index, instant in enumerate(instants[:-1]):
        after = p2_falls[(p2_falls > instant) & (p2_falls < instants[index + 1])]
        if after.size != 1:
            raise MeasError(f"period {index} holds {after.size} falls of P2")
        ends.append(after[0] - READ_BEFORE_FALL)
    ends = np.array(ends)

    count = len(instants) - 1
    inputs = sample(time, table.real("uin"), instants[:count])
    decisions = sample(time, table.real("dout"), instants[1:]) > vdd / 2
    x1 = sample(time, table.real("x1"), ends)
    x2 = sample(time, table.real("x2"), instants[:count])
    return inputs, decisions.astype(int), x1, x2


def segments(inputs, full_scale, threshold=1.05):
    """Periods before, during and after the overload (|u| above threshold times full scale)."""
    over = np.flatnonzero(np.abs(inputs) > threshold * full_scale)
    if over.size == 0:
        raise MeasError("the record holds no overload")
    first, last = over[0], over[-1]
    if over.size != last - first + 1:
        raise MeasError("the overload is not one run of periods")
    if first < 8 or last >= len(inputs) - 8:
        raise MeasError("the overload leaves too few periods before or after it")
    return slice(0, first), slice(first, last + 1), slice(last + 1, len(inputs))


def rms_error_pct(model, circuit, full_scale):
    model = np.asarray(model, dtype=float)
    circuit = np.asarray(circuit, dtype=float)
    if model.size == 0 or model.shape != circuit.shape:
        raise MeasError(f"records of {model.size} and {circuit.size} periods cannot be compared")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(circuit))):
        raise MeasError("a record holds a value that is not finite")
    return 100 * np.sqrt(np.mean((model - circuit) ** 2)) / full_scale


def recovery(decisions, inputs, overload, after):
    """Periods after the overload before the first decision against its sign.

    While the integrators unwind from the overload every decision keeps the
    overload's sign, which a sine inside full scale never holds for long. A
    record that never recovers fails.
    """
    decisions = np.asarray(decisions)
    inputs = np.asarray(inputs, dtype=float)
    sign = 1 if inputs[overload].mean() > 0 else 0
    against = np.flatnonzero(decisions[after] != sign)
    if against.size == 0:
        raise MeasError("every decision after the overload keeps its sign")
    return int(against[0])
