import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = Path("benches/logic/run.py")

spec = importlib.util.spec_from_file_location("logic_run", ROOT / RUNNER)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def copy_project(target):
    for folder in ("rtl", "benches/logic", "tests/faults", "mk", "scripts"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def run_bench(project):
    return subprocess.run([sys.executable, str(RUNNER)], cwd=project, capture_output=True, text=True)


def figures(result):
    return logic_run.parse_figures(result.stdout, ("checks", "failures", "unknown_outputs"))


def edit_rtl(project, old, new):
    path = project / "rtl" / "odila_ctrl.sv"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


# FIGURE PARSING
def test_parse_reads_each_figure():
    text = "FAIL at 10 ns: trim 00000\nchecks = 12\nfailures = 3\nunknown_outputs = 0\n"
    assert logic_run.parse_figures(text, ("checks", "failures")) == {"checks": 12, "failures": 3}


def test_parse_rejects_missing_figure():
    with pytest.raises(logic_run.BenchError):
        logic_run.parse_figures("checks = 12\n", ("checks", "failures"))


def test_parse_rejects_garbled_figure():
    with pytest.raises(logic_run.BenchError):
        logic_run.parse_figures("checks = 12\nfailures = x3\n", ("checks", "failures"))


def test_parse_rejects_figure_printed_twice():
    with pytest.raises(logic_run.BenchError):
        logic_run.parse_figures("failures = 0\nfailures = 2\n", ("failures",))


# BENCH ON THE DESIGN
def test_bench_passes_on_design(tmp_path):
    result = run_bench(copy_project(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["checks"] > 1000
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0


# BENCH AGAINST SLIPS
def test_planted_fault_fails_bench(tmp_path):
    project = copy_project(tmp_path)
    patch = project / "tests" / "faults" / "logic_sar_keep_inverted.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True, capture_output=True)
    result = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0


@pytest.mark.parametrize(
    "old, new",
    [
        ("SOFT_START_CLOCKS = 384", "SOFT_START_CLOCKS = 383"),
        ("SETTLE_CLOCKS = 4", "SETTLE_CLOCKS = 5"),
        ("LEVEL_UP_CLOCKS = 4", "LEVEL_UP_CLOCKS = 3"),
        ("always_ff @(negedge seq_clk or negedge reset_n)", "always_ff @(posedge seq_clk or negedge reset_n)"),
        (".enable    (phase != RUN || vsel_sync[1] != lvl),", ".enable    (1'b1),"),
        (".enable    (phase != RUN || vsel_sync[1] != lvl),",
         ".enable    (phase != RUN && phase != OFF || vsel_sync[1] != lvl),"),
        (".enable    (phase != RUN || vsel_sync[1] != lvl),", ".enable    (phase != RUN),"),
        ("phase_t'(cal_en_sync[1] ? SEARCH : SOFT_START)", "phase_t'(1'b1 ? SEARCH : SOFT_START)"),
        ("low_count <= limit_sync[1] ? 3'd0 : low_count + 3'd1;",
         "low_count <= limit_sync[1] ? low_count : low_count + 3'd1;"),
        ("if (phase == RELEASE && count[0] && release_step != 4'd15)",
         "if (phase == RELEASE && release_step != 4'd15)"),
        ("limit_sync  <= {limit_sync[0], limit};", "limit_sync  <= {limit, limit};"),
        ("vsel_sync <= {vsel_sync[0], vsel};", "vsel_sync <= {vsel, vsel};"),
        ("OUTPUT_SETTLE_CLOCKS = 8", "OUTPUT_SETTLE_CLOCKS = 7"),
        # level changes
        ("                        lvl <= vsel_sync[1];\n                        if", "                        if"),
        ("if (lvl && !vsel_sync[1])", "if (lvl && !vsel)"),
        ("                        ready <= 1'b0;\n                        ss    <= 1'b1;",
         "                        ss    <= 1'b1;"),
        ("                    if (next_phase == SOFT_START)\n                        lvl <= 1'b0;",
         "                    if (next_phase == SOFT_START)\n                        lvl <= vsel_sync[1];"),
        # counts and release code cleared on every phase change
        ("                low_count    <= '0;\n                release_step <= '0;\n",
         "                release_step <= '0;\n"),
        ("                low_count    <= '0;\n                release_step <= '0;\n",
         "                low_count    <= '0;\n"),
    ],
)
def test_sequence_slip_fails_bench(tmp_path, old, new):
    project = copy_project(tmp_path)
    edit_rtl(project, old, new)
    result = run_bench(project)
    assert figures(result)["failures"] > 0


@pytest.mark.parametrize(
    "old, new",
    [
        ("            ready <= 1'b0;\n            lvl   <= 1'b0;\n", "            lvl   <= 1'b0;\n"),
        ("            lvl   <= 1'b0;\n", ""),
        ("            low_count    <= '0;\n            release_step <= '0;\n", "            low_count    <= '0;\n"),
    ],
)
def test_missing_reset_shows_unknown_outputs(tmp_path, old, new):
    project = copy_project(tmp_path)
    edit_rtl(project, old, new)
    result = run_bench(project)
    assert figures(result)["unknown_outputs"] > 0


def test_initial_values_make_reset_test_fail(tmp_path):
    project = copy_project(tmp_path)
    edit_rtl(project, "    assign reset_n = en_sync[1];\n",
             "    assign reset_n = en_sync[1];\n    initial en_sync = 2'b00;\n")
    result = run_bench(project)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_broken_rtl_prints_no_figure(tmp_path):
    project = copy_project(tmp_path)
    edit_rtl(project, "endmodule", "")
    result = run_bench(project)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_without_kit_model_fails(tmp_path):
    project = copy_project(tmp_path)
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(RUNNER)], cwd=project, capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_without_figures_fails(tmp_path):
    project = copy_project(tmp_path)
    bench = project / "benches" / "logic" / "odila_ctrl_tb.sv"
    bench.write_text(bench.read_text().replace('$display("failures = %0d", failures);', ""))
    result = run_bench(project)
    assert result.returncode != 0
    assert "failures" not in result.stdout


# D_COSIM IMAGE AND GATE-LEVEL NETLIST
def test_make_builds_cosim_image_and_gates(tmp_path):
    project = copy_project(tmp_path)
    (project / "Makefile").write_text("include mk/logic.mk\n")
    subprocess.run(["make", "logic"], cwd=project, check=True, capture_output=True)
    image = (project / "build" / "logic" / "odila_ctrl.vvp").read_text()
    assert "odila_ctrl_cosim" in image
    assert "sky130_fd_sc_hd__dlclkp_4" in image

    gates = (project / "build" / "logic" / "odila_ctrl_gates.spice").read_text().splitlines()
    assert gates[1].split() == [".subckt", "odila_ctrl", "vin", "gnd", "clk", "en", "cal_en", "vsel", "cmp",
                                "limit", "trim_4", "trim_3", "trim_2", "trim_1", "trim_0", "cal", "on", "ss",
                                "strobe", "ready", "release_step_3", "release_step_2", "release_step_1",
                                "release_step_0", "lvl"]
    instances = [line.split() for line in gates if line.startswith("X")]
    cells = [words[-1] for words in instances]
    assert cells.count("sky130_fd_sc_hd__dlclkp_4") == 1
    flops = [cell for cell in cells if cell.startswith(("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__dl"))]
    assert len(flops) == 45

    # only the gate and the two falling-edge flops of the vsel synchroniser see the free clock
    free_clock = sorted(words[-1] for words in instances if words[1] == "clk")
    assert free_clock == ["sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dlclkp_4"]
