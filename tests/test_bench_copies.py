# ==============================================================================
# test_bench_copies.py   Bench replicas against the amplifier netlists
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZES = ("w", "l", "ng", "as", "ad", "ps", "pd")


def instance(path, name):
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].upper() == name.upper():
            return words
    raise AssertionError(f"{path} holds no instance {name}")


def sizes(words):
    found = {}
    for word in words:
        match = re.fullmatch(r"(\w+)=(\S+)", word)
        if match and match.group(1).lower() in SIZES:
            found[match.group(1).lower()] = match.group(2)
    found.setdefault("ng", "1")
    return found


def model(words):
    return next(word for word in words if word.startswith(("sg13_lv_", "cap_cmim")))


# ------------------------------------------------------------------------------
# Replicas
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, copy, block, device", [
    ("benches/stab1.sp", "XRTN", "spice/svma1.spice", "XM5"),
    ("benches/stab1.sp", "XROUT", "spice/svma1.spice", "XM21"),
    ("benches/stab1.sp", "XCREF", "spice/svma1.spice", "XC1"),
    ("benches/stab2.sp", "XRTN", "spice/svma2.spice", "XM5"),
    ("benches/stab2.sp", "XRTP", "spice/svma2.spice", "XM8"),
    ("benches/stab2.sp", "XCREF", "spice/svma2.spice", "XC1"),
])
def test_replica_follows_the_amplifier(bench, copy, block, device):
    replica, original = instance(bench, copy), instance(block, device)
    assert model(replica) == model(original)
    assert sizes(replica) == sizes(original)


def test_a_changed_size_is_caught():
    original = instance("spice/svma1.spice", "XM5")
    altered = [re.sub(r"^w=.*", "w=1u", word) for word in original]
    assert sizes(altered) != sizes(original)


# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------

def count(path, pattern):
    return sum(1 for line in (ROOT / path).read_text().splitlines() if re.match(pattern, line))


@pytest.mark.parametrize("bench", ["benches/stab1.sp", "benches/noise.sp"])
def test_network_copies_hold_the_integrator_capacitors(bench):
    for int1_prefix, bench_prefix in (("XCAP", "XCAP"), ("XCBP", "XCBP"), ("XCIP", "XCIP"), ("XCLP", "XCLP")):
        assert count(bench, rf"{bench_prefix}\d+\s") == count("spice/int1.spice", rf"{int1_prefix}\d+\s"), bench_prefix
    half = instance("spice/int1.spice", "XCIP1")
    assert sizes(instance(bench, "XCIP1")) == sizes(half)
