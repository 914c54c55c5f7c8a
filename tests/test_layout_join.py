# ==============================================================================
# test_layout_join.py   Tests of the segment join of the extraction
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from layout import join

CARD = """
.model sg13g2_lv_nmos_psp psp103va type = +1
+ cfrw = '2e-16 / ng'
.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ cfrw = '((1-rfmode)*2e-16 + rfmode * 1e-18)/ng'
.model sg13g2_lv_pmos_psp psp103va type = -1
+ cfrw = '1e-16 / ng'
"""
FRINGE = {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}
KIT_CARD = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"

NETLIST = """* extracted
.subckt cell d g s vdd vss
C0 d vss 1e-15
X0 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=7u w=5u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=3p pd=8u as=4p ps=9u w=5u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=7u w=5u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=7u w=2u l=0.13u pre_layout=0
X4 d g vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=4u l=0.5u pre_layout=0
X5 vdd g d vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=4u l=0.5u pre_layout=0
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(item.split("=", 1) for item in fields[6:]))
    return found


def capacitors(text):
    return [(fields[1], fields[2], float(fields[3])) for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("Cf")]


# ------------------------------------------------------------------------------
# Known netlist
# ------------------------------------------------------------------------------

def test_segments_join_by_terminal():
    text, segments, joined = join.join(NETLIST, FRINGE)
    found = devices(text)
    assert (segments, joined) == (6, 3)
    nets, params = found["X0"]
    assert nets == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert join.value(params["w"]) == pytest.approx(15e-6)
    assert params["ng"] == "3"
    # X1 is drawn with drain and source swapped, so its as goes to the drain
    assert join.value(params["ad"]) == pytest.approx(1e-12 + 4e-12 + 1e-12)
    assert join.value(params["as"]) == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert join.value(params["pd"]) == pytest.approx(6e-6 + 9e-6 + 6e-6)
    assert join.value(params["ps"]) == pytest.approx(7e-6 + 8e-6 + 7e-6)


def test_unequal_fingers_stay_apart():
    found = devices(join.join(NETLIST, FRINGE)[0])
    assert join.value(found["X3"][1]["w"]) == pytest.approx(2e-6)
    assert found["X3"][1]["ng"] == "1"
    assert "X1" not in found and "X2" not in found


def test_fringe_written_back():
    text = join.join(NETLIST, FRINGE)[0]
    caps = capacitors(text)
    # three 5 um nmos fingers: 2e-16 F/um * 5 um * (3 - 1) per side
    assert ("g", "d", pytest.approx(2e-15)) in caps
    assert ("g", "s", pytest.approx(2e-15)) in caps
    # two 4 um pmos fingers: 1e-16 F/um * 4 um * (2 - 1) per side
    assert ("g", "d", pytest.approx(0.4e-15)) in caps
    assert ("g", "vdd", pytest.approx(0.4e-15)) in caps
    assert len(caps) == 4
    assert text.index("Cf0") < text.index(".ends")
    assert "C0 d vss 1e-15" in text


def test_fringe_read_from_card():
    assert join.fringe_per_width(CARD) == {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("w=2u", "w=2x"), "not a number"),
    (NETLIST.replace(" ps=7u w=2u", " w=2u"), "no ps"),
    (NETLIST.replace("w=2u l", "w=2u m=2 l"), "m = 2"),
    (NETLIST.replace(".ends cell", ""), "no .ends"),
    (NETLIST.replace("pre_layout=0\nX4", "pre_layout\nX4"), "without a value"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(join.JoinError, match=re.escape(message)):
        join.join(text, FRINGE)


def test_card_without_fringe_fails():
    with pytest.raises(join.JoinError, match="sg13g2_lv_pmos_psp"):
        join.fringe_per_width(CARD.replace("sg13g2_lv_pmos_psp psp103va", "other psp103va"))
    with pytest.raises(join.JoinError, match="no cfrw"):
        join.fringe_per_width(CARD.replace("'2e-16 / ng'", "2e-16"))


def test_missing_netlist_fails(tmp_path):
    assert join.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--models", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Against the kit's model
# ------------------------------------------------------------------------------

def test_joined_device_simulates_like_segments(tmp_path):
    fringe = join.fringe_per_width(KIT_CARD.read_text())
    segments = "\n".join(
        f"X{k} {'drain gate source' if k % 2 == 0 else 'source gate drain'} 0 sg13_lv_nmos w=5u l=0.13u "
        f"ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0" for k in range(4))
    cell = f".subckt {{name}} drain gate source\n{segments}\n.ends {{name}}\n"
    joined, _, count = join.join(cell.format(name="jnd"), fringe)
    assert count == 1
    models = KIT_CARD.parent / "cornerMOSlv.lib"
    deck = f"""* joined against segments
.lib {models} mos_ss
{cell.format(name='seg')}{joined}
VG1 g1 0 dc 0.3 ac 1
VG2 g2 0 dc 0.3 ac 1
VD1 d1 0 0.9
VD2 d2 0 0.9
VS1 s1 0 0
VS2 s2 0 0
XA d1 g1 s1 seg
XB d2 g2 s2 jnd
.control
op
print i(vd1) i(vd2)
ac lin 1 1e7 1e7
let w = 2*pi*1e7
print imag(i(vg1))/w imag(i(vg2))/w imag(i(vd1))/w imag(i(vd2))/w
.endc
.end
"""
    shutil.copy(KIT_CARD.parents[1] / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    values = [float(number) for number in re.findall(r"^\S+ = (\S+)$", run.stdout, re.MULTILINE)]
    assert len(values) == 6, run.stdout + run.stderr
    current_segments, current_joined, gate_segments, gate_joined, drain_segments, drain_joined = values
    assert current_joined == pytest.approx(current_segments, rel=1e-6)
    assert gate_joined == pytest.approx(gate_segments, rel=2e-3)
    assert drain_joined == pytest.approx(drain_segments, rel=2e-3)
