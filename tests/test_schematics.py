"""Committed schematics match their sources, and every leaf is kit devices only."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "xschem/src").glob("*.cir"))
LEAVES = ["refbuf", "bias", "vco_dac", "ring", "varunit", "vcobuf", "div23_tspc", "div23",
          "pfd", "cp", "lf", "winc", "qdiv", "obuf"]


def test_every_leaf_has_a_source():
    assert sorted(path.stem for path in SOURCES) == sorted(LEAVES)


@pytest.mark.parametrize("source", SOURCES, ids=lambda path: path.stem)
def test_schematic_is_regenerated_unchanged(source, tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/schgen.py"), str(source.relative_to(ROOT)), "--out", str(tmp_path)],
                   cwd=ROOT, check=True)
    for suffix in (".sch", ".sym"):
        assert (tmp_path / f"{source.stem}{suffix}").read_text() == (ROOT / f"xschem/{source.stem}{suffix}").read_text()


@pytest.mark.parametrize("source", SOURCES, ids=lambda path: path.stem)
def test_leaf_uses_kit_devices_and_gives_reasons(source):
    for line in source.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        name = words[0].upper()
        if name.startswith("CW"):
            continue
        assert name.startswith("X"), f"{source.stem}: {words[0]} is not a kit device"
        model = [word for word in words[1:] if "=" not in word][-1]
        assert re.match(r"sky130_fd_(pr|sc_hd)__", model), f"{source.stem}: {words[0]} uses {model}"
        assert "$" in line and line.split("$", 1)[1].strip(), f"{source.stem}: {words[0]} has no reason"
