#!/usr/bin/env python3
"""Per-finger and merged array netlists side by side"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/hamsub.toml"
MERGED = ROOT / "build" / "merged" / "hamsub_flash.spice"

# An empty flash_netlist takes the extracted key away, so signoff simulates its own extraction.
NETLISTS = {"per-finger": ["-D", "flash_netlist="], "merged": []}
RUNS = [("flash", "tt", ["--samples", "0"]), ("preamp", "tt", []), ("filter", "ss_cold", [])]

# The flash bench's resolution: its falling samples lie half of a 3 mV ramp step from its rising ones
RESOLUTION_MV = 1.5
SAMPLING_MV = 0.05
PREAMP_RELATIVE = 0.01
FC_MHZ = 0.2
REJECTION_DB = 0.1

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
THRESHOLD = re.compile(r"^t(\d+)\s+threshold\s+(\S+)\s+mV")


class CompareError(Exception):
    pass


def figures(path):
    """Every 'name = value' line that a deck echoes, the last one of each name."""
    if not path.is_file():
        raise CompareError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def flash_figures(folder):
    path = folder / "spec" / "flash" / "tt" / "post.log"
    if not path.is_file():
        raise CompareError(f"{path}: missing")
    thresholds = {}
    for line in path.read_text().splitlines():
        match = THRESHOLD.match(line)
        if match:
            thresholds[f"t{match.group(1)}"] = float(match.group(2))
    if sorted(thresholds) != sorted(f"t{index}" for index in range(1, 16)):
        raise CompareError(f"{path}: expected thresholds t1 to t15, found {len(thresholds)}")
    return thresholds


def preamp_figures(folder):
    found = figures(folder / "spec" / "preamp" / "tt" / "run.log")
    wanted = ("pole_mhz", "gain_mid", "gain_end")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CompareError(f"{folder}: preamp run lacks {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def filter_figures(folder):
    runs = sorted((folder / "spec" / "filter").glob("ss_cold*"))
    if not runs:
        raise CompareError(f"{folder}: no filter run at ss_cold")
    result = {}
    for run in runs:
        temperature = run.name.rpartition("temp_")[2] or "nominal"
        found = figures(run / "run.log")
        for name in ("f3db_mhz", "rej375_db"):
            if name not in found:
                raise CompareError(f"{run}: filter run lacks {name}")
            result[f"{name} {temperature} C"] = found[name]
    return result


READERS = {"flash": flash_figures, "preamp": preamp_figures, "filter": filter_figures}


def agree(bench, name, finger, merged):
    # Allow the bench's resolution. The ramp's samples move by about 0.01 mV between the
    # netlists through the latches' kickback, and the post log rounds to 0.01 mV.
    if bench == "flash":
        return abs(merged - finger) <= RESOLUTION_MV + SAMPLING_MV
    if bench == "preamp":
        return abs(merged - finger) <= PREAMP_RELATIVE * abs(finger)
    if name.startswith("f3db_mhz"):
        return abs(merged - finger) <= FC_MHZ
    return abs(merged - finger) <= REJECTION_DB


def start(netlist, bench, corner, extra, out):
    folder = out / f"{netlist}_{bench}_{corner}"
    (out / f"{netlist}_{bench}_{corner}.cpu").unlink(missing_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    command += extra + NETLISTS[netlist]
    log = open(out / f"{netlist}_{bench}_{corner}.log", "w")
    print(f"compare: start {' '.join(command)}", flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return {"netlist": netlist, "bench": bench, "corner": corner, "folder": folder, "process": process, "log": log}


def run_all(out, jobs):
    """Every run on both netlists, at most jobs at a time, with each run's CPU seconds."""
    waiting = [(netlist, bench, corner, extra) for bench, corner, extra in RUNS for netlist in NETLISTS]
    running = {}
    done = []
    while waiting or running:
        while waiting and len(running) < jobs:
            job = start(*waiting.pop(0), out)
            running[job["process"].pid] = job

        # wait4 returns the CPU of signoff and of the ngspice it ran
        pid, status, usage = os.wait4(-1, 0)
        job = running.pop(pid, None)
        if job is None:
            continue
        job["log"].close()
        job["code"] = os.waitstatus_to_exitcode(status)
        job["cpu"] = usage.ru_utime + usage.ru_stime
        job["process"].returncode = job["code"]
        print(f"compare: {job['netlist']} {job['bench']} {job['corner']} ended with {job['code']} "
              f"after {job['cpu']:.1f} CPU s", flush=True)
        if job["code"] == 0:
            (out / f"{job['netlist']}_{job['bench']}_{job['corner']}.cpu").write_text(f"{job['cpu']:.2f}\n")
        done.append(job)
    return done


def recorded(out):
    """The runs of an earlier call, read back from their folders and CPU files."""
    done = []
    for bench, corner, _ in RUNS:
        for netlist in NETLISTS:
            name = f"{netlist}_{bench}_{corner}"
            try:
                cpu = float((out / f"{name}.cpu").read_text())
            except (OSError, ValueError) as error:
                raise CompareError(f"{out}: no finished run {name}: {error}") from error
            done.append({"netlist": netlist, "bench": bench, "corner": corner, "folder": out / name, "cpu": cpu, "code": 0})
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the array on both netlists and compare")
    parser.add_argument("--out", default=str(ROOT / "build" / "compare"), help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--no-run", action="store_true", help="print the runs already in --out")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if not MERGED.is_file():
        print(f"compare: {MERGED} is missing; run make flash-netlist first", file=sys.stderr)
        return 1

    if arguments.no_run:
        try:
            done = recorded(out)
        except CompareError as error:
            print(f"compare: {error}", file=sys.stderr)
            return 1
    else:
        done = run_all(out, arguments.jobs)
    failed = [job for job in done if job["code"] != 0]
    for job in failed:
        print(f"compare: {job['netlist']} {job['bench']} {job['corner']} failed, see {out}", file=sys.stderr)
    if failed:
        return 1

    # read each bench's figures on both netlists
    table = []
    cpu = {}
    misses = 0
    for bench, corner, _ in RUNS:
        jobs = {job["netlist"]: job for job in done if job["bench"] == bench and job["corner"] == corner}
        try:
            finger = READERS[bench](jobs["per-finger"]["folder"])
            merged = READERS[bench](jobs["merged"]["folder"])
        except CompareError as error:
            print(f"compare: {error}", file=sys.stderr)
            return 1
        if sorted(finger) != sorted(merged):
            print(f"compare: {bench} {corner} gives other figures on the two netlists", file=sys.stderr)
            return 1
        cpu[(bench, corner)] = (jobs["per-finger"]["cpu"], jobs["merged"]["cpu"])
        for name in finger:
            ok = agree(bench, name, finger[name], merged[name])
            misses += not ok
            table.append((f"{bench} {corner}", name, finger[name], merged[name], ok))

    # print the table
    print()
    print("| Bench | Figure | Per-finger | Merged | Difference | Agrees |")
    print("|---|---|---|---|---|---|")
    for run, name, finger, merged, ok in table:
        print(f"| {run} | {name} | {finger:.6g} | {merged:.6g} | {merged - finger:+.3g} | {'yes' if ok else 'NO'} |")
    print()
    print("| Bench | CPU s per-finger | CPU s merged |")
    print("|---|---|---|")
    for (bench, corner), (finger, merged) in cpu.items():
        print(f"| {bench} {corner} | {finger:.1f} | {merged:.1f} |")
    print()
    print(f"compare: tolerances: thresholds the bench's resolution ({RESOLUTION_MV} mV), preamp {PREAMP_RELATIVE:.0%}, "
          f"fc {FC_MHZ} MHz, rejection {REJECTION_DB} dB")
    print(f"compare: {len(table) - misses} of {len(table)} figures agree")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
