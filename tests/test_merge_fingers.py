import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FINGERS = [
    "X0 p2 g2 vss vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.4 ps=2.8 w=2 l=0.15",
    "X1 vss g2 p2 vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.33 ps=2.33 w=2 l=0.15",
    "X2 p2 g2 vss vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.4 ps=2.8 w=2 l=0.15",
    "X3 p3 g3 vss vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.4 ps=2.8 w=2 l=0.15",
    "X4 vddpa g2 vddpa vddpa sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=1.2k ps=6.1k w=5 l=0.18",
    "Cw0 p2 vss 1e-15",
]


def test_parallel_fingers_become_one_device():
    merged = merge_fingers.merge(FINGERS)
    devices = [line for line in merged if "fet" in line]
    assert len(devices) == 3
    first = merge_fingers.parse(devices[0])
    assert first[1] == ["p2", "g2", "vss", "vss"]
    assert merge_fingers.number(first[3]["w"]) == pytest.approx(6)
    assert first[3]["nf"] == "3"
    # a swapped finger adds its source area to the drain side
    assert merge_fingers.number(first[3]["ad"]) == pytest.approx(0.33 * 3)
    assert merge_fingers.number(first[3]["ps"]) == pytest.approx(2.8 * 3)
    assert "Cw0 p2 vss 1e-15" in merged


def test_other_nets_stay_apart():
    merged = merge_fingers.merge(FINGERS)
    assert any(line.split()[1:3] == ["p3", "g3"] and "nf=1" in line for line in merged)
    load = next(line for line in merged if "pfet" in line)
    assert merge_fingers.number(merge_fingers.parse(load)[3]["as"]) == pytest.approx(1200)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 p2 g2 vss vss sky130_fd_pr__nfet_01v8 ad=0.3x pd=2 as=0.3 ps=2 w=2 l=0.15"])
