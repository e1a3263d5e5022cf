"""Loop bench wiring against the top level"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Nets that the loop bench breaks, as the top level names them
BREAK = {"sense": "replica", "inn": "fb"}
RAILS = {"vdd": "vdd", "vss": "0"}


def elements(lines, keep):
    """Instances and wire loads as (name, nodes and cell or value), nets lower-cased."""
    found = {}
    for line in lines:
        words = line.split()
        if not words or not keep(words[0].lower()):
            continue
        name = words[0].lower()
        nodes = [RAILS.get(word.lower(), word.lower()) for word in words[1:]]
        found[name] = tuple(nodes)
        print(f"loop wiring: {name} {' '.join(nodes)}")
    return found


def top_level():
    text = (ROOT / "netlist" / "distia.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(text) if line.lower().startswith(".subckt distia"))
    end = next(i for i, line in enumerate(text) if line.lower().startswith(".ends") and i > start)
    return elements(text[start + 1:end], lambda name: name.startswith(("x", "cw_")))


def loop_bench(path):
    text = Path(path).read_text().splitlines()
    found = elements(text, lambda name: (name.startswith("x") and name != "xdiode") or name.startswith("cw_"))
    return {name: tuple(BREAK.get(node, node) for node in nodes) for name, nodes in found.items()}


def differences(path):
    top, loop = top_level(), loop_bench(path)
    return sorted(set(top.items()) ^ set(loop.items()))


def test_loop_bench_wires_the_leaves_as_the_top_level_does():
    assert differences(ROOT / "benches" / "loop.sp") == []


def test_a_moved_wire_is_found(tmp_path):
    text = (ROOT / "benches" / "loop.sp").read_text()
    moved = re.sub(r"^xbuf vdd 0 ao out vbn off buffer$", "xbuf vdd 0 dl out vbn off buffer", text, flags=re.M)
    assert moved != text
    (tmp_path / "loop.sp").write_text(moved)
    assert differences(tmp_path / "loop.sp") != []


def test_a_missing_wire_load_is_found(tmp_path):
    text = (ROOT / "benches" / "loop.sp").read_text()
    (tmp_path / "loop.sp").write_text(text.replace("cw_fb fb 0 10f\n", ""))
    assert differences(tmp_path / "loop.sp") != []
