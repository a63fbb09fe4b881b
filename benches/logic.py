#!/usr/bin/env python3
"""Clock logic and channel model testbenches in Icarus Verilog: failures, and unknown outputs after reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = [ROOT / "rtl" / "rovelle_clkgen.sv", ROOT / "model" / "rovelle_channel.sv"]
PARAMS = ROOT / "model" / "rovelle_nominal.params"

# testbench, the line that it ends with, and the figure printed from it
TESTBENCHES = [
    ("logic_tb", "logic failures", "failures"),
    ("logic_reset_tb", "reset unknowns", "reset_unknowns"),
]


class BenchError(RuntimeError):
    pass


def parse(text, label):
    """The count on the one line 'LABEL = N' of a testbench's output."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(label)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{label} = N' line, found {len(lines)}")
    match = re.fullmatch(re.escape(label) + r" = (\d+)", lines[0])
    if not match:
        raise BenchError(f"unreadable line: {lines[0]!r}")
    return int(match[1])


def check_log(text):
    """A testbench or model that reports an error or a fatal stop has not run its checks."""
    for line in text.splitlines():
        if re.match(r"\s*(ERROR|FATAL|Error|error)\b", line):
            raise BenchError(f"the run reported: {line.strip()}")


def simulate(folder, name, label):
    source = ROOT / "benches" / f"{name}.sv"
    for path in [source, *DESIGN, PARAMS]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source), *map(str, DESIGN)],
                              cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")

    # Noise off and a fixed seed, so that the tone checks are repeatable.
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={PARAMS}", "+noiseless", "+seed=1"],
                         cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    for line in log.splitlines():
        if line.startswith("FAIL") or line.startswith("unknown"):
            print(f"{name}: {line}", file=sys.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {name}:\n{log[-2000:]}")
    check_log(log)
    return parse(run.stdout, label)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = [(figure, simulate(folder, name, label)) for name, label, figure in TESTBENCHES]
    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
