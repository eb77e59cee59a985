"""Hand-written levels against each bench's cells."""

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "durix.toml").read_text())
BENCHES = [bench for bench in CONFIG["bench"] if "benches/" in bench.get("command", "") and "cell" in bench]


def subcircuits(text):
    """{name: [ports]} and [(instance, subckt, nodes)] of a SPICE text, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    defined, instances = {}, []
    for line in text.split("\n"):
        words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
        if not words:
            continue
        if words[0].lower() == ".subckt":
            defined[words[1].lower()] = words[2:]
        elif words[0][0] in "xX":
            instances.append((words[0], words[-1].lower(), words[1:-1]))
    return defined, instances


def levels_of(bench):
    """The hand-written levels that a bench's script includes, by the script's argument where it serves
    several benches."""
    found = re.search(r"benches/(\w+)\.py(?:\s+(\w+))?", bench["command"])
    script, argument = found[0].split()[0], found[2]
    specification = importlib.util.spec_from_file_location(Path(script).stem, ROOT / script)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module.LEVELS_OF[argument] if argument else module.LEVELS


@pytest.mark.parametrize("bench", BENCHES, ids=[bench["name"] for bench in BENCHES])
def test_bench_cells_are_library_cells(bench):
    cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
    assert set(cells) <= set(CONFIG["library"]["cells"])


@pytest.mark.parametrize("bench", BENCHES, ids=[bench["name"] for bench in BENCHES])
def test_every_instance_resolves(bench):
    cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
    levels = levels_of(bench)

    # Gather what the bench's deck holds
    texts = [(ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in cells]
    texts += [(ROOT / "spice" / level).read_text() for level in levels]
    defined, instances = {}, []
    for text in texts:
        more, used = subcircuits(text)
        defined |= more
        instances += used

    # Resolve every instance by name and pin count
    for instance, name, nodes in instances:
        assert name in defined, f"{bench['name']}: {instance} needs {name}, which is in none of its cells or levels"
        assert len(nodes) == len(defined[name]), \
            f"{bench['name']}: {instance} has {len(nodes)} nodes for the {len(defined[name])} ports of {name}"


def test_subcircuits_reads_continuations_and_parameters():
    defined, instances = subcircuits(".subckt pair A B\n+ VDD VSS params: k=1\nx1 A mid VDD\n+ VSS inv m=2\n.ends\n")
    assert defined == {"pair": ["A", "B", "VDD", "VSS"]}
    assert instances == [("x1", "inv", ["A", "mid", "VDD", "VSS"])]
