"""Corner headers, cell netlists and batch ngspice runs for the benches."""

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"

LIMITS = ROOT / "signoff/ditra.limits.toml"
CROSSINGS = ROOT / "benches/crossings.toml"

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SimulationError(RuntimeError):
    pass


def corners(crossings=True):
    """The locked corners, and the crossings of benches/crossings.toml for runs outside signoff."""
    found = {}
    for path in (LIMITS, CROSSINGS) if crossings else (LIMITS,):
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle)["corner"]:
                if corner["name"] in found:
                    raise SimulationError(f"corner {corner['name']} is defined twice")
                found[corner["name"]] = corner
    return found


def crossing_names():
    with open(CROSSINGS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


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
CONFIGURATION = ROOT / "signoff/ditra.toml"
KIT_PREFIX = "sky130_fd_sc_hd__"


def kit_cells(configuration=None):
    """The kit cells that the leaves and the benches' drivers use, as signoff/ditra.toml lists them.

    Each has signoff's [[cell]] key with parasitics = "c", so signoff simulates a capacitance-only extraction
    of the kit's own layout; `make netlists` writes the same extractions into build/extracted.
    """
    with open(configuration or CONFIGURATION, "rb") as handle:
        entries = tomllib.load(handle).get("cell", [])
    cells = tuple(entry["name"] for entry in entries if entry["name"].startswith(KIT_PREFIX))
    for entry in entries:
        if entry["name"].startswith(KIT_PREFIX) and entry.get("parasitics") != "c":
            raise SimulationError(f"{entry['name']} in {configuration or CONFIGURATION} is not extracted (parasitics)")
    if not cells:
        raise SimulationError(f"{configuration or CONFIGURATION} lists no kit cell")
    return cells


def first_definitions(text):
    """The netlist with every .subckt after the first of its name dropped, as ngspice itself keeps the first
    and ignores the rest; returns the text and the comment line before each kept definition."""
    kept, before, names, skipping, previous = [], {}, set(), False, ""
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if len(words) < 2:
                raise SimulationError(f"a .subckt line with no name: {line!r}")
            name = words[1]
            if name in names:
                skipping = True
                continue
            names.add(name)
            before[name] = previous
        if skipping:
            if head == ".ends":
                skipping = False
            continue
        kept.append(line)
        if line.strip():
            previous = line
    if skipping:
        raise SimulationError("a .subckt with no .ends")
    return "\n".join(kept) + "\n", before


def check_kit_extracted(before, cells):
    """Each kit cell is defined, and from its extraction (the comment that Magic's netlist starts with)."""
    missing = [cell for cell in cells if cell not in before]
    if missing:
        raise SimulationError(f"the netlist defines no {', '.join(missing)}: list it in the bench's cells")
    plain = [cell for cell in cells if "extracted by Magic" not in before[cell]]
    if plain:
        raise SimulationError(f"the netlist's first {', '.join(plain)} is not the kit layout's extraction")


def netlist_path(folder, schematic=False, cells=None):
    """The run's cells, each subcircuit defined once and every kit cell from its extraction.

    Under signoff this is $SIGNOFF_NETLIST, whose kit cells the bench's cell list puts first as extractions,
    while each leaf's part still carries the kit's plain SPICE after them; those later copies, which ngspice
    would ignore with a warning, are dropped. Outside signoff the same netlist is built from build/extracted
    and every built leaf netlist; a drawn cell comes from its extraction, or from its schematic with
    schematic=True. cells: the kit cells that must be present (default: every one the configuration lists).
    """
    cells = kit_cells() if cells is None else cells
    path = Path(folder) / "cells_once.spice"
    if "SIGNOFF_NETLIST" in os.environ:
        if schematic:
            raise SimulationError("--schematic is for runs outside signoff; there signoff sim --schematic chooses")
        text, before = first_definitions(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        check_kit_extracted(before, cells)
        path.write_text(text)
        return path
    leaves = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not leaves:
        raise SimulationError("no leaf netlists in build/xschem: run make netlists")
    kit = [EXTRACTED / f"{cell}.spice" for cell in cells]
    drawn = [] if schematic else [EXTRACTED / f"{cell}.spice" for cell in DRAWN]
    for extracted in kit + drawn:
        if not extracted.is_file() or extracted.stat().st_size == 0:
            raise SimulationError(f"{extracted} is missing: run make netlists" + (", or pass --schematic" if extracted in drawn else ""))
    leaves = [leaf for leaf in leaves if schematic or leaf.stem not in DRAWN] + drawn
    parts = [part.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends").replace("\n.end\n", "\n")
             for part in kit + leaves]
    text, before = first_definitions("\n".join(parts))
    check_kit_extracted(before, cells)
    path.write_text(text)
    return path


def kit_gates_defined(netlist, cells=None):
    """No deck includes the kit's plain gate SPICE: the netlist must define each kit gate that the
    benches use (every cell of kit_cells(), or those given) from its extraction. Returns an empty line for
    the deck, or raises."""
    _, before = first_definitions(Path(netlist).read_text())
    check_kit_extracted(before, kit_cells() if cells is None else cells)
    return ""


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
