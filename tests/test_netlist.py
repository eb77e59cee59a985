"""Netlisting tests."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "netlist.py"
CELLS = sorted((ROOT / "xschem" / "cells").glob("*.sch"))

specification = importlib.util.spec_from_file_location("netlist", SCRIPT)
netlist = importlib.util.module_from_spec(specification)
specification.loader.exec_module(netlist)

CHAIN = """** sch_path: /cells/chain.sch
**.subckt chain IN OUT VDD VSS
*.ipin IN
*.opin OUT
*.iopin VDD
*.iopin VSS
M1 n1 IN VDD VDD pmos_lvt l=20n nfin=2
M2 n1 IN VSS VSS nmos_lvt l=20n nfin=2
M3 n2 n1 VDD VDD pmos_lvt l=20n
+ nfin=4
M4 n2 n1 VSS VSS nmos_lvt l=20n nfin=4
M5 OUT n2 VDD VDD pmos_lvt l=20n nfin=8
M6 OUT n2 VSS VSS nmos_lvt l=20n nfin=8
C1 n2 0 {2f*cscale} m=1
**.ends
.end
"""

PAIR = """** sch_path: /cells/pair.sch
**.subckt pair IN OUT VDD VSS
*.ipin IN
*.opin OUT
*.iopin VDD
*.iopin VSS
x1 IN half VDD VSS inverter
x2 half OUT VDD VSS inverter
**.ends

* expanding   symbol:  inverter.sym # of pins=4
** sym_path: /cells/inverter.sym
** sch_path: /cells/inverter.sch
.subckt inverter A Y VDD VSS
*.ipin A
*.opin Y
*.iopin VDD
*.iopin VSS
M1 inner A VDD VDD pmos_lvt l=20n nfin=2
M2 inner A VSS VSS nmos_lvt l=20n nfin=2
M3 Y inner VDD VDD pmos_lvt l=20n nfin=2
M4 Y inner VSS VSS nmos_lvt l=20n nfin=2
.ends

.end
"""


def blocks(text):
    """{name: (ports, lines)} of every .subckt in a netlist."""
    found, name = {}, None
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = (words[2:], [])
        elif words[:1] == [".ends"]:
            name = None
        elif name and line.strip():
            found[name][1].append(line)
    return found


def wire_loads(lines):
    """[(net, other node)] of the {wire} capacitors among the lines."""
    return [(line.split()[1], line.split()[2]) for line in lines if line.split()[-1] == "{wire}"]


# wire loads on text

def test_each_local_net_gets_one_load():
    cells = blocks(netlist.with_wire_loads(CHAIN))
    ports, lines = cells["chain"]
    assert ports == ["IN", "OUT", "VDD", "VSS"]
    assert sorted(wire_loads(lines)) == [("n1", "VSS"), ("n2", "VSS")]


def test_ports_and_ground_get_no_load():
    loaded = {net for net, _ in wire_loads(blocks(netlist.with_wire_loads(CHAIN))["chain"][1])}
    assert not loaded & {"IN", "OUT", "VDD", "VSS", "0"}


def test_devices_survive_and_comments_go():
    lines = blocks(netlist.with_wire_loads(CHAIN))["chain"][1]
    devices = [line for line in lines if line.split()[-1] != "{wire}"]
    assert [line.split()[0] for line in devices] == ["M1", "M2", "M3", "M4", "M5", "M6", "C1"]
    assert "M3 n2 n1 VDD VDD pmos_lvt l=20n nfin=4".split() in [line.split() for line in devices]
    assert not any(line.startswith("*") for line in lines)


def test_hierarchy_gets_loads_in_both_blocks():
    text = netlist.with_wire_loads(PAIR)
    cells = blocks(text)
    assert list(cells) == ["pair", "inverter"]
    assert wire_loads(cells["pair"][1]) == [("half", "VSS")]
    assert wire_loads(cells["inverter"][1]) == [("inner", "VSS")]
    assert re.search(r"(?m)^\.ends pair$", text) and re.search(r"(?m)^\.ends inverter$", text)


def test_diode_connected_net_gets_one_load():
    mirror = (".subckt mirror IN OUT VDD VSS\n"
              "M1 gate gate VDD VDD pmos_lvt l=20n nfin=2\n"
              "M2 OUT gate VDD VDD pmos_lvt l=20n nfin=2\n"
              "M3 gate IN VSS VSS nmos_lvt l=20n nfin=2\n"
              ".ends\n")
    assert wire_loads(blocks(netlist.with_wire_loads(mirror))["mirror"][1]) == [("gate", "VSS")]


def test_long_port_list_keeps_every_port():
    bank = ("**.subckt bank NODE B0 B1 B2\n*+ B3 VDD VSS\n*.iopin NODE\n"
            "C1 NODE x0 {1f*cscale} m=1\nM1 x0 B0 VDD VDD pmos_lvt l=20n nfin=2\n**.ends\n.end\n")
    ports, lines = blocks(netlist.with_wire_loads(bank))["bank"]
    assert ports == ["NODE", "B0", "B1", "B2", "B3", "VDD", "VSS"]
    assert wire_loads(lines) == [("x0", "VSS")]


def test_text_without_subckt_fails():
    with pytest.raises(SystemExit):
        netlist.with_wire_loads("* no cell here\nM1 a b c d nmos_lvt l=20n nfin=1\n.end\n")
    with pytest.raises(SystemExit):
        netlist.with_wire_loads("")


# end to end through xschem

def netlist_of(schematic, folder):
    output = Path(folder) / (schematic.stem + ".spice")
    subprocess.run([sys.executable, str(SCRIPT), str(schematic), str(output)], check=True, cwd=ROOT)
    return output.read_text()


def test_tap_buffer_end_to_end(tmp_path):
    cells = blocks(netlist_of(ROOT / "xschem" / "cells" / "tap_buffer.sch", tmp_path))
    ports, lines = cells["tap_buffer"]
    assert ports == ["IN", "OUT", "VDD", "VSS"]
    assert wire_loads(lines) == [("mid", "VSS")]
    assert sorted(line.split()[0] for line in lines if line.startswith("M")) == ["M1", "M2", "M3", "M4"]


def test_escaped_values_reach_the_netlist(tmp_path):
    ports, lines = blocks(netlist_of(ROOT / "tests" / "cases" / "rc_ladder.sch", tmp_path))["rc_ladder"]
    assert ports == ["IN", "OUT", "VDD", "VSS"]
    assert "R1 IN mid {10k*rscale} m=1" in lines
    assert "C1 mid VSS {10p*cscale} m=1" in lines
    assert "R2 mid OUT {3k*rscale} m=1" in lines
    assert wire_loads(lines) == [("mid", "VSS")]


@pytest.mark.parametrize("schematic", CELLS, ids=[cell.stem for cell in CELLS])
def test_cell_passives_follow_the_corner(schematic, tmp_path):
    # Check every R and C, because xschem quietly writes the symbol default (1k, 1p) for an unescaped {value}
    for name, (_, lines) in blocks(netlist_of(schematic, tmp_path)).items():
        for line in lines:
            scale = {"R": "rscale", "C": "cscale"}.get(line[0].upper())
            if scale and not line.startswith("Cwire_"):
                assert scale in line, f"{name}: {line}"
