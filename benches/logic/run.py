#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic"
RTL = [ROOT / "rtl" / "odila_ctrl.sv", ROOT / "rtl" / "odila_clock_gate.sv"]
BENCHES = ROOT / "benches" / "logic"

# The clock gate is simulated with the kit's own functional model. UNIT_DELAY
# must be defined for the kit's flops to compile, and is left empty.
KIT_MODEL = ("primitives.v", "sky130_fd_sc_hd.v")
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

# bench top, file, figures that it must print
RUNS = [
    ("odila_ctrl_tb", "odila_ctrl_tb.sv", ("checks", "failures")),
    ("odila_ctrl_reset_tb", "odila_ctrl_reset_tb.sv", ("unknown_outputs",)),
]

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
MAX_FAIL_LINES = 20


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Return the named integer figures, each printed exactly once in text."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def kit_model():
    """The kit's Verilog model files, which must be there."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / name for name in KIT_MODEL]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError("kit model missing: " + ", ".join(missing))
    return files


def run_bench(top, source, names):
    vvp = BUILD / f"{top}.vvp"
    log = BUILD / f"{top}.log"

    sources = [*RTL, BENCHES / source, *kit_model()]
    compile_cmd = ["iverilog", "-g2012", "-Wall", *KIT_DEFINES, "-s", top, "-o", str(vvp), *map(str, sources)]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    if result.returncode != 0:
        log.write_text(result.stdout + result.stderr)
        raise BenchError(f"{top} failed to compile:\n{result.stderr.strip()}")

    # -n turns a $stop into a finish, so a stopped bench cannot wait for input
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} exited with {result.returncode}, log in {log.relative_to(ROOT)}")

    fail_lines = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    for line in fail_lines[:MAX_FAIL_LINES]:
        print(line, file=sys.stderr)
    try:
        return parse_figures(result.stdout, names)
    except BenchError as error:
        raise BenchError(f"{top}: {error}, log in {log.relative_to(ROOT)}") from None


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    failed = False
    for top, source, names in RUNS:
        try:
            figures = run_bench(top, source, names)
        except (BenchError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        if "checks" in figures and figures["checks"] <= 0:
            print(f"error: {top} made no checks", file=sys.stderr)
            failed = True
            continue
        for name in names:
            print(f"{name} = {figures[name]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
