"""Logic checks: lint and synthesis, the Icarus reset test and the smoke cases."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"


def run_make(target, *settings):
    for tool in ("make", "iverilog", "vvp", "yosys"):
        assert shutil.which(tool), f"missing tool: {tool}"
    return subprocess.run(["make", "--no-print-directory", target, *settings], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def figure(text, name):
    """The one integer that a log prints as 'name = value'."""
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(values) == 1, f"expected one '{name} = N' line, found {len(values)}"
    return int(values[0])


def rtl_copy(tmp_path, file_name, old, new):
    """rtl/ copied to a temporary folder with one edit, which must apply."""
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    path = copy / file_name
    text = path.read_text()
    assert text.count(old) == 1, f"edit target not found once in {file_name}"
    path.write_text(text.replace(old, new))
    return copy


# log parsing

def test_figure_reads_its_line():
    assert figure("x\nreset_unknown_outputs = 3\n", "reset_unknown_outputs") == 3


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = \n", "reset_unknown_outputs = x1\n",
                                  "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n"])
def test_figure_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(AssertionError):
        figure(text, "reset_unknown_outputs")


# lint and synthesis

def test_rtl_lints_and_synthesises():
    result = run_make("rtl")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "rtl_cells") > 100


def test_rtl_check_refuses_a_latch(tmp_path):
    copy = rtl_copy(tmp_path, "ditra_ctrl.sv", "  assign pd    = !enable;\n",
                    "  logic held;\n  always_latch if (reg_we) held = win_hi;\n"
                    "  assign pd    = !enable || held;\n")
    build = tmp_path / "build"
    result = run_make("rtl", f"RTL_DIR={copy}", f"RTL_BUILD={build}")
    assert result.returncode != 0
    assert "rtl_cells" not in result.stdout
    assert "Assertion failed: selection is not empty: t:$dlatch" in (build / "synth.log").read_text()


def test_rtl_check_refuses_two_drivers(tmp_path):
    copy = rtl_copy(tmp_path, "ditra_ctrl.sv", "  assign pd    = !enable;\n",
                    "  wire clash;\n  assign clash = ref_gray[0];\n  assign clash = ref_gray[1];\n"
                    "  assign pd    = !enable || clash;\n")
    build = tmp_path / "build"
    result = run_make("rtl", f"RTL_DIR={copy}", f"RTL_BUILD={build}")
    assert result.returncode != 0
    assert "rtl_cells" not in result.stdout
    assert "multiple conflicting drivers for ditra_ctrl.\\clash" in (build / "synth.log").read_text()


# reset test

def test_reset_leaves_no_output_unknown():
    result = run_make("reset-test")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "reset_output_bits") == 75
    assert figure(result.stdout, "unknown_outputs_in_reset") == 0
    assert figure(result.stdout, "reset_unknown_outputs") == 0


def test_reset_test_counts_an_undriven_output(tmp_path):
    copy = rtl_copy(tmp_path, "ditra_ctrl.sv", "  assign pd    = !enable;\n", "")
    build = tmp_path / "build"
    result = run_make("reset-test", f"RTL_DIR={copy}", f"RTL_BUILD={build}")
    assert result.returncode != 0
    assert figure((build / "reset_test.log").read_text(), "reset_unknown_outputs") == 1


def test_reset_test_fails_without_the_design(tmp_path):
    empty = tmp_path / "rtl"
    empty.mkdir()
    result = run_make("reset-test", f"RTL_DIR={empty}", f"RTL_BUILD={tmp_path / 'build'}")
    assert result.returncode != 0


# smoke cases

def lock_cycles(text):
    return re.findall(r"^lock (\d+) reference cycles after reset, band 20$", text, re.M)


def pump_cycles(text):
    return re.findall(r"^pump on (\d+) reference cycles after ", text, re.M)


# Every start in the smoke cases follows reset, so the first settle is the
# long one (128 cycles). The tie case adds the 200-cycle tie-break.
def test_smoke_cases():
    result = run_make("rtl-smoke")
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(re.findall(r"^smoke_failures = 0$", result.stdout, re.M)) == 5
    assert lock_cycles(result.stdout) == ["576"] * 4 + ["776"]
    assert pump_cycles(result.stdout) == ["509", "413", "509"]


def test_netlist_passes_reset_and_smoke():
    result = run_make("rtl-gates")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "reset_unknown_outputs") == 0
    assert len(re.findall(r"^smoke_failures = 0$", result.stdout, re.M)) == 3
    assert lock_cycles(result.stdout) == ["576"] * 3
    assert pump_cycles(result.stdout) == ["509", "413", "509"]


def test_lock_cycles_read_only_their_lines():
    text = ("lock 573 reference cycles after reset, band 20\n"
            "no lock 1040 reference cycles after reset, band 20\n"
            "lock 645 reference cycles after reset, band 0\n"
            "pump on 410 reference cycles after an ndiv write in lock\n")
    assert lock_cycles(text) == ["573"]
    assert pump_cycles(text) == ["410"]
    assert lock_cycles("") == [] and pump_cycles("lock 573") == []


def test_smoke_catches_a_short_settle_after_power_down(tmp_path):
    copy = rtl_copy(tmp_path, "ditra_sequencer.sv", "WAKE_CYCLES      = 128;", "WAKE_CYCLES      = 32;")
    result = run_make("rtl-smoke", f"RTL_DIR={copy}", f"RTL_BUILD={tmp_path / 'build'}")
    assert result.returncode != 0
    assert "FAIL  pump on 509 cycles after enable 1 (settle 128)" in result.stdout


# End band 2% and 6% off the target at either end of the band range, at
# several phases of fb_clk against ref_clk. Band 31 is the end band when the
# target sits above it, band 0 when it sits below.
END_BANDS = [
    ("accept", 31 + 2 / 3, 31),
    ("accept", -2 / 3, 0),
    ("refuse", 33.0, 31),
    ("refuse", -2.0, 0),
]


def compile_smoke(rtl_dir, build):
    sources = sorted(str(path) for path in Path(rtl_dir).glob("*.sv"))
    assert sources, f"no SystemVerilog in {rtl_dir}"
    subprocess.run(["iverilog", "-g2012", "-s", "smoke_tb", "-o", str(build / "smoke_tb.vvp"),
                    *sources, str(ROOT / "tests/rtl/smoke_tb.sv")], check=True)
    return build / "smoke_tb.vvp"


@pytest.fixture(scope="module")
def smoke_build(tmp_path_factory):
    return compile_smoke(RTL, tmp_path_factory.mktemp("smoke"))


@pytest.mark.parametrize("phase_ns", [0.5, 7.3, 19.5])
@pytest.mark.parametrize("case, target_band, end_band", END_BANDS)
def test_end_band_acceptance(smoke_build, case, target_band, end_band, phase_ns):
    result = subprocess.run(["vvp", "-n", str(smoke_build), f"+case={case}",
                             f"+target_band={target_band}", f"+phase_ns={phase_ns}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout
    assert figure(result.stdout, "smoke_failures") == 0
    assert re.search(rf"band {end_band}$", result.stdout, re.M)


# Band choice when the two candidates tie over 64 cycles. The forced cases
# read 63 and 65 for bands 20 and 21, then the given 128-cycle counts; the
# limit after a tie-break is 4 of 128, and a second tie keeps the lower band.
FORCED_TIES = [
    (126, 130, 20),
    (127, 130, 20),
    (126, 129, 21),
    (124, 132, 20),
    (123, 132, 21),
    (123, 133, None),
]


def smoke(build, *arguments):
    result = subprocess.run(["vvp", "-n", str(build), *arguments], capture_output=True, text=True,
                            timeout=120)
    return result.returncode, result.stdout


@pytest.mark.parametrize("low, high, band", FORCED_TIES)
def test_tie_break_choice(smoke_build, low, high, band):
    status, text = smoke(smoke_build, "+case=tie", f"+tie_low={low}", f"+tie_high={high}",
                         f"+expect_band={-1 if band is None else band}")
    assert status == 0, text
    assert figure(text, "smoke_failures") == 0
    if band is None:
        assert re.search(r"^no lock .* band 20$", text, re.M), text
    else:
        assert re.search(rf"^lock 776 reference cycles after reset, band {band}$", text, re.M), text


# Targets a quarter band from the nearer band, where some phases of fb_clk
# give a 64-cycle tie. Every phase must keep the nearer band, and the
# tie-break must run at one phase at least. At 0.75 the search also counts
# band 0 again, so this is the longest search.
@pytest.mark.parametrize("target_band", [20.75, 20.25, 0.75])
def test_nearer_band_from_every_phase(smoke_build, target_band):
    tie_breaks = 0
    for index in range(20):
        status, text = smoke(smoke_build, "+case=nearer", f"+target_band={target_band}",
                             f"+phase_ns={0.5 + index}")
        assert status == 0, text
        assert figure(text, "smoke_failures") == 0
        tie_breaks += "tie-break counts" in text
    assert tie_breaks > 0


# The reference stops at twenty phases of fb_clk, which slows by 8% once it
# has. lol must rise within 0.2 us of the last ref_clk rise from each of them.
STOP_PHASES = [0.5 + index for index in range(20)]


def stop_delays(build):
    delays = []
    for phase_ns in STOP_PHASES:
        status, text = smoke(build, "+case=refclk_stop", f"+phase_ns={phase_ns}")
        found = re.findall(r"^lol ([0-9.]+) ns after the last ref_clk rise$", text, re.M)
        assert len(found) == 1, text
        delays.append((float(found[0]), status, text))
    return delays


def test_lost_reference_from_every_phase(smoke_build):
    for delay, status, text in stop_delays(smoke_build):
        assert status == 0, text
        assert figure(text, "smoke_failures") == 0
        assert 140.0 < delay <= 200.0, text


def test_lost_reference_catches_an_eight_cycle_watchdog(tmp_path):
    copy = rtl_copy(tmp_path, "ditra_fb_domain.sv", "parameter int STALL_CYCLES = 6",
                    "parameter int STALL_CYCLES = 8")
    late = [delay for delay, status, _ in stop_delays(compile_smoke(copy, tmp_path)) if status != 0]
    assert late and min(late) > 200.0
