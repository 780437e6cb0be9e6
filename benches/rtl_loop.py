"""Model runs with the logic in the loop, through cocotb on Icarus, for the model bench."""

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches" / "cosim"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import simulate  # noqa: E402
from measures import signed_peak, worst  # noqa: E402

COLD_C = -40.0
HOT_C = 125.0
RAMP_RATE_C_PER_S = 1e4
LOCK_PHASES = 16
BANK_STEP_UNITS = (1, -1)
NS = (13, 20)

# The worst lock time falls where the target lies near the middle between two bands, and that
# can be at any N, so every N is run. Each group of four N is one simulation.
LOCK_NS = tuple(range(13, 21))
LOCK_GROUP = 4


def jobs(lock_phases=LOCK_PHASES):
    """The runs, grouped into simulations that can go side by side; each ramp is one simulation."""
    grouped = {}
    for first in range(0, len(LOCK_NS), LOCK_GROUP):
        group = LOCK_NS[first:first + LOCK_GROUP]
        grouped[f"lock_{group[0]}_to_{group[-1]}"] = [{"kind": "lock", "n": n, "phases": lock_phases}
                                                      for n in group]
    grouped["bank_step"] = [{"kind": "bank_step", "n": n, "units": units} for n in NS for units in BANK_STEP_UNITS]
    for n in NS:
        for name, start, stop in (("rising", COLD_C, HOT_C), ("falling", HOT_C, COLD_C)):
            grouped[f"ramp_{n}_{name}"] = [{"kind": "ramp", "n": n, "start_c": start, "stop_c": stop,
                                            "rate_c_per_s": RAMP_RATE_C_PER_S}]
    return grouped


def run_jobs(params, folder, grouped, workers=1):
    """Run each group in its own simulation, at most workers at once; returns every run's result."""
    from model.parameters import save

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "parameters.json"
    save(params, parameters)
    simulate.build(folder / "sim")

    def one(name):
        job = {"parameters": str(parameters.resolve()), "runs": grouped[name]}
        began = time.time()
        icarus = simulate.build(folder / "sim", fresh=False)
        result = simulate.run(icarus, "loop_runs", folder / "sim", folder / name, job)
        for run in result["runs"]:
            run["simulation"] = name
            run["wall_s"] = round(time.time() - began, 1)
        return result["runs"]

    if workers <= 1:
        outcome = [one(name) for name in grouped]
    else:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            outcome = list(pool.map(one, grouped))
    return [run for runs in outcome for run in runs]


def figures(runs):
    """The model bench's rows from the runs, and the misses of runs that never locked.

    lock_time_us is inf if some phase never locked, and lock_time_n and lock_time_phase name the
    run where the worst lies (the first of equal ones). A ramp that finds no lock before it starts
    counts as one lol flag. The vctrl extremes and the bank step peak are worsts over every run,
    so they are None when some ramp or step never locked.
    """
    kinds = {kind: [run for run in runs if run["kind"] == kind] for kind in ("lock", "ramp", "bank_step")}
    for kind, found in kinds.items():
        if not found:
            raise ValueError(f"no {kind} run in the results")
    misses = [miss for run in kinds["lock"] for miss in run["misses"]]
    misses += [run["miss"] for kind in ("ramp", "bank_step") for run in kinds[kind] if not locked(run)]
    starts = []
    for run in kinds["lock"]:
        if len(run["times_us"]) != run["phases"]:
            raise ValueError(f"N {run['n']}: {len(run['times_us'])} lock times for {run['phases']} phases")
        starts += [(run["n"], index, run["phases"], value) for index, value in enumerate(run["times_us"])]
    lock, position = worst([start[3] for start in starts])
    n, phase, phases, _ = starts[position]
    ramps = [run for run in kinds["ramp"] if locked(run)]
    steps = [abs(run["peak_ns"]) for run in kinds["bank_step"] if locked(run)]
    every_ramp = len(ramps) == len(kinds["ramp"])
    return {"lock_time_us": math.inf if lock is None else lock, "lock_time_n": n, "lock_time_phase": phase,
            "lock_time_phases": phases,
            "ramp_lol_flags": sum(run["lol_flags"] for run in ramps) + len(kinds["ramp"]) - len(ramps),
            "ramp_vctrl_min_v": min(run["vctrl_min_v"] for run in ramps) if every_ramp else None,
            "ramp_vctrl_max_v": max(run["vctrl_max_v"] for run in ramps) if every_ramp else None,
            "bank_step_peak_ns": max(steps) if len(steps) == len(kinds["bank_step"]) else None,
            "ramp_start_gap_mv": start_gap_mv(ramps) if every_ramp else None,
            "misses": misses}


def start_gap_mv(ramps):
    """The signed vctrl at lock less its settled value of largest magnitude over every ramp's starts.

    None when some start's band and bank cannot reach the target inside the tuning range.
    """
    gaps = []
    for run in ramps:
        if len(run["residuals_v"]) != len(run["settled_v"]):
            raise ValueError(f"N {run['n']}: {len(run['residuals_v'])} residuals for {len(run['settled_v'])} "
                             "settled values")
        for vctrl, settled in zip(run["residuals_v"], run["settled_v"]):
            if settled is None:
                return None
            gaps.append(vctrl - settled)
    return 1e3 * signed_peak(gaps)


def locked(run):
    """A ramp's or bank step's own word on whether it found lock before it began."""
    value = run["locked"]
    if not isinstance(value, bool):
        raise ValueError(f"locked must be True or False, got {value!r}")
    return value


def rtl_loop_figures(params, folder, workers=1, lock_phases=LOCK_PHASES):
    """Lock time, ramps and bank step with the logic in the loop; figures and every run with its CPU time."""
    runs = run_jobs(params, folder, jobs(lock_phases), workers=workers)
    return {**figures(runs), "runs": runs}


if __name__ == "__main__":
    import argparse
    import json

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="loop parameter file (JSON), nominal parameters if left out")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--only", nargs="*", help="run only these simulations")
    parser.add_argument("--folder", default=str(ROOT / "build" / "cosim" / "rtl_loop"))
    args = parser.parse_args()

    from model.parameters import load, nominal_parameters

    chosen = load(args.parameters) if args.parameters else nominal_parameters()
    grouped = jobs()
    if args.only:
        grouped = {name: grouped[name] for name in args.only}
    results = run_jobs(chosen, args.folder, grouped, workers=args.workers)
    for run in results:
        print(json.dumps({key: value for key, value in run.items() if key not in ("residuals_v", "times_us")}))
    if not args.only:
        found = figures(results)
        for miss in found.pop("misses"):
            print(f"miss: {miss}")
        for name, value in found.items():
            print(f"{name} = {'not given' if value is None else f'{value:.4g}'}")
