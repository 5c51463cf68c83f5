"""Finger merging tests"""

import pytest

from meldflash import netlist

FINGERS = """* test
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=1 l=0.15
X4 a b g vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.2
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X7 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=3
C0 a b 1.5f
.ends
"""


def test_fingers_merge_into_one_multiplied_device():
    text, counts = netlist.merge_parallel(FINGERS)
    assert counts == {"merged": 2, "dropped": 2}
    merged = [line for line in text.splitlines() if line.startswith("X0 ")]
    assert len(merged) == 1
    words = dict(word.split("=") for word in merged[0].split()[6:])
    assert words["m"] == "3" and words["mult"] == "3"
    assert words["w"] == "2" and words["l"] == "0.15"

    # each node keeps its own diffusion, averaged over the fingers
    assert float(words["ad"]) == pytest.approx((0.3 + 0.3 + 0.3) / 3)
    assert float(words["as"]) == pytest.approx((0.6 + 0.6 + 0.3) / 3)
    assert float(words["ps"]) == pytest.approx((4.6 + 4.6 + 2.3) / 3)


def test_other_devices_and_parasitics_stay():
    text, _ = netlist.merge_parallel(FINGERS)
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith((".", "*"))]
    assert names == ["X0", "X3", "X4", "X7", "C0"]


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        netlist.merge_parallel("X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n")
    with pytest.raises(ValueError):
        netlist.merge_parallel(FINGERS.replace("w=1 l=0.15", "w=1 l=0.15 m=2"))
    with pytest.raises(ValueError):
        netlist.merge_parallel(FINGERS.replace("ps=2.3 w=1", "ps 2.3 w=1"))
