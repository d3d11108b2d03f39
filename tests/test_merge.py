"""Parallel-unit merge tests."""
import pytest

from mysdra.merge import NetlistError, merge

HEAD = ".subckt cell a b c vdd vss\n"
TAIL = ".ends cell\n"
UNIT = "sky130_fd_pr__pfet_g5v0d10v5"


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_become_one_array():
    text = HEAD + (
        f"X1 a b vdd vdd {UNIT} ad=1 as=3 pd=4 ps=8 w=4 l=2\n"
        f"X2 a b vdd vdd {UNIT} ad=3 as=1 pd=4 ps=4 w=4 l=2\n"
        f"X3 a b vdd vdd {UNIT} ad=2 as=2 pd=4 ps=6 w=4 l=2\n"
    ) + TAIL
    merged, summary = merge(text)
    (line,) = instances(merged)
    assert line[1:5] == ["a", "b", "vdd", "vdd"]
    assert "m=3" in line and "mult=3" in line
    assert "ad=2" in line and "as=2" in line and "ps=6" in line
    assert summary == {"units": 3, "dummies": 0, "instances": 1}


def test_swapped_drain_and_source_merge_with_their_junctions():
    text = HEAD + (
        f"X1 a b c vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=5 pd=1 ps=5 w=2 l=1\n"
        f"X2 c b a vss sky130_fd_pr__nfet_g5v0d10v5 ad=5 as=1 pd=5 ps=1 w=2 l=1\n"
    ) + TAIL
    merged, _ = merge(text)
    (line,) = instances(merged)
    assert line[1] == "a" and line[3] == "c"
    assert "ad=1" in line and "as=5" in line and "m=2" in line


def test_unequal_sizes_stay_apart_and_dummies_go():
    text = HEAD + (
        f"X1 a b vdd vdd {UNIT} w=4 l=2\n"
        f"X2 a b vdd vdd {UNIT} w=4 l=1\n"
        f"X3 vdd vdd vdd vdd {UNIT} w=4 l=2\n"
        "C1 a vss 1e-15\n"
    ) + TAIL
    merged, summary = merge(text)
    assert len(instances(merged)) == 2
    assert summary["dummies"] == 1
    assert "C1 a vss 1e-15" in merged
    assert all("m=" not in " ".join(line) for line in instances(merged))


def test_continuation_lines_are_joined():
    text = HEAD + f"X1 a b vdd vdd {UNIT}\n+ w=4 l=2\nX2 a b vdd vdd {UNIT} w=4 l=2\n" + TAIL
    merged, _ = merge(text)
    assert "m=2" in merged


@pytest.mark.parametrize("text", [
    f"X1 a b vdd vdd {UNIT} w=4 l=2\n",
    HEAD + f"X1 a b vdd vdd {UNIT} w=4 l=2 garbage\n" + TAIL,
    HEAD + f"X1 a b vdd vdd {UNIT} w=4\n" + TAIL,
    HEAD + f"X1 a b vdd vdd {UNIT} w=4 l=2 m=2\n" + TAIL,
    HEAD + "C1 a vss 1e-15\n" + TAIL,
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        merge(text)
