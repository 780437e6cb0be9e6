import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim  # noqa: E402

KIT = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1")


def kit_text(cell, extracted):
    head = f"* {cell}, extracted by Magic\n" if extracted else ""
    return f"{head}.subckt {cell} A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n.ends {cell}\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "build/xschem").mkdir(parents=True)
    (tmp_path / "build/extracted").mkdir(parents=True)
    for cell in ("obuf", "qdiv"):
        (tmp_path / f"build/xschem/{cell}.spice").write_text(
            f"** {cell} from xschem\n**.subckt {cell} a b\nm1 a b 0 0 nfet\n**.ends\n.end\n")
    (tmp_path / "build/extracted/qdiv.spice").write_text(
        "* qdiv, extracted by Magic\n.subckt qdiv a b\nX0 a b 0 0 nfet\nC0 a 0 1f\n.ends qdiv\n")
    for cell in KIT:
        (tmp_path / f"build/extracted/{cell}.spice").write_text(kit_text(cell, True))
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    monkeypatch.setattr(sim, "EXTRACTED", tmp_path / "build/extracted")
    monkeypatch.setattr(sim, "kit_cells", lambda configuration=None: KIT)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    return tmp_path


def test_drawn_cell_comes_from_its_extraction(project):
    text = sim.netlist_path(project).read_text()
    assert "qdiv, extracted by Magic" in text and "qdiv from xschem" not in text
    assert "obuf from xschem" in text and ".subckt obuf" in text
    assert text.count(".subckt qdiv") == 1


def test_kit_cells_come_first_from_their_extraction(project):
    text = sim.netlist_path(project).read_text()
    for cell in KIT:
        assert text.count(f".subckt {cell} ") == 1
        assert text.index(f".subckt {cell} ") < text.index(".subckt obuf")
    assert sim.kit_gates_defined(project / "cells_once.spice") == ""


def test_schematic_view_on_request(project):
    text = sim.netlist_path(project, schematic=True).read_text()
    assert "qdiv from xschem" in text and "qdiv, extracted by Magic" not in text
    assert "\n.end\n" not in text


@pytest.mark.parametrize("broken", ["missing", "empty"])
def test_missing_extraction_fails(project, broken):
    extracted = project / "build/extracted/qdiv.spice"
    if broken == "missing":
        extracted.unlink()
    else:
        extracted.write_text("")
    with pytest.raises(sim.SimulationError, match="make netlists"):
        sim.netlist_path(project)
    assert "qdiv from xschem" in sim.netlist_path(project, schematic=True).read_text()


def test_missing_kit_extraction_fails_in_both_views(project):
    (project / f"build/extracted/{KIT[1]}.spice").unlink()
    for schematic in (False, True):
        with pytest.raises(sim.SimulationError, match="make netlists"):
            sim.netlist_path(project, schematic=schematic)


def signoff_netlist(project, first_extracted=True):
    """signoff's shape: the extraction first where the bench lists it, then each leaf with the kit's copies."""
    parts = [kit_text(KIT[0], True) if first_extracted else "", kit_text(KIT[1], True), "* cp",
             kit_text(KIT[0], False), ".subckt cp a b\nX1 a b 0 0 0 b sky130_fd_sc_hd__inv_1\n.ends", "* winc",
             kit_text(KIT[1], False), kit_text(KIT[0], False), ".subckt winc a b\nm1 a b 0 0 nfet\n.ends"]
    path = project / "signoff_cells.spice"
    path.write_text("\n".join(parts))
    return path


def test_signoff_netlist_keeps_each_first_definition(project, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_netlist(project)))
    text = sim.netlist_path(project).read_text()
    for cell in KIT + ("cp", "winc"):
        assert text.count(f".subckt {cell} ") == 1
    assert text.count("extracted by Magic") == 2 and "X1 a b 0 0 0 b sky130_fd_sc_hd__inv_1" in text
    assert "m1 a b 0 0 nfet" in text
    with pytest.raises(sim.SimulationError):
        sim.netlist_path(project, schematic=True)


def test_signoff_netlist_with_a_plain_kit_cell_first_fails(project, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_netlist(project, first_extracted=False)))
    with pytest.raises(sim.SimulationError, match="sky130_fd_sc_hd__inv_1"):
        sim.netlist_path(project)


def test_a_kit_cell_missing_from_the_netlist_fails(project, monkeypatch):
    path = project / "signoff_cells.spice"
    path.write_text(kit_text(KIT[0], True))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(sim.SimulationError, match="sky130_fd_sc_hd__nor2_1"):
        sim.netlist_path(project)
    assert sim.netlist_path(project, cells=KIT[:1]).read_text().count(".subckt") == 1


def test_garbled_subcircuits_fail():
    with pytest.raises(sim.SimulationError, match="no .ends"):
        sim.first_definitions(".subckt a x\nr1 x 0 1\n.subckt a x\nr1 x 0 2\n")
    with pytest.raises(sim.SimulationError, match="no name"):
        sim.first_definitions(".subckt\n.ends\n")


def test_the_configuration_lists_extracted_kit_cells(tmp_path):
    cells = sim.kit_cells()
    assert "sky130_fd_sc_hd__dfxbp_1" in cells and "sky130_fd_sc_hd__inv_2" in cells
    plain = tmp_path / "plain.toml"
    plain.write_text('[[cell]]\nname = "sky130_fd_sc_hd__inv_1"\nschematic = ""\n')
    with pytest.raises(sim.SimulationError, match="not extracted"):
        sim.kit_cells(plain)
    none = tmp_path / "none.toml"
    none.write_text('[[cell]]\nname = "qdiv"\n')
    with pytest.raises(sim.SimulationError, match="no kit cell"):
        sim.kit_cells(none)


def test_every_transistor_bench_lists_the_kit_cells():
    import tomllib
    root = Path(__file__).resolve().parent.parent
    with open(root / "signoff/ditra.toml", "rb") as handle:
        benches = [bench for bench in tomllib.load(handle)["bench"] if "cell" in bench]
    assert len(benches) >= 4
    for bench in benches:
        assert set(sim.kit_cells()) <= set(bench["cell"]), bench["name"]
    sys.path.insert(0, str(root / "benches"))
    import quadpath
    with open(root / "signoff/qdiv.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    (alone,) = [bench for bench in configuration["bench"] if bench["name"] == "qdiv_alone"]
    assert set(quadpath.CLOCK_CELLS) <= set(alone["cell"])
    assert set(quadpath.CLOCK_CELLS) == set(sim.kit_cells(root / "signoff/qdiv.toml"))


def test_crossings_join_the_locked_corners(tmp_path, monkeypatch):
    names = sim.corners()
    assert {"tt", "ss_hot", "ff_cold"} <= set(names) and set(sim.crossing_names()) <= set(names)
    assert names["ff_hot_low"]["vdd"] == 1.71 and names["ff_hot_low"]["temp"] == 125
    assert names["ss_cold"]["temp"] == -40 and names["ss_rc_low"]["res"] == "low"
    assert set(sim.corners(crossings=False)) == {"tt", "ss_hot", "ff_cold"}
    twice = tmp_path / "twice.toml"
    twice.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    monkeypatch.setattr(sim, "CROSSINGS", twice)
    with pytest.raises(sim.SimulationError, match="twice"):
        sim.corners()
