import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
TIMEOUT_S = 300

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d|\.\d|nan|inf)\S*)", re.IGNORECASE)
ERROR_START = re.compile(r"^\s*error(?!\w)", re.IGNORECASE)
# ngspice 45 reports a missing vector as "not available" and skips a garbled line as "not a
# valid" one, both as warnings.
ERROR_WORDS = ("no such vector", "failed", "invalid", "is not available", "not a valid")


class MeasureError(Exception):
    def __init__(self, message, lines=(), output=""):
        super().__init__(message)
        self.lines = list(lines)
        self.output = output


class Figures(dict):
    """Figures printed by one ngspice run; one that was not printed, or is no number, raises."""

    def __init__(self, values, output):
        super().__init__(values)
        self.output = output

    def __getitem__(self, name):
        if name not in self:
            raise MeasureError(f"{name} was not printed")
        value = super().__getitem__(name)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        return value


def control_block(bench):
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise MeasureError(f"no bench {path}")
    lines = path.read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasureError(f"{path.name} has no single .control block")
    return "\n".join(lines[starts[0]:ends[0] + 1]) + "\n"


def case_circuit(name):
    path = CASES / f"measure_{name}.sp"
    if not path.is_file():
        raise MeasureError(f"no case deck {path}")
    lines = path.read_text().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        lines = lines[:-1]
    return "\n".join(lines) + "\n"


def errors(output):
    found = []
    for line in output.splitlines():
        if ERROR_START.match(line) or any(word in line.lower() for word in ERROR_WORDS):
            found.append(line.strip())
    return found


def parse(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            values[match.group(1).lower()] = math.nan
    return Figures(values, output)


def run_deck(deck):
    with tempfile.TemporaryDirectory(prefix="measure_") as folder:
        folder = Path(folder)
        (folder / "init").mkdir()
        (folder / "init" / ".spiceinit").write_text(SPICEINIT)
        (folder / "run").mkdir()
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "init"))
        try:
            result = subprocess.run(["ngspice", "-b", str(folder / "deck.sp")], cwd=folder / "run",
                                    env=environment, capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"ngspice did not run: {error}") from error
    output = result.stdout + result.stderr
    found = errors(output)
    if found:
        raise MeasureError("ngspice reported: " + " | ".join(found[:5]), found, output)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}", output=output)
    return parse(output)


def measure(bench, case):
    """Run the control block of benches/BENCH.sp after the circuit of a case deck."""
    return run_deck(case_circuit(case) + control_block(bench) + ".end\n")


def run_bench(bench, case):
    """Run the whole of benches/BENCH.sp with the circuit of a case deck put in after its title."""
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise MeasureError(f"no bench {path}")
    title, _, body = path.read_text().partition("\n")
    _, _, circuit = case_circuit(case).partition("\n")
    return run_deck(title + "\n" + circuit + body)


def two_pole_loop(dc_gain, pole1, pole2):
    """Unity-gain frequency and phase margin of dc_gain / ((1 + s/pole1) (1 + s/pole2))."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - dc_gain ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))
    return ugf, margin
