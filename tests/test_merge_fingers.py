import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from merge_fingers import MergeError, merge  # noqa: E402

PORTS = ["VDD", "VSS", "A", "Y"]
EXTRACTED = """* extraction
.subckt cell_flat Y A VSS VDD
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=3.1 w=2 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.5 as=0.2 ps=2.1 w=2 l=0.15
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=2 l=0.15
X3 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.15
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.3
C0 Y VSS 1.5f
C1 A Y 0.2f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_fingers_merge_with_their_junctions_in_each_fingers_orientation():
    text, count, fingers, dropped = merge(EXTRACTED, "cell", PORTS)
    assert (count, fingers, dropped) == (3, 4, 1)
    nmos = [d for d in devices(text) if "sky130_fd_pr__nfet_01v8" in d][0]
    assert nmos[1:5] == ["Y", "A", "VSS", "VSS"]
    # X1 is drawn the other way round: its as (0.2) is a drain area on Y
    assert "ad=0.5" in nmos and "as=0.9" in nmos and "pd=4.4" in nmos and "ps=5.6" in nmos
    assert "w=4" in nmos and "nf=2" in nmos


def test_other_lengths_stay_apart_and_capacitors_stay():
    text, _, _, _ = merge(EXTRACTED, "cell", PORTS)
    pmos = [d for d in devices(text) if "sky130_fd_pr__pfet_01v8" in d]
    assert sorted(d[-2] for d in pmos) == ["l=0.15", "l=0.3"]
    assert "C0 Y VSS 1.5f" in text and "C1 A Y 0.2f" in text
    assert text.splitlines()[1] == ".subckt cell VDD VSS A Y"
    assert text.rstrip().splitlines()[-1] == ".ends"


def test_ports_that_differ_fail():
    with pytest.raises(MergeError, match="ports differ"):
        merge(EXTRACTED, "cell", ["VDD", "VSS", "A", "Z"])


def test_unparsed_word_fails():
    with pytest.raises(MergeError, match="unparsed"):
        merge(EXTRACTED.replace("w=2 l=0.15\nX1", "w=2 l=0.15 oops\nX1"), "cell", PORTS)


def test_already_merged_device_fails():
    with pytest.raises(MergeError, match="multi-finger"):
        merge(EXTRACTED.replace("w=4 l=0.3", "w=4 l=0.3 nf=2"), "cell", PORTS)
