"""Known-answer tests of the rail state that make guess writes (scripts/rail_state.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import rail_state  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rail_state"


def point(name):
    return rail_state.solution((CASES / name).read_text(), name)


def test_solution_reads_nodes_and_leaves_out_branches():
    a = point("point_a.out")
    assert a["xdut.bias"] == pytest.approx(1.0574)
    assert a["xdut.off"] == pytest.approx(2.56093e-08)
    assert not any("#" in name for name in a)
    assert len(a) == 9


def test_both_points_in_either_order():
    want = {"xdut.en_h": "{vdd}", "xdut.logic": "{vddl}", "xdut.off": "0", "xdut.inside": "0"}
    for order in (("point_a.out", "point_b.out"), ("point_b.out", "point_a.out")):
        got = rail_state.rail_state([point(n) for n in order], 3.3, 1.2, skip=r"xdut\.ng")
        assert got == want


def test_tolerance_is_two_millivolts():
    # 1.9 mV off ground is held, 2.1 mV is not
    got = rail_state.rail_state([point("point_a.out")], 3.3, 1.2)
    assert got["xdut.inside"] == "0"
    assert "xdut.near" not in got
    assert got["xdut.flip"] == "{vdd}"
    assert got["xdut.ng"] == "{vdd}"
    assert "vin_board" not in got
    assert "xdut.bias" not in got


def test_rails_follow_the_supplies_given():
    # at vdd 3.0 the 3.3 V nodes are at no rail
    got = rail_state.rail_state([point("point_a.out")], 3.0, 1.2)
    assert "xdut.en_h" not in got
    assert got["xdut.logic"] == "{vddl}"


@pytest.mark.parametrize("name", ["garbled.out", "no_table.out"])
def test_bad_log_fails(name):
    with pytest.raises(rail_state.BadInput):
        point(name)


def test_points_with_other_nodes_fail():
    with pytest.raises(rail_state.BadInput):
        rail_state.rail_state([point("point_a.out"), point("missing_node.out")], 3.3, 1.2)


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    assert rail_state.main(["--vdd", "3.3", "--vddl", "1.2", str(tmp_path / "none.out")]) == 1
    assert rail_state.main(["--vdd", "3.3", "--vddl", "1.2", str(CASES / "garbled.out")]) == 1


def test_command_writes_one_ic_a_node(capsys):
    assert rail_state.main(["--vdd", "3.3", "--vddl", "1.2", "--skip", r"xdut\.ng",
                            str(CASES / "point_a.out"), str(CASES / "point_b.out")]) == 0
    lines = capsys.readouterr().out.splitlines()
    ics = [line for line in lines if not line.startswith("*")]
    assert ics == [".ic v(xdut.en_h)={vdd}", ".ic v(xdut.inside)=0", ".ic v(xdut.logic)={vddl}",
                   ".ic v(xdut.off)=0"]
