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


BENCH = """* divider bench
.param vdd=1.0
vdd vdd 0 {vdd}
vsettle settle 0 dc 0 pulse(0 0 0 10n 10n 1 2)
xdiode in 0 photodiode
r1 vdd mid 1k
r2 mid 0 1k
.control
op
.endc
.param vdd=1.0
.end
"""


def test_seed_deck_sweeps_the_supply_without_dark_current():
    lines = warm_start.seed_deck(BENCH, "20m", "dark").splitlines()
    assert "dc vdd 0 $&vsupply 20m" in lines
    assert "alter @i.xdiode.idark[dc] = 0" in lines
    assert "op" not in lines
    assert lines.index(".endc") < lines.index(".param vdd=1.0", 2) < lines.index(".end")


def test_seed_deck_holds_settle_high_only_in_that_state():
    assert not any("alter @vsettle" in line for line in warm_start.seed_deck(BENCH, "10m", "dark").splitlines())
    high = warm_start.seed_deck(BENCH, "10m", "settle_high").splitlines()
    assert "alter @vsettle[dc] = $&vsupply" in high


def test_main_fails_without_its_deck_or_with_an_unknown_state(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert warm_start.main([]) == 1
    (tmp_path / "run.sp").write_text(DECK)
    assert warm_start.main(["run.sp", "nostate"]) == 1


def test_main_seeds_a_divider_with_ngspice(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    deck = BENCH.replace("xdiode in 0 photodiode\n", "")
    (tmp_path / "run.sp").write_text(deck)
    assert warm_start.main([]) == 0
    text = (tmp_path / "warm.sp").read_text()
    assert ".nodeset v(mid)=0.5" in text
    assert text.index(".nodeset") < text.index(".control")
