"""Build ditra_harness with the logic in Icarus and run one cocotb module on it."""

import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COSIM = ROOT / "benches" / "cosim"
SEED = 1


class SimulationError(RuntimeError):
    pass


def sources(rtl_dir=None):
    rtl = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    files = sorted(rtl.glob("*.sv"))
    if not files:
        raise SimulationError(f"no SystemVerilog in {rtl}")
    return files + [COSIM / "ditra_harness.sv"]


def runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"missing tool: {tool}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from error

    # The runner hands this process's sys.path to the simulator as PYTHONPATH.
    for folder in (str(ROOT), str(COSIM)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    return get_runner("icarus")


def build(build_dir, rtl_dir=None, fresh=True):
    """A runner with the harness built in build_dir; fresh=False reuses an up-to-date build."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    icarus = runner()
    log = build_dir / "build.log"
    try:
        icarus.build(sources=sources(rtl_dir), hdl_toplevel="ditra_harness", build_dir=build_dir,
                     build_args=["-g2012"], always=fresh, log_file=log)
    except Exception as error:
        raise SimulationError(f"Icarus build failed ({error}); see {log}") from error
    return icarus


def run(icarus, module, build_dir, run_dir, job):
    """Run module's cocotb tests with job (a dict) and return the dict the module wrote."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    job_path = run_dir / "job.json"
    result_path = run_dir / "result.json"
    log = run_dir / "sim.log"
    job_path.write_text(json.dumps(job))
    result_path.unlink(missing_ok=True)
    # one thread: the model's numpy calls would otherwise start idle-spinning BLAS threads
    environment = {"DITRA_COSIM_JOB": str(job_path), "DITRA_COSIM_RESULT": str(result_path),
                   "COCOTB_TRUST_INERTIAL_WRITES": "1", "OPENBLAS_NUM_THREADS": "1",
                   "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
    try:
        icarus.test(test_module=module, hdl_toplevel="ditra_harness", build_dir=build_dir,
                    test_dir=run_dir, seed=SEED, extra_env=environment, log_file=log,
                    results_xml=str(run_dir / "results.xml"))
    except Exception as error:
        raise SimulationError(f"cocotb run of {module} failed ({error}); see {log}") from error
    if not result_path.exists():
        tail = "".join(log.read_text().splitlines(keepends=True)[-30:]) if log.exists() else ""
        raise SimulationError(f"{module} wrote no result; last lines of {log}:\n{tail}")
    return json.loads(result_path.read_text())
