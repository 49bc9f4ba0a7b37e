"""Net names in every subcircuit of the IP and its benches must stay distinct when case is folded."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = sorted(ROOT.glob("ip/*.sp")) + sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("benches/blocks/*.sp"))
CASES = ROOT / "tests/cases"


def logical_lines(text):
    """SPICE lines with continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def nodes_of(line):
    """The nodes of one element line; parameters (name=value) and the model or subcircuit name go."""
    words = re.sub(r"%\w+\(|[()\[\]]", " ", line).split()
    kind = words[0][0].lower()
    if kind in "xa":
        return [word for word in words[1:] if "=" not in word][:-1]
    if kind in "rclvi":
        return words[1:3]
    if kind == "k":
        return []
    return words[1:5]


def case_clashes(text):
    """[(subcircuit, names)] for every group of nets in one scope that differ only in case."""
    scopes, current = {"(top)": set()}, "(top)"
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            words = line.split()
            current = words[1]
            scopes[current] = {word for word in words[2:] if "=" not in word}
        elif lowered.startswith(".ends"):
            current = "(top)"
        elif line.startswith("."):
            continue
        else:
            scopes[current].update(nodes_of(line))
    clashes = []
    for scope, nets in scopes.items():
        folded = {}
        for net in nets:
            folded.setdefault(net.lower(), set()).add(net)
        clashes += [(scope, sorted(names)) for names in folded.values() if len(names) > 1]
    return clashes


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: str(path.relative_to(ROOT)))
def test_no_nets_differ_only_in_case(path):
    assert case_clashes(path.read_text()) == []


def test_netlists_found():
    assert len(NETLISTS) > 20


def test_clash_found_in_known_case():
    clashes = case_clashes((CASES / "case_clash.sp").read_text())
    assert clashes == [("controller_slice", ["ABOVE", "above"])]


def test_clash_found_across_continuation_line():
    text = "* t\n.subckt a IN OUT\nX1 IN\n+ in OUT inv\n.ends a\n"
    assert case_clashes(text) == [("a", ["IN", "in"])]


def test_distinct_names_pass():
    text = "* t\n.subckt a ABOVE_H above VDD\nX1 ABOVE_H above VDD inv\n.ends a\n"
    assert case_clashes(text) == []


def test_same_name_in_two_subcircuits_passes():
    text = "* t\n.subckt a IN\nR1 IN x 1k\n.ends a\n.subckt b in\nR1 in y 1k\n.ends b\n"
    assert case_clashes(text) == []
