#!/usr/bin/env python3
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
DESIGN = "korrmac_ctrl"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
EXPECTED_UNTIMED = {"wake"}


class FlowError(Exception):
    pass


def note(message):
    print(f"flow: {message}", file=sys.stderr)


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}\n" + "\n".join(tail))


def number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} found")
    return found[-1]


def build(work, env):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    start = time.monotonic()
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={HERE / 'config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=2"], work / "make.log", env)
    note(f"flow took {time.monotonic() - start:.0f} s")


def timing(work, results, env, corner, antennas):
    log = work / f"sta_{corner}.log"
    env = dict(env, STA_LIBERTY=f"{env['PDK_ROOT']}/{LIBERTY.format(CORNERS[corner])}",
               STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"),
               STA_SDC=str(HERE / f"{DESIGN}.sdc"))
    for name in ("STA_ODB", "STA_SPEF", "STA_LIBERTY"):
        if not pathlib.Path(env[name]).is_file():
            raise FlowError(f"{env[name]} is missing")
    if antennas:
        env["STA_ANTENNAS"] = str(work / "antennas.rpt")
    run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "sta.tcl")], log, env)
    text = log.read_text(errors="replace")

    groups = re.findall(r"^group \{(.*)\} (setup|hold) (\d+) (\S+)$", text, re.M)
    if not groups:
        raise FlowError(f"no path groups in {log}")
    worst = {"setup": None, "hold": None}
    for group, check, count, slack in groups:
        if int(count) == 0:
            if group != "gated clock":
                note(f"{corner}: group {group} has no {check} paths")
            continue
        value = float(slack)
        if worst[check] is None or value < worst[check]:
            worst[check] = value
    for check, value in worst.items():
        if value is None:
            raise FlowError(f"{corner}: no {check} path is timed")

    untimed = set()
    block = re.search(r"unconstrained endpoints?\.\n((?:  \S+\n)+)", text)
    if block:
        untimed = set(block.group(1).split())
    if untimed - EXPECTED_UNTIMED:
        note(f"{corner}: untimed endpoints {' '.join(sorted(untimed - EXPECTED_UNTIMED))}")

    if antennas:
        nets = number(r"ANT-0002\] Found (\d+) net violations", text, "antenna net count")
        pins = number(r"ANT-0001\] Found (\d+) pin violations", text, "antenna pin count")
        worst["antennas"] = max(int(nets), int(pins))
    return worst


def route_drc(work):
    report = work / "reports/sky130hd" / DESIGN / "base/5_route_drc.rpt"
    log = work / "logs/sky130hd" / DESIGN / "base/5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError(f"{report} or {log} is missing")
    counted = len(re.findall(r"^violation type:", report.read_text(), re.M))
    logged = int(number(r"Number of violations = (\d+)\.", log.read_text(errors="replace"),
                        "violation count in the route log"))
    if counted != logged:
        raise FlowError(f"{report} lists {counted} violations, the route log {logged}")
    return counted


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")

    build(work, env)
    results = work / "results/sky130hd" / DESIGN / "base"
    slow = timing(work, results, env, "slow", antennas=True)
    fast = timing(work, results, env, "fast", antennas=False)
    drc = route_drc(work)

    for corner, figures in (("slow", slow), ("fast", fast)):
        note(f"{corner}: setup {figures['setup']:.3f} ns, hold {figures['hold']:.3f} ns")
    print(f"setup_slack_ns = {min(slow['setup'], fast['setup']):.3f}")
    print(f"hold_slack_ns = {min(slow['hold'], fast['hold']):.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {slow['antennas']}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        note(f"failed: {error}")
        sys.exit(1)
