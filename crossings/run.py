#!/usr/bin/env python3
"""Runs the shortest bench of each block once at every crossing corner and writes crossings/crossings.md."""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/korrmac_crossings.toml"
TABLE = "crossings/crossings.md"
RUNS = "build/crossings"

# frame first: it is by far the longest run
BENCHES = ["frame", "ota_ac", "ota_op", "loop", "swing", "latch", "drive", "azloop", "azoffset"]

FIGURE = re.compile(r"(\w+)=(\S+)")
VERDICT = re.compile(r"row (\w+), ([a-z ]+?)(?: on the [\w ]+)?: (.*)$")
LIMIT = re.compile(r"\((at (?:least|most) [^()]*)\) at ")


class Verdict(NamedTuple):
    status: str
    limit: str
    text: str


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    failure: str = ""
    verdicts: dict = field(default_factory=dict)
    netlist: str = ""
    seconds: float = 0.0


def parse_output(bench, corner, text):
    """Figures, row verdicts and failure of one `signoff sim` run from what it printed.

    A result line that mixes figures with other text, or holds a figure that is not a
    finite number, raises ValueError.
    """
    run = Run(bench, corner)
    head = f"{bench} {corner}: "
    result = None
    variants = {}
    for line in text.splitlines():
        if line.startswith(head):
            result = line[len(head):].strip()
        elif line.startswith(f"{bench} {corner} ") and ": " in line:
            settings, _, figures = line[len(f"{bench} {corner} "):].partition(": ")
            variants[settings] = figures.strip()
        elif line.startswith("row "):
            match = VERDICT.match(line)
            if not match:
                raise ValueError(f"unreadable row verdict: {line!r}")
            name, status, rest = match.groups()
            limit = LIMIT.search(rest)
            # a row that sets a bench parameter is judged on its own run, kept apart
            setting = re.search(rf" at {re.escape(corner)} (\S+)$", rest)
            key = variant_name(name, setting.group(1)) if setting else name
            run.verdicts[key] = Verdict(status, limit.group(1) if limit else "", rest)
        elif line.startswith("Not a sign-off. "):
            run.netlist = line.removeprefix("Not a sign-off. ").split(";")[0]

    if result is None:
        lines = [line for line in text.splitlines() if line.strip()]
        run.failure = "no result line: " + (lines[-1] if lines else "nothing was printed")
        return run

    items = result.split(", ")
    if not any(FIGURE.fullmatch(item) for item in items):
        run.failure = result
        return run
    items = [(item, "", result) for item in items]
    items += [(item, settings, figures) for settings, figures in variants.items() for item in figures.split(", ")]
    for item, settings, line in items:
        match = FIGURE.fullmatch(item)
        if not match:
            raise ValueError(f"{bench} {corner}: garbled figure {item!r} in {line!r}")
        name, value = match.groups()
        name = variant_name(name, settings) if settings else name
        # a figure printed more than once in a run comes as its range, low..high
        for end in value.split("..") if value.count("..") == 1 else [value]:
            try:
                number = float(end)
            except ValueError:
                raise ValueError(f"{bench} {corner}: {name} is not a number: {value!r}") from None
            if not math.isfinite(number):
                raise ValueError(f"{bench} {corner}: {name} is {value}")
        run.figures[name] = value
    return run


def variant_name(name, settings):
    """A figure or row of a run with bench parameters, such as error_mv at vcm_source_ohm=2.2k."""
    return f"{name} at {settings}"


def simulate(bench, corner, config):
    out = ROOT / RUNS / bench / corner
    command = ["signoff", "sim", config, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.txt").write_text(text)
    try:
        run = parse_output(bench, corner, text)
    except ValueError as error:
        run = Run(bench, corner, failure=f"unreadable output: {error}")
    if not run.failure and not run.figures:
        run.failure = f"no figure (exit {done.returncode})"
    run.seconds = time.monotonic() - start
    return run


def spec_rows(path):
    """Every [[spec]] of a configuration and of the files that it includes."""
    data = tomllib.loads((ROOT / path).read_text())
    included = data.get("include", [])
    specs = []
    for name in [included] if isinstance(included, str) else included:
        specs += spec_rows(name)
    return specs + data.get("spec", [])


def own_corners(path):
    return [corner["name"] for corner in tomllib.loads((ROOT / path).read_text()).get("corner", [])]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{TABLE}"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    return head + (" with uncommitted changes" if status.strip() else "")


def cell(text):
    return text.replace("|", "\\|").replace("\n", " ")


def table(runs, benches, corners, specs, revision, config=CONFIG):
    """The Markdown table: a row per bench figure, a column per corner."""
    by_key = {(run.bench, run.corner): run for run in runs}
    rows_of = {}
    for spec in specs:
        rows_of.setdefault(spec["figure"], []).append(spec)

    lines = ["# Crossings", "",
             f"Generated by crossings/run.py from {config} on commit {revision}. "
             "Every figure is one `signoff sim` run of the bench at that corner, without mismatch. "
             "A miss is marked in bold against the limit of the configuration's row, "
             "and a run that failed is named in every row of its bench.", ""]

    lines.append("| Figure | Limit | " + " | ".join(corners) + " |")
    lines.append("|---|---|" + "---|" * len(corners))
    misses, not_judged, failures = [], [], []
    for bench in benches:
        runs_here = [by_key[bench, corner] for corner in corners if (bench, corner) in by_key]
        names = []
        for run in runs_here:
            names += [name for name in run.figures if name not in names]
        status = []
        for corner in corners:
            run = by_key.get((bench, corner))
            if run is None:
                status.append("not run")
            elif run.failure:
                status.append("**failed**")
                failures.append(run)
            else:
                status.append(f"ran, {run.seconds:.0f} s")
        lines.append(f"| `{bench}` run | | " + " | ".join(status) + " |")

        for name in names:
            figure = f"{bench}.{name}"
            base, _, settings = name.partition(" at ")
            specs_here = rows_of.get(f"{bench}.{base}", [])

            def key(spec):
                return variant_name(spec["name"], settings) if settings else spec["name"]

            specs_here = [spec for spec in specs_here if any(key(spec) in run.verdicts for run in runs_here)] \
                if settings else specs_here
            limits = []
            for spec in specs_here:
                texts = {run.verdicts[key(spec)].limit for run in runs_here
                         if key(spec) in run.verdicts and run.verdicts[key(spec)].limit}
                unit = spec.get("unit", "")
                held = f", held at {', '.join(spec['corners'])}" if "corners" in spec else ""
                for text in sorted(texts):
                    limits.append(f"{spec['name']}: {text} {unit}".strip() + held)
            values = []
            for corner in corners:
                run = by_key.get((bench, corner))
                if run is None:
                    values.append("not run")
                elif run.failure:
                    values.append("run failed")
                elif name not in run.figures:
                    values.append("not printed")
                else:
                    judged = [(spec, run.verdicts[key(spec)]) for spec in specs_here
                              if key(spec) in run.verdicts]
                    missed = [spec for spec, verdict in judged if verdict.status == "missed"]
                    unjudged = [(spec, verdict) for spec, verdict in judged
                                if verdict.status not in ("met", "missed")]
                    value = run.figures[name]
                    if missed:
                        value = f"**{value} miss**"
                        misses += [(spec, figure, corner, run.figures[name]) for spec in missed]
                    if unjudged:
                        value += " (not judged)"
                        not_judged += [(spec, corner, verdict) for spec, verdict in unjudged]
                    values.append(value)
            lines.append(f"| {figure} | {cell('; '.join(limits))} | " + " | ".join(values) + " |")

    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| Row | Row's corners | Figure | Corner | Value |", "|---|---|---|---|---|"]
        lines += [f"| {spec['name']} | {', '.join(spec.get('corners', ['every']))} | {figure} | {corner} | {value} |"
                  for spec, figure, corner, value in misses]
    else:
        lines.append("No row was missed.")

    if not_judged:
        lines += ["", "## Rows not judged", "", "| Row | Corner | signoff |", "|---|---|---|"]
        lines += [f"| {spec['name']} | {corner} | {verdict.status}: {cell(verdict.text)} |"
                  for spec, corner, verdict in not_judged]

    lines += ["", "## Failed runs", ""]
    if failures:
        lines += ["| Bench | Corner | Failure |", "|---|---|---|"]
        lines += [f"| {run.bench} | {run.corner} | {cell(run.failure)} |" for run in failures]
    else:
        lines.append("Every run printed its figures.")

    lines += ["", "## Netlists", "", "| Bench | Netlists |", "|---|---|"]
    for bench in benches:
        seen = sorted({run.netlist for run in runs if run.bench == bench and run.netlist})
        lines.append(f"| {bench} | {cell('; '.join(seen)) or 'not reported'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one ngspice thread each")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", help="default: the corners that the configuration adds")
    parser.add_argument("--table", default=TABLE)
    options = parser.parse_args(argv)

    benches = options.benches.split(",")
    corners = options.corners.split(",") if options.corners else own_corners(options.config)
    specs = spec_rows(options.config)
    revision = commit()

    def one(job):
        run = simulate(*job, options.config)
        print(f"{run.bench} {run.corner}: {run.failure or 'ran'} ({run.seconds:.0f} s)",
              file=sys.stderr, flush=True)
        return run

    jobs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        runs = list(pool.map(one, jobs))

    (ROOT / options.table).write_text(table(runs, benches, corners, specs, revision, options.config))
    failed = sum(bool(run.failure) for run in runs)
    print(f"{options.table}: {len(runs)} runs, {failed} failed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
