"""refbuf must keep ref_clk running through power-down."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt_ports(text, cell):
    match = re.search(rf"(?im)^\*?\*?\.subckt\s+{cell}\s+(.*)$", text)
    assert match, f"no .subckt {cell}"
    return match[1].split()


def test_refbuf_symbol_has_no_power_down():
    pins = re.findall(r"^B 5 .*\{name=(\w+)", (ROOT / "xschem/refbuf.sym").read_text(), re.M)
    assert sorted(pins) == sorted(["ref_in", "ref_clk", "vdd", "vss"])


def test_refbuf_netlist_has_no_power_down():
    ports = subckt_ports((ROOT / "build/xschem/refbuf.spice").read_text(), "refbuf")
    assert not [port for port in ports if re.search("pd|enable|en$", port, re.I)]
    assert ports == ["ref_in", "ref_clk", "vdd", "vss"]


def test_port_reader_rejects_a_missing_cell():
    try:
        subckt_ports(".subckt other a b\n", "refbuf")
    except AssertionError:
        return
    raise AssertionError("a missing subckt was accepted")
