"""Corner headers, cell netlists and batch ngspice runs for the benches."""

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIMITS = ROOT / "signoff/ditra.limits.toml"

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_header(name, seed=None):
    """Model includes for a corner, as signoff writes them, for runs outside signoff."""
    corner = corners()[name]
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = f"res_{ {'nom': 'typical'}.get(res, res) }__cap_{ {'nom': 'typical'}.get(cap, cap) }".replace(" ", "")
    switch = 1 if seed else 0
    lines = [f"* {name}", f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
              f".include {COMBINED}/continuous/parameters_res_{res}.spice",
              f".include {COMBINED}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {COMBINED}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice", f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice", f".include {COMBINED}/rescap/{rescap}__lin.spice"]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def header_path(folder):
    """$SIGNOFF_HEADER under signoff, else a header written for $DITRA_CORNER (default tt)."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"])
    path = Path(folder) / "header.spice"
    path.write_text(corner_header(corner_name()))
    return path


# Drawn cells, simulated from their capacitance-only extraction as signoff does
DRAWN = ("qdiv",)
EXTRACTED = ROOT / "build/extracted"


def netlist_path(folder, schematic=False):
    """$SIGNOFF_NETLIST under signoff, else every built leaf netlist with the kit's gates.

    Outside signoff a drawn cell comes from build/extracted, as signoff/ditra.toml has it, or from its
    schematic with schematic=True.
    """
    if "SIGNOFF_NETLIST" in os.environ:
        if schematic:
            raise SimulationError("--schematic is for runs outside signoff; there signoff sim --schematic chooses")
        return Path(os.environ["SIGNOFF_NETLIST"])
    leaves = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not leaves:
        raise SimulationError("no leaf netlists in build/xschem: run make netlists")
    if not schematic:
        for cell in DRAWN:
            extracted = EXTRACTED / f"{cell}.spice"
            if not extracted.is_file() or extracted.stat().st_size == 0:
                raise SimulationError(f"{extracted} is missing: run make netlists, or pass --schematic")
            leaves = [leaf for leaf in leaves if leaf.stem != cell] + [extracted]
    path = Path(folder) / "cells.spice"
    text = [f".include {STDCELLS}"] + [leaf.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
                                         .replace("\n.end\n", "\n") for leaf in leaves]
    path.write_text("\n".join(text))
    return path


def gate_include(netlist):
    """The kit's gate library for a deck, unless the netlist already includes it.

    signoff's netlist holds only the kit gates that the leaves use, while the loop decks drive
    controls through gates of their own.
    """
    return "" if str(STDCELLS) in Path(netlist).read_text() else f".include {STDCELLS}"


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", os.environ.get("DITRA_CORNER", "tt"))


def corner_value(key):
    """vdd or temp of the corner being run."""
    environment = {"vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}[key]
    if environment in os.environ:
        return float(os.environ[environment])
    return float(corners()[corner_name()][key])


def work_folder(name):
    """$SIGNOFF_DIR under signoff, else build/run/NAME/CORNER."""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / name
    else:
        folder = ROOT / "build/run" / name / corner_name()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck_text, folder, name="deck", minutes=30):
    """Run one deck in batch on one thread; return the log text. A failed run raises."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran over {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    text = log.read_text()
    bad = [line for line in text.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line
           or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck} failed: {(bad or ['exit code %d' % done.returncode])[0]}")
    return text


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time and each named vector, on the run's own time points."""
    import numpy

    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    if path.stat().st_size == 0:
        raise SimulationError(f"{path} is empty")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if data.size == 0 or not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} holds no numbers, or NaN or infinity")
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns
