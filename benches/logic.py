#!/usr/bin/env python3
"""Icarus runs of the logic's testbench and reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/korrmac_ctrl.sv"]

BENCHES = [
    ("korrmac_ctrl_tb", "tests/logic/korrmac_ctrl_tb.sv", "failures"),
    ("korrmac_ctrl_reset_tb", "tests/logic/korrmac_ctrl_reset_tb.sv", "unknown_outputs"),
]

TIMEOUT_S = 300


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        return None, f"{command[0]} not found"
    except subprocess.TimeoutExpired:
        return None, f"{command[0]} timed out after {TIMEOUT_S} s"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return None, f"{' '.join(command)} exited with {result.returncode}, see {log}"
    return result, None


def bench(top, source, figure, out):
    vvp_file = out / f"{top}.vvp"
    vvp_file.unlink(missing_ok=True)

    for path in RTL + [source]:
        if not Path(path).is_file():
            return None, f"{path} is missing"

    compiled, error = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp_file)] + RTL + [source],
                          out / f"{top}.compile.log")
    if error:
        return None, error
    if compiled.stderr:
        sys.stderr.write(compiled.stderr)

    simulated, error = run(["vvp", "-n", str(vvp_file)], out / f"{top}.log")
    if error:
        return None, error

    # keep stdout for the figures, the bench's own lines go to stderr
    pattern = re.compile(rf"^{figure} = (\d+)$")
    values = []
    for line in simulated.stdout.splitlines():
        match = pattern.match(line.strip())
        if match:
            values.append(int(match.group(1)))
        else:
            sys.stderr.write(line + "\n")
    if len(values) != 1:
        return None, f"{top} printed {len(values)} lines '{figure} = N', expected exactly one"
    return values[0], None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--strict", action="store_true", help="exit non-zero when a figure is not zero")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        out = Path(os.environ["SIGNOFF_DIR"])
    else:
        out = Path("build/logic")
        shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)

    status = 0
    for top, source, figure in BENCHES:
        value, error = bench(top, source, figure, out)
        if error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{figure} = {value}", flush=True)
        if args.strict and value != 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
