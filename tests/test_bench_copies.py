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


@pytest.mark.parametrize("device", ["XM1", "XM2", "XM5", "XM6", "XM9", "XM12", "XC1", "XC2", "XC3", "XC4", "XC5", "XC6"])
def test_settle_bias_follows_the_bias_block(device):
    copy, original = instance("benches/int1_settle.sp", device), instance("spice/bias.spice", device)
    assert model(copy) == model(original)
    assert sizes(copy) == sizes(original)


def test_a_changed_size_is_caught():
    original = instance("spice/svma1.spice", "XM5")
    altered = [re.sub(r"^w=.*", "w=1u", word) for word in original]
    assert sizes(altered) != sizes(original)


# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------

def count(path, pattern):
    return sum(1 for line in (ROOT / path).read_text().splitlines() if re.match(pattern, line))


@pytest.mark.parametrize("bench", ["benches/stab1.sp", "benches/noise.sp", "benches/noise_low.sp"])
def test_network_copies_hold_the_integrator_capacitors(bench):
    for int1_prefix, bench_prefix in (("XCAP", "XCAP"), ("XCBP", "XCBP"), ("XCIP", "XCIP"), ("XCLP", "XCLP")):
        assert count(bench, rf"{bench_prefix}\d+\s") == count("spice/int1.spice", rf"{int1_prefix}\d+\s"), bench_prefix
    half = instance("spice/int1.spice", "XCIP1")
    assert sizes(instance(bench, "XCIP1")) == sizes(half)


def test_low_range_sampling_holds_every_unit():
    for bench_prefix, int1_prefix in (("XSMP", "XCAP"), ("XSMN", "XCAN"), ("XSBP", "XCBP"), ("XSBN", "XCBN")):
        bench_count = count("benches/noise_low.sp", rf"{bench_prefix}\d+\s")
        assert bench_count == count("spice/int1.spice", rf"{int1_prefix}\d+\s"), bench_prefix
    for copy in ("XSMP2", "XSBP1", "XSBN6"):
        assert sizes(instance("benches/noise_low.sp", copy)) == sizes(instance("spice/int1.spice", "XCBP1"))


@pytest.mark.parametrize("bench", ["benches/noise.sp", "benches/noise_low.sp"])
def test_load_switch_copies_follow_the_integrator(bench):
    for name in ("XSLP", "XSLN"):
        copied, drawn = instance(bench, name), instance("spice/int1.spice", name)
        assert model(copied) == model(drawn)
        assert sizes(copied) == sizes(drawn)


# ------------------------------------------------------------------------------
# Switch copies and the slew network
# ------------------------------------------------------------------------------

def parameters(words):
    found = {}
    for word in words:
        match = re.fullmatch(r"(\w+)=(\S+)", word)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def cell(words):
    return [word for word in words if "=" not in word][-1].lower()


def int1_switches():
    names = []
    for line in (ROOT / "spice/int1.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and re.fullmatch(r"X(S|B|R|PK)\w+", words[0], re.IGNORECASE):
            names.append(words[0])
    return names


def assert_same_switch(bench, copy, original, block="spice/int1.spice"):
    copied, drawn = instance(bench, copy), instance(block, original)
    assert cell(copied) == cell(drawn), f"{bench} {copy}"
    assert parameters(copied) == parameters(drawn), f"{bench} {copy}"


def test_slew_network_holds_the_integrator_capacitors():
    for prefix in ("XCAP", "XCAN", "XCBP", "XCBN", "XCIP", "XCIN", "XCLP", "XCLN"):
        assert count("benches/slew1.sp", rf"{prefix}\d+\s") == count("spice/int1.spice", rf"{prefix}\d+\s"), prefix
        assert sizes(instance("benches/slew1.sp", f"{prefix}1")) == sizes(instance("spice/int1.spice", f"{prefix}1"))
    for copy, block in (("XCSP", "spice/int2.spice"), ("XCSN", "spice/int2.spice"),
                        ("XC1P", "spice/summer.spice"), ("XC1N", "spice/summer.spice")):
        assert sizes(instance("benches/slew1.sp", copy)) == sizes(instance(block, copy)), copy


def test_slew_network_has_every_switch_of_the_integrator():
    names = int1_switches()
    for side in ("P", "N"):
        assert {f"XSA{side}S", f"XSB{side}S", f"XBB{side}C", f"XBA{side}1", f"XBB{side}1"} <= set(names)
    for name in names:
        assert_same_switch("benches/slew1.sp", name, name)
    for name, block in (("XSEP", "spice/int2.spice"), ("XSSP", "spice/int2.spice"), ("XSRP", "spice/summer.spice")):
        assert_same_switch("benches/slew1.sp", name, name, block)


# P2 path of the stability and noise benches, and the P1 input of the noise benches
P2_PATH = ["XSAPS", "XSBPS", "XBBPC", "XBAPP", "XSANS", "XSBNS", "XBBNC", "XSANP"]


@pytest.mark.parametrize("bench, copy, original", [
    *[("benches/stab1.sp", name, name) for name in P2_PATH],
    *[("benches/noise.sp", name, name) for name in P2_PATH],
    ("benches/noise.sp", "XBMP1", "XBAP1"),
    ("benches/noise.sp", "XBMN1", "XBAN1"),
    ("benches/noise.sp", "XSMPE", "XSAPE"),
    ("benches/noise.sp", "XSMNE", "XSANE"),
    *[("benches/noise_low.sp", name, name) for name in P2_PATH],
    ("benches/noise_low.sp", "XBMP1", "XBAP1"),
    ("benches/noise_low.sp", "XBMN1", "XBAN1"),
    ("benches/noise_low.sp", "XSMPE", "XSAPE"),
    ("benches/noise_low.sp", "XSMNE", "XSANE"),
    ("benches/noise_low.sp", "XBMP2", "XBBP1"),
    ("benches/noise_low.sp", "XBMN2", "XBBN1"),
    ("benches/noise_low.sp", "XSMPW", "XSBPE"),
    ("benches/noise_low.sp", "XSMNW", "XSBNE"),
])
def test_switch_copies_follow_the_integrator(bench, copy, original):
    assert_same_switch(bench, copy, original)


def test_a_changed_switch_is_caught():
    original = instance("spice/int1.spice", "XSAPS")
    altered = [re.sub(r"^wn=.*", "wn=20u", word) for word in original]
    assert parameters(altered) != parameters(original)
    rekinded = [("bootsw" if word == "tgate" else word) for word in original]
    assert cell(rekinded) != cell(original)
