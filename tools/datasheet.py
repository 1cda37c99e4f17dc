#!/usr/bin/env python3
"""HAMSUB datasheet"""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import plot_cal  # noqa: E402
import plot_filter  # noqa: E402
import plot_spectrum  # noqa: E402
import plot_thresholds  # noqa: E402
import plot_tune  # noqa: E402
import tune  # noqa: E402
from measure.transitions import TransitionError  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402
from model import __main__ as model_main  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.fit import from_folder  # noqa: E402
from model.report import NOISE_NOTE  # noqa: E402

MAIN_CONFIG = "signoff/hamsub.toml"
FLASH_CONFIG = "signoff/hamsub_flash.toml"
GM_CONFIG = "signoff/hamsub_gm.toml"
DAC_CONFIG = "signoff/hamsub_trimdac.toml"
MAIN_COMMAND = f"signoff run {MAIN_CONFIG}"
FLASH_COMMAND = f"signoff run {FLASH_CONFIG}"
GM_COMMAND = f"signoff run {GM_CONFIG}"
DAC_COMMAND = f"signoff run {DAC_CONFIG}"
MODEL_COMMAND = "make model"
TUNE_COMMAND = "make tune"
LAYOUT_COMMAND = "make flash-gds"
GM_LAYOUT_COMMAND = "make gm-gds"
DAC_LAYOUT_COMMAND = "make trimdac-gds"
# Drawn blocks as a bench's listing names them, and the words for them
DRAWN = {"hamsub_flash": "array", "hamsub_gm": "transconductor", "hamsub_trimdac": "trim DAC"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PLOT_SIZE = (8, 5)
PLOT_LIMIT_BYTES = 100_000
ARRAY_PIXELS = (800, 300)
GM_PIXELS = (1000, 300)
DAC_PIXELS = (800, 500)
SAMPLE = "tt_sample_1"


class DatasheetError(Exception):
    pass


def need(path, command):
    """A path that must exist, or an error naming the command that makes it."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing; make it with `{command}`")
    return path


# Configuration

def load_rows(config):
    """Corners and [[spec]] rows of a configuration and the files it includes, the included ones first."""
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    corners, rows = [], []
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        more_corners, more_rows = load_rows(include)
        corners += more_corners
        rows += [dict(row, owner="specification") for row in more_rows]
    corners += data.get("corner", [])
    rows += [dict(row, owner=row.get("owner", "project")) for row in data.get("spec", [])]
    return corners, rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "no limit"


def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars, default=0.0)


# Run records

def read_values(path):
    """values.csv of a signoff run: row name to a list of (corner, where, value, netlist)."""
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(table[1:], 2):
        if not line:
            continue
        try:
            name, where, value, _, netlist = line
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read '{','.join(line)}'") from None
        if not where.split() or not np.isfinite(value):
            raise DatasheetError(f"{path}:{number}: no corner or no finite value")
        values.setdefault(name, []).append((where.split()[0].rstrip(","), where, value, netlist))
    return values


def read_statuses(path):
    """table.md of a signoff run: row description to its status."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("| Row |") or "Status" not in lines[0]:
        raise DatasheetError(f"{path} is not a signoff table (no '| Row | ... | Status |' header)")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: cannot read the line '{line}'")
        statuses[cells[0]] = cells[7]
    return statuses


def read_report(path, command):
    try:
        report = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON ({error}); make it again with `{command}`") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path} has no verdict; make it again with `{command}`")
    return report


def bench_netlist(run, bench, command):
    """The drawn blocks that every run of the bench simulated as extracted, in DRAWN's words."""
    listings = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not listings:
        raise DatasheetError(f"{run / 'spec' / bench}/*/cells.spice is missing; make it with `{command}`")
    texts = [listing.read_text(errors="replace") for listing in listings]
    return tuple(words for cell, words in DRAWN.items() if all(f"{cell}, extracted" in text for text in texts))


def netlist_label(words, extracted):
    """One label from values.csv's netlist column and the drawn blocks that the bench's listing holds extracted."""
    blocks = " and ".join(extracted)
    if words == {"schematic"}:
        return f"schematic, {blocks} extracted" if extracted else "schematic"
    if extracted:
        return f"extracted {blocks}"
    return ", ".join(sorted(words))


class Run:
    """The records of one signoff run."""

    def __init__(self, folder, command, config):
        self.folder = Path(folder)
        self.command = command
        benches = tomllib.loads((ROOT / config).read_text()).get("bench", [])
        self.logic = {bench["name"] for bench in benches if "no_corners" in bench}
        self.report = read_report(need(self.folder / "report.json", command), command)
        self.verdict = f"SIGNOFF {self.report['verdict']}"
        self.values = read_values(need(self.folder / "spec" / "values.csv", command))
        self.statuses = read_statuses(need(self.folder / "spec" / "table.md", command))
        self.drawn = {}

    def netlist(self, bench):
        if bench not in self.drawn:
            self.drawn[bench] = bench_netlist(self.folder, bench, self.command)
        return self.drawn[bench]

    def record(self, *parts):
        return need(self.folder.joinpath("spec", *parts), self.command)


# Rows table

def format_value(value):
    if abs(value) >= 1e4:
        return f"{value:.4g}" if abs(value) >= 1e6 else f"{value:.0f}"
    return f"{value:.4g}"


def sweep_text(row):
    """The row's at sweep in words (temp -20, 27, 85)."""
    return "; ".join(f"{name} " + ", ".join(f"{point:g}" for point in (points if isinstance(points, list) else [points]))
                     for name, points in row.get("at", {}).items())


def corner_figure(row, found):
    """One corner's figure: the mean where the row takes a mean, else the worst point."""
    numbers = [value for _, _, value, _ in found]
    if row.get("statistic") == "mean":
        # signoff lists the mean alone, with the sample count in its place
        _, where, _, _ = found[0]
        if len(found) == 1 and "mean of" in where:
            return numbers[0], where.split(",", 1)[-1].strip()
        return float(np.mean(numbers)), f"mean of {len(numbers)} samples"
    worst = min(numbers, key=lambda value: margin(row, value))
    if row.get("samples"):
        return worst, f"worst of {len(numbers)} samples"
    if row.get("at"):
        return worst, f"worst over {sweep_text(row)}" if len(numbers) > 1 else f"at {sweep_text(row)}"
    if len(numbers) > 1:
        return worst, f"worst of {len(numbers)} points"
    return worst, ""


def row_line(row, run, corners, label):
    """Table line of one row: limit, each corner's figure, how it was taken, netlist and status."""
    found = run.values.get(row["name"], [])
    judged = row.get("corners", [corner["name"] for corner in corners if corner["process"] == "tt" or not row.get("samples")])
    cells, takes = [], set()
    for corner in corners:
        here = [entry for entry in found if entry[0] == corner["name"]]
        if not here:
            cells.append("" if corner["name"] not in judged else "no figure")
            continue
        value, take = corner_figure(row, here)
        takes.add(take)
        text = format_value(value)
        cells.append(text if corner["name"] in judged else f"({text})")
    bench = row["figure"].split(".")[0]
    if not found:
        netlist = ""
    elif bench in run.logic:
        netlist = "RTL and flow, no SPICE netlist"
    else:
        netlist = netlist_label({entry[3] for entry in found}, run.netlist(bench))
    status = run.statuses.get(row.get("about") or row["name"], "not in the run's table")
    name = f"{row['name']} (stretch)" if row.get("stretch") else row["name"]
    take = ", ".join(sorted(take for take in takes if take))
    return f"| {name} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + f" | {take} | {netlist} | {status} | {label} |"


def rows_table(rows, run, corners, label):
    head = "| Row | Figure | Limit | " + " | ".join(corner["name"] for corner in corners) + " | Taken as | Netlist | Status | Run |"
    lines = [head, "|---" * (head.count("|") - 1) + "|"]
    lines += [row_line(row, run, corners, label) for row in rows]
    return lines


# Model

def model_figures(folder, sigma):
    """Long-record model figures of one corner, as `python3 -m model` computes them."""
    try:
        channel = from_folder(folder)
        figures = model_main.corner_figures(channel, sigma)
    except ModelError as error:
        raise DatasheetError(f"{folder}: {error}; make it again with `{MODEL_COMMAND}`") from None
    record, spread = figures["record"], figures["spread"]
    return {
        "thresholds": np.asarray(channel.thresholds),
        "record_sndr_db": record["model_sndr_db"],
        "long_sndr_db": figures["quiet"],
        "long_noisy_sndr_db": figures["noisy"],
        "long_level_dbfs": figures["level"],
        "dnl_lsb": record["model_dnl_lsb"],
        "inl_lsb": record["model_inl_lsb"],
        "offset_spur_dbfs": record["model_offset_spur_dbfs"],
        "dc_mv": figures["dc"] * 1e3,
        "noise_filter_mv": channel.noise_filter * 1e3,
        "noise_comparator_mv": channel.noise_comparator * 1e3,
        "f3db_mhz": record["model_f3db_mhz"],
        "spread_mean_db": float(np.mean(spread)),
        "spread_worst_db": float(np.min(spread)),
    }


MODEL_LINES = [
    ("SNDR, path record (15 of 128), noiseless", "record_sndr_db", "dB"),
    ("SNDR, long record, noiseless", "long_sndr_db", "dB"),
    ("SNDR, long record, with noise", "long_noisy_sndr_db", "dB"),
    ("Tone level, long record", "long_level_dbfs", "dBFS"),
    ("SNDR over comparator offset draws, mean", "spread_mean_db", "dB"),
    ("SNDR over comparator offset draws, worst", "spread_worst_db", "dB"),
    ("DNL, largest", "dnl_lsb", "LSB"),
    ("INL, largest", "inl_lsb", "LSB"),
    ("Offset spur", "offset_spur_dbfs", "dBFS"),
    ("DC at the flash input after calibration", "dc_mv", "mV"),
    ("Noise at the flash input, mixer and filter", "noise_filter_mv", "mV rms"),
    ("Noise of the comparator preamp, input-referred", "noise_comparator_mv", "mV rms"),
    ("Filter -3 dB frequency, fitted", "f3db_mhz", "MHz"),
]


# Plots

def drawn_checks(run, cell):
    """Area, DRC and LVS of a drawn block from its configuration's report."""
    area = run.report.get("figures", {}).get(f"{cell}.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{run.folder / 'report.json'} has no {cell}.area_um2; make it with `{run.command}`")
    checks = run.report.get("checks", {})
    for name in ("drc", "lvs"):
        if not isinstance(checks.get(name), dict) or "status" not in checks[name]:
            raise DatasheetError(f"{run.folder / 'report.json'} has no {name} result; make it with `{run.command}`")
    return area, checks["drc"]["status"], checks["lvs"]["status"]


def check_plot(path):
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, above {PLOT_LIMIT_BYTES}")


def plot_array(gds, target, pixels=ARRAY_PIXELS, rotate=True):
    """A drawn block through KLayout, a tall one turned on its side."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz", "-r", str(ROOT / "tools/plot_layout.py"), "-rd", f"gds={gds}", "-rd", f"png={target}",
               "-rd", f"width={pixels[0]}", "-rd", f"height={pixels[1]}", "-rd", f"rotate={int(rotate)}"]
    try:
        done = subprocess.run(command, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"cannot run klayout: {error.strerror}") from None
    if done.returncode or not Path(target).exists():
        raise DatasheetError(f"klayout could not draw {gds}: {(done.stderr or done.stdout).strip()[-400:]}")
    print(done.stdout.strip(), flush=True)


# Tuning mode

def tuning_section(sweep, netlist, picture):
    """fc and rejection against bias code at every corner and temperature, the chosen codes and their window."""
    chosen = tune.chosen_codes(sweep)
    reach = tune.window(sweep, chosen)
    misses = tune.target_misses(reach)
    low, high = tune.TARGET_MHZ * (1 - tune.TARGET_SPAN), tune.TARGET_MHZ * (1 + tune.TARGET_SPAN)
    choice = ", ".join(f"{code:03b} at {corner}" for corner, code in chosen.items())
    return [
        "## Tuning mode",
        "",
        "The filter's static bias code (bias_code2..0) scales its bias current from 4/8 to 11/8 of the unit in eighths, "
        "and the specification's rows are judged at code 100. You can choose one code per part, at 27 C, to centre fc "
        f"near {tune.TARGET_MHZ:g} MHz, and hold it over temperature. The table gives fc in MHz and the rejection at "
        "375 MHz in dB of every code from run T, the filter bench's circuit (mixer, filter, trim DAC at mid code and "
        f"the array as load, .ac) on the {netlist} netlist. The code nearest {tune.TARGET_MHZ:g} MHz at 27 C is in bold.",
        "",
        *tune.table(sweep, chosen),
        "",
        f"The chosen codes are {choice}. On them fc stays within {reach['fc_low'][0]:.1f} MHz "
        f"({reach['fc_low'][1]}, {reach['fc_low'][2]:g} C) and {reach['fc_high'][0]:.1f} MHz "
        f"({reach['fc_high'][1]}, {reach['fc_high'][2]:g} C), with at least {reach['rejection'][0]:.2f} dB of rejection "
        f"({reach['rejection'][1]}, {reach['rejection'][2]:g} C). Against {low:.0f} to {high:.0f} MHz with "
        f"{tune.REJECTION_DB:g} dB of rejection this is " + ("reached." if not misses else "missed: " + "; ".join(misses) + "."),
        "",
        f"![fc against bias code]({picture})",
        "",
    ]


# Trim range

STEP_LINE = re.compile(r"^step_mv = ([-+0-9.eE]+)$", re.M)


def trim_range(run, corners):
    """Span and mean step of the trim DAC at the flash input at each corner, from the trim_span bench of a run."""
    spans = {where: value for where, _, value, _ in run.values.get("trim_span", [])}
    lines = ["| Corner | Span, 00000 to 11111 | Mean step |", "|---|---|---|"]
    for corner in corners:
        name = corner["name"]
        log = run.record("trim_span", name, "run.log")
        steps = STEP_LINE.findall(log.read_text(errors="replace"))
        if name not in spans or len(steps) != 1:
            raise DatasheetError(f"{log}: no trim_span figure or not one step_mv line; make it again with `{run.command}`")
        step = float(steps[0])
        if not np.isfinite(step) or step <= 0:
            raise DatasheetError(f"{log}: step_mv = {steps[0]} is not a positive step")
        lines.append(f"| {name} | {spans[name]:.1f} mV (+-{spans[name] / 2:.1f} mV) | {step:.3f} mV |")
    return lines


# Document

def ports_table():
    """The Ports table of README.md."""
    text = (ROOT / "README.md").read_text()
    section = re.search(r"^## Ports\n(.*?)(?=^## )", text, re.M | re.S)
    lines = [line for line in (section.group(1) if section else "").splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError("README.md has no Ports table")
    return lines


def corner_table(corners):
    lines = ["| Corner | Process | Supply | Temperature | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    return lines


def write(options):
    build = Path(options.build)
    out = Path(options.out)
    plots = Path(options.plots)

    # find every input first
    print(f"datasheet: reading runs under {build}", flush=True)
    corners, rows = load_rows(MAIN_CONFIG)
    _, flash_rows = load_rows(FLASH_CONFIG)
    _, gm_rows = load_rows(GM_CONFIG)
    _, dac_rows = load_rows(DAC_CONFIG)
    main = Run(build / "signoff/hamsub", MAIN_COMMAND, MAIN_CONFIG)
    flash = Run(build / "signoff/hamsub_flash", FLASH_COMMAND, FLASH_CONFIG)
    gm = Run(build / "signoff/hamsub_gm", GM_COMMAND, GM_CONFIG)
    dac = Run(build / "signoff/hamsub_trimdac", DAC_COMMAND, DAC_CONFIG)
    model_folders = {corner["name"]: need(build / "model" / corner["name"] / "spec/model" / corner["name"] / "model_runs.txt",
                                          MODEL_COMMAND).parent for corner in corners}
    codes = main.record("path", "tt", "codes.txt")
    cal_wave = main.record("cal", SAMPLE, "cal_wave.txt")
    ramp = main.record("flash", SAMPLE, "flash_ramp.txt")
    gds = need(build / "layout/hamsub_flash.gds", LAYOUT_COMMAND)
    gm_gds = need(build / "layout/hamsub_gm.gds", GM_LAYOUT_COMMAND)
    dac_gds = need(build / "layout/hamsub_trimdac.gds", DAC_LAYOUT_COMMAND)
    ac_records = [(name, need(folder / "model_ac.txt", MODEL_COMMAND)) for name, folder in model_folders.items()]
    area, drc, lvs = drawn_checks(flash, "hamsub_flash")
    gm_area, gm_drc, gm_lvs = drawn_checks(gm, "hamsub_gm")
    dac_area, dac_drc, dac_lvs = drawn_checks(dac, "hamsub_trimdac")
    span_table = trim_range(main, corners)
    tune_run = build / "tune"
    try:
        sweep = tune.read_sweep(tune_run)
    except tune.TuneError as error:
        raise DatasheetError(str(error)) from None
    tune_netlist = netlist_label({"schematic"}, bench_netlist(tune_run, "tune", TUNE_COMMAND))

    # fit the model at each corner
    try:
        sigma = model_main.flash_sigma(main.folder)
    except ModelError as error:
        raise DatasheetError(str(error)) from None
    model = {}
    for name, folder in model_folders.items():
        print(f"datasheet: model at {name} from {folder}", flush=True)
        model[name] = model_figures(folder, sigma)

    # draw the plots
    plots.mkdir(parents=True, exist_ok=True)
    pictures = {name: plots / f"{name}.png" for name in ("spectrum_tt", "filter_response", "thresholds_dnl", "cal_trace", "array_layout",
                                                          "gm_layout", "trimdac_layout", "tune_fc")}
    try:
        plot_spectrum.main(codes, pictures["spectrum_tt"], size=PLOT_SIZE)
        plot_filter.main(ac_records, pictures["filter_response"], size=PLOT_SIZE)
        thresholds = plot_thresholds.ramp_thresholds(ramp)
        plot_thresholds.main([("flash bench, tt, mismatch sample 1", thresholds),
                              ("model fit, tt, nominal devices", model[corners[0]["name"]]["thresholds"])],
                             pictures["thresholds_dnl"], size=PLOT_SIZE)
        plot_cal.main(cal_wave, pictures["cal_trace"], "start-up calibration at tt, mismatch sample 1", size=PLOT_SIZE)
        plot_tune.main(sweep, pictures["tune_fc"], size=PLOT_SIZE)
    except (WaveformError, TransitionError, ModelError, ValueError, OSError) as error:
        raise DatasheetError(f"cannot plot: {error}") from None
    plot_array(gds, pictures["array_layout"])
    plot_array(gm_gds, pictures["gm_layout"], GM_PIXELS, rotate=False)
    plot_array(dac_gds, pictures["trimdac_layout"], DAC_PIXELS, rotate=False)
    for picture in pictures.values():
        check_plot(picture)

    # write the document
    names = [corner["name"] for corner in corners]
    relative = {name: os.path.relpath(path, out.parent) for name, path in pictures.items()}
    model_root = build / "model"
    text = [
        "# HAMSUB datasheet",
        "",
        f"This datasheet is generated by `make datasheet` (tools/datasheet.py) and must not be edited by hand. "
        f"It was written from these runs, and every figure below names its run by letter.",
        "",
        "| Run | Command | Folder | Result |",
        "|---|---|---|---|",
        f"| S | `{MAIN_COMMAND}` | {main.folder} | {main.verdict} |",
        f"| A | `{FLASH_COMMAND}` | {flash.folder} | {flash.verdict} |",
        f"| G | `{GM_COMMAND}` | {gm.folder} | {gm.verdict} |",
        f"| D | `{DAC_COMMAND}` | {dac.folder} | {dac.verdict} |",
        f"| M | `{MODEL_COMMAND}` (`python3 -m model` on the model bench's records) | "
        + ", ".join(str(folder) for folder in model_folders.values()) + " | fitted at every corner |",
        f"| T | `{TUNE_COMMAND}` (the tune bench at tt, ss_cold and ff_hot, each at -20, 27 and 85 C) | {tune_run} | "
        f"{len(tune.CODES)} codes at {len(sweep)} points |",
        "",
        "## Design",
        "",
        "HAMSUB is the in-phase path of the upper channel of a two-channel frequency-translating hybrid ADC, built as "
        "transistor-level IP on IHP SG13G2 with sg13_lv devices at 1.2 V. A passive ring mixer driven by a 375 MHz LO "
        "moves the 250 to 500 MHz band to baseband. A third-order Butterworth Gm-C lowpass at 125 MHz removes the sum "
        "products, and a 4-bit flash converts the result at 500 MS/s. At power-up a binary search in SystemVerilog "
        "(hamsub_cal) sets a 5-bit trim DAC at the flash input, which cancels the path offset and the mid-scale "
        "comparator offset.",
        "",
        "The flash input has a full scale of 375 mVpp differential, so 1 LSB is 23.4 mV. With the RF level set for 300 mVpp "
        "at the flash input (0.8 of full scale, -1.94 dBFS) you can expect the SNDR of the rows below. "
        "Codes appear on d3..d0 in offset binary two clocks after the decision.",
        "",
        "## Ports",
        "",
        *ports_table(),
        "",
        "## Operating conditions",
        "",
        "Every limit holds from 1.08 to 1.32 V and from -20 to 85 C. The sign-off runs judge each row at these corners, "
        "and rows with an `at` sweep also at each listed temperature or supply.",
        "",
        *corner_table(corners),
        "",
        "## Specification rows",
        "",
        "Each figure is the worst point at its corner unless the row takes a mean. Figures in parentheses were measured "
        "at a corner where the row is not judged. Stretch rows gate nothing. The netlist column says whether the row's "
        "bench simulated schematics only, schematics with the drawn blocks extracted, or an extracted block alone.",
        "",
        *rows_table(rows, main, corners, "S"),
        "",
        "## Drawn array",
        "",
        f"The comparator array and its ladder (hamsub_flash) are drawn from the kit's PCells. In run A the DRC "
        f"{drc}ed and the LVS {lvs}ed, and the array's area is {area:.0f} um2 ({area / 1e6:.4f} mm2).",
        "",
        *rows_table(flash_rows, flash, corners, "A"),
        "",
        f"![Drawn array, ladder at the bottom]({relative['array_layout']})",
        "",
        "## Drawn transconductor",
        "",
        f"The transconductor unit (hamsub_gm) is drawn from the kit's PCells, and the filter holds seven of them. In run G "
        f"the DRC {gm_drc}ed and the LVS {gm_lvs}ed, and the unit's area is {gm_area:.0f} um2.",
        "",
        *rows_table(gm_rows, gm, corners, "G"),
        "",
        f"![Drawn transconductor, pmos loads at the top]({relative['gm_layout']})",
        "",
        "## Drawn trim DAC",
        "",
        f"The trim DAC (hamsub_trimdac) is drawn from the kit's PCells, its unit sinks, half unit and reference diodes in one "
        f"common-centroid array, with its reference current loop beside them. In run D the DRC {dac_drc}ed and the LVS "
        f"{dac_lvs}ed, and its area is {dac_area:.0f} um2. Its row takes the largest error of the 31 code steps and of the "
        f"half step, in mean steps.",
        "",
        *rows_table(dac_rows, dac, corners, "D"),
        "",
        "The unit current follows 1/R of an rppd resistor, as the filter's gm does, so the step at the flash input holds "
        "over the corners. The trim_span bench of run S reads outp - outn of the front end (mixer, filter at code 100, "
        "trim DAC and array as load) at codes 00000 and 11111 with the half unit off:",
        "",
        *span_table,
        "",
        f"![Drawn trim DAC, switches and bias capacitor below the array, reference loop at the right]({relative['trimdac_layout']})",
        "",
        *tuning_section(sweep, tune_netlist, relative["tune_fc"]),
        "## Model",
        "",
        f"These are model figures, fitted at each corner to the block runs of the model bench (mixer, filter on its "
        f"extracted transconductor units, trim DAC and extracted array) in {model_root}. The long record holds {model_main.LONG_CYCLES} cycles in "
        f"{model_main.LONG_RECORD} samples. The spread draws {model_main.DRAWS} sets of comparator offsets at "
        f"{sigma * 1e3:.2f} mV sigma, the mean of comp_offset at tt in run S. In the model, {NOISE_NOTE}, "
        f"because ngspice has no periodic noise analysis.",
        "",
        "| Figure | Unit | " + " | ".join(names) + " | Run |",
        "|---|---|" + "---|" * len(names) + "---|",
    ]
    for label, key, unit in MODEL_LINES:
        text.append(f"| {label} | {unit} | " + " | ".join(f"{model[name][key]:.3f}" if unit in ("LSB", "mV rms") else
                                                           f"{model[name][key]:.2f}" for name in names) + " | M |")
    flow_rows = [row for row in rows if row["figure"].split(".")[0] in ("flow", "logic", "reset")]
    text += [
        "",
        "## Calibration logic",
        "",
        "hamsub_cal is checked by its self-checking testbench and a reset test in Icarus, then placed and routed in the "
        "kit's OpenROAD flow and timed at its slow and fast Liberty corners with a 5 percent derate.",
        "",
        "| Row | Figure | Limit | Value | Status | Run |",
        "|---|---|---|---|---|---|",
    ]
    for row in flow_rows:
        found = main.values.get(row["name"], [])
        value = ", ".join(format_value(entry[2]) for entry in found) or "no figure"
        status = main.statuses.get(row.get("about") or row["name"], "not in the run's table")
        text.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {value} | {status} | S |")
    text += [
        "",
        "## Plots",
        "",
        f"Output spectrum at tt, from the 128 codes of the path bench in run S ({codes}):",
        "",
        f"![Output spectrum at tt]({relative['spectrum_tt']})",
        "",
        "Mixer and filter response at the three corners with the LO held, from the model bench's .ac records in run M "
        "(model_ac.txt, flash_re and flash_im). The dashed lines mark 125 MHz and 375 MHz.",
        "",
        f"![Filter response]({relative['filter_response']})",
        "",
        f"Threshold error and DNL, from the flash bench's ramp record of mismatch sample 1 at tt in run S ({ramp}), "
        "with the model's fitted thresholds at tt (nominal devices, run M) beside it.",
        "",
        f"![Thresholds and DNL]({relative['thresholds_dnl']})",
        "",
        f"Start-up calibration at tt, mismatch sample 1, from the cal bench in run S ({cal_wave}). "
        "The dashed line marks cal_done.",
        "",
        f"![Calibration trace]({relative['cal_trace']})",
        "",
    ]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    print(f"datasheet: wrote {out} ({main.verdict} in {main.folder})", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tools/datasheet.py", description="Write the datasheet from recorded runs.")
    parser.add_argument("--build", default="build", help="build folder that holds the runs (default build)")
    parser.add_argument("--out", default="doc/datasheet.md", help="datasheet to write")
    parser.add_argument("--plots", default="doc/plots", help="folder for the pictures")
    options = parser.parse_args(arguments)
    try:
        write(options)
    except DatasheetError as error:
        print(f"datasheet: FAIL, {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
