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

# Each drawn block's netlists and the runs that compare them. An empty flash_netlist or
# gm_netlist takes the extracted key away, so signoff simulates its own per-finger
# extraction; an empty gm_layout leaves the unit's schematic in place.
BLOCKS = {
    "flash": {
        "merged": ROOT / "build" / "merged" / "hamsub_flash.spice",
        "make": "make flash-netlist",
        "netlists": {"per-finger": ["-D", "flash_netlist="], "merged": []},
        "runs": [("flash", "tt", ["--samples", "0"]), ("preamp", "tt", []), ("filter", "ss_cold", [])],
    },
    "gm": {
        "merged": ROOT / "build" / "merged" / "hamsub_gm.spice",
        "make": "make gm-netlist",
        "netlists": {"schematic": ["-D", "gm_layout=", "-D", "gm_netlist="], "per-finger": ["-D", "gm_netlist="], "merged": []},
        "runs": [("filter", "ss_cold", []), ("filter", "ff_hot", []), ("thd", "tt", []), ("thd", "ss_cold", []),
                 ("stability", "tt", []), ("cal", "tt", ["--samples", "0"])],
    },
}

# The flash bench's resolution: its falling samples lie half of a 3 mV ramp step from its rising ones
RESOLUTION_MV = 1.5
SAMPLING_MV = 0.05
PREAMP_RELATIVE = 0.01
FC_MHZ = 0.2
REJECTION_DB = 0.1
THD_DB = 0.2
PHASE_DEG = 0.5
OFFSET_MV = 0.05

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
MISSED = re.compile(r"^row \w+, missed\b", re.M)
TROUBLE = re.compile(r"error|void|time-?out|crash|not found", re.I)
THRESHOLD = re.compile(r"^t(\d+)\s+threshold\s+(\S+)\s+mV")


class CompareError(Exception):
    pass


def finished(code, log):
    """A run that gave its figures: signoff sim ends with 1 where a row is missed, and the
    comparison still wants that run's figures, but never those of a run that hit an error."""
    if code == 0:
        return True
    return code == 1 and MISSED.search(log) is not None and TROUBLE.search(log) is None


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


def flash_figures(folder, corner="tt"):
    path = folder / "spec" / "flash" / corner / "post.log"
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


def filter_figures(folder, corner="ss_cold"):
    runs = sorted((folder / "spec" / "filter").glob(f"{corner}_temp_*")) or sorted((folder / "spec" / "filter").glob(corner))
    if not runs:
        raise CompareError(f"{folder}: no filter run at {corner}")
    result = {}
    for run in runs:
        temperature = run.name.rpartition("temp_")[2] or "nominal"
        found = figures(run / "run.log")
        for name in ("f3db_mhz", "rej375_db"):
            if name not in found:
                raise CompareError(f"{run}: filter run lacks {name}")
            result[f"{name} {temperature} C"] = found[name]
    return result


def named_figures(bench, log, wanted):
    """Reader of the named figures of one run log of a bench."""
    def read(folder, corner="tt"):
        found = figures(folder / "spec" / bench / corner / log)
        missing = [name for name in wanted if name not in found]
        if missing:
            raise CompareError(f"{folder}: {bench} run at {corner} lacks {', '.join(missing)}")
        return {name: found[name] for name in wanted}
    return read


preamp_figures = named_figures("preamp", "run.log", ("pole_mhz", "gain_mid", "gain_end"))


READERS = {"flash": flash_figures, "preamp": preamp_figures, "filter": filter_figures,
           "thd": named_figures("thd", "run.log", ("thd_dbc",)),
           "stability": named_figures("stability", "run.log", ("phase_margin_deg",)),
           "cal": named_figures("cal", "post.log", ("untrimmed_mv",))}


def agree(bench, name, finger, merged):
    # Allow the bench's resolution. The ramp's samples move by about 0.01 mV between the
    # netlists through the latches' kickback, and the post log rounds to 0.01 mV.
    if bench == "flash":
        return abs(merged - finger) <= RESOLUTION_MV + SAMPLING_MV
    if bench == "preamp":
        return abs(merged - finger) <= PREAMP_RELATIVE * abs(finger)
    if bench == "thd":
        return abs(merged - finger) <= THD_DB
    if bench == "stability":
        return abs(merged - finger) <= PHASE_DEG
    if bench == "cal":
        return abs(merged - finger) <= OFFSET_MV
    if name.startswith("f3db_mhz"):
        return abs(merged - finger) <= FC_MHZ
    return abs(merged - finger) <= REJECTION_DB


def start(block, netlist, bench, corner, extra, out):
    folder = out / f"{netlist}_{bench}_{corner}"
    (out / f"{netlist}_{bench}_{corner}.cpu").unlink(missing_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    command += extra + BLOCKS[block]["netlists"][netlist]
    log = open(out / f"{netlist}_{bench}_{corner}.log", "w")
    print(f"compare: start {' '.join(command)}", flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return {"netlist": netlist, "bench": bench, "corner": corner, "folder": folder, "process": process, "log": log}


def run_all(block, out, jobs):
    """Every run on each netlist, at most jobs at a time, with each run's CPU seconds."""
    waiting = [(block, netlist, bench, corner, extra) for bench, corner, extra in BLOCKS[block]["runs"]
               for netlist in BLOCKS[block]["netlists"]]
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
        job["ok"] = finished(job["code"], (out / f"{job['netlist']}_{job['bench']}_{job['corner']}.log").read_text(errors="replace"))
        print(f"compare: {job['netlist']} {job['bench']} {job['corner']} ended with {job['code']} "
              f"after {job['cpu']:.1f} CPU s{'' if job['ok'] else ', no figures taken'}", flush=True)
        if job["ok"]:
            (out / f"{job['netlist']}_{job['bench']}_{job['corner']}.cpu").write_text(f"{job['cpu']:.2f}\n")
        done.append(job)
    return done


def recorded(out, block="flash"):
    """The runs of an earlier call, read back from their folders and CPU files."""
    done = []
    for bench, corner, _ in BLOCKS[block]["runs"]:
        for netlist in BLOCKS[block]["netlists"]:
            name = f"{netlist}_{bench}_{corner}"
            try:
                cpu = float((out / f"{name}.cpu").read_text())
            except (OSError, ValueError) as error:
                raise CompareError(f"{out}: no finished run {name}: {error}") from error
            done.append({"netlist": netlist, "bench": bench, "corner": corner, "folder": out / name, "cpu": cpu, "ok": True})
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate a drawn block on its netlists and compare them")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="flash", help="the drawn block")
    parser.add_argument("--out", help="folder for the runs (default build/compare, or build/compare-gm)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--no-run", action="store_true", help="print the runs already in --out")
    arguments = parser.parse_args(argv)
    block = BLOCKS[arguments.block]
    default = "compare" if arguments.block == "flash" else f"compare-{arguments.block}"
    out = Path(arguments.out or ROOT / "build" / default).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if not block["merged"].is_file():
        print(f"compare: {block['merged']} is missing; run {block['make']} first", file=sys.stderr)
        return 1

    if arguments.no_run:
        try:
            done = recorded(out, arguments.block)
        except CompareError as error:
            print(f"compare: {error}", file=sys.stderr)
            return 1
    else:
        done = run_all(arguments.block, out, arguments.jobs)
    failed = [job for job in done if not job["ok"]]
    for job in failed:
        print(f"compare: {job['netlist']} {job['bench']} {job['corner']} failed, see {out}", file=sys.stderr)
    if failed:
        return 1

    # read each bench's figures on every netlist
    netlists = list(block["netlists"])
    table = []
    cpu = {}
    misses = 0
    for bench, corner, _ in block["runs"]:
        jobs = {job["netlist"]: job for job in done if job["bench"] == bench and job["corner"] == corner}
        try:
            found = {netlist: READERS[bench](jobs[netlist]["folder"], corner) for netlist in netlists}
        except CompareError as error:
            print(f"compare: {error}", file=sys.stderr)
            return 1
        if any(sorted(found[netlist]) != sorted(found["merged"]) for netlist in netlists):
            print(f"compare: {bench} {corner} gives other figures on the netlists", file=sys.stderr)
            return 1
        cpu[(bench, corner)] = [jobs[netlist]["cpu"] for netlist in netlists]
        for name in found["merged"]:
            finger, merged = found["per-finger"][name], found["merged"][name]
            ok = agree(bench, name, finger, merged)
            misses += not ok
            table.append((f"{bench} {corner}", name, [found[netlist][name] for netlist in netlists], merged - finger, ok))

    # print the tables
    titles = [netlist.capitalize() for netlist in netlists]
    print()
    print(f"| Bench | Figure | {' | '.join(titles)} | Merged - per-finger | Agrees |")
    print("|---|---|" + "---|" * (len(netlists) + 2))
    for run, name, values, difference, ok in table:
        cells = " | ".join(f"{value:.6g}" for value in values)
        print(f"| {run} | {name} | {cells} | {difference:+.3g} | {'yes' if ok else 'NO'} |")
    print()
    print(f"| Bench | {' | '.join(f'CPU s {netlist}' for netlist in netlists)} |")
    print("|---|" + "---|" * len(netlists))
    for (bench, corner), seconds in cpu.items():
        print(f"| {bench} {corner} | {' | '.join(f'{value:.1f}' for value in seconds)} |")
    print()
    print(f"compare: tolerances of merged against per-finger: thresholds the bench's resolution ({RESOLUTION_MV} mV), "
          f"preamp {PREAMP_RELATIVE:.0%}, fc {FC_MHZ} MHz, rejection {REJECTION_DB} dB, thd {THD_DB} dB, "
          f"phase margin {PHASE_DEG} deg, untrimmed offset {OFFSET_MV} mV")
    print(f"compare: {len(table) - misses} of {len(table)} figures agree")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
