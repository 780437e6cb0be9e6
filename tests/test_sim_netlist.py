import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim  # noqa: E402


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "build/xschem").mkdir(parents=True)
    (tmp_path / "build/extracted").mkdir(parents=True)
    for cell in ("obuf", "qdiv"):
        (tmp_path / f"build/xschem/{cell}.spice").write_text(
            f"** {cell} from xschem\n**.subckt {cell} a b\nm1 a b 0 0 nfet\n**.ends\n.end\n")
    (tmp_path / "build/extracted/qdiv.spice").write_text(
        "* qdiv, extracted by Magic\n.subckt qdiv a b\nX0 a b 0 0 nfet\nC0 a 0 1f\n.ends qdiv\n")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    monkeypatch.setattr(sim, "EXTRACTED", tmp_path / "build/extracted")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    return tmp_path


def test_drawn_cell_comes_from_its_extraction(project):
    text = sim.netlist_path(project).read_text()
    assert "extracted by Magic" in text and "qdiv from xschem" not in text
    assert "obuf from xschem" in text and ".subckt obuf" in text
    assert text.count(".subckt qdiv") == 1


def test_schematic_view_on_request(project):
    text = sim.netlist_path(project, schematic=True).read_text()
    assert "qdiv from xschem" in text and "extracted by Magic" not in text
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


def test_signoff_netlist_is_taken_as_it_is(project, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(project / "signoff_cells.spice"))
    assert sim.netlist_path(project) == project / "signoff_cells.spice"
    with pytest.raises(sim.SimulationError):
        sim.netlist_path(project, schematic=True)
