"""Warm start tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import warm_start  # noqa: E402

IC = """* Intermediate Transient Solution
* Circuit: * distia
* Recorded at simulation time: 1.08
.ic v(vdd) = 1.08
.ic v(xdut.fb) = 0.59516
.ic v(xdut.xota.x22.nr1#i1) = 0.5
.ic v(vdd#branch) = -1.3e-05
"""

DECK = """* distia transimpedance bench
vdd vdd 0 1.08
.options gmin=1e-15
.control
op
.endc
.end
"""


def test_nodesets_keep_the_nodes_and_drop_internal_ones():
    assert warm_start.nodesets(IC) == [".nodeset v(vdd)=1.08", ".nodeset v(xdut.fb)=0.59516"]


def test_nodesets_go_ahead_of_the_control_section():
    lines = warm_start.warm_deck(DECK, IC).splitlines()
    assert lines.index(".nodeset v(xdut.fb)=0.59516") < lines.index(".control")
    assert lines.index(".options gmin=1e-15") < lines.index(".nodeset v(vdd)=1.08")
    assert lines[-1] == ".end"


@pytest.mark.parametrize("text, message", [
    (".ic v(xdut.fb) = nan\n", "not a converged voltage"),
    (".ic v(xdut.fb) = 1e6\n", "not a converged voltage"),
    (".ic v(xdut.fb) = x\n", "no number"),
    ("v(xdut.fb) 0.5\n", "not a node voltage"),
    ("* only a title\n", "no node voltages"),
])
def test_nodesets_refuse_garbled_voltages(text, message):
    with pytest.raises(warm_start.WarmStartError, match=message):
        warm_start.nodesets(text)


def test_warm_deck_needs_exactly_one_control_section():
    with pytest.raises(warm_start.WarmStartError, match="0 control sections"):
        warm_start.warm_deck(DECK.replace(".control\n", "").replace(".endc\n", ""), IC)


def test_main_writes_the_deck_and_fails_without_its_inputs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert warm_start.main([]) == 1
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "warm.ic").write_text(IC)
    assert warm_start.main([]) == 0
    assert (tmp_path / "warm.sp").read_text().count(".nodeset") == 2
