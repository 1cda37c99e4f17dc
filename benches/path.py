#!/usr/bin/env python3
"""HAMSUB path bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spectrum import sample_codes, sine_fit, tone_figures  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

SAMPLE_RATE = 500e6
RECORD = 128
TONE_BIN = 15
LO = 375e6
BASEBAND = TONE_BIN / RECORD * SAMPLE_RATE
RF = LO + BASEBAND
TARGET_AMPLITUDE = 0.150
FIRST_AMPLITUDE = 0.25
CLOCK_DELAY = 0.5e-9
RESET_RELEASE = 9e-9
CAL_CYCLES = 72
SETTLE_CYCLES = 16
VREFP, VREFN = 0.89375, 0.70625
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|no such vector")


class BenchError(RuntimeError):
    pass


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run through signoff ({', '.join(missing)} unset): signoff sim signoff/hamsub.toml path --corner tt")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def kit_cells(folder, texts):
    """Write the kit cells that the decks use and the netlist lacks."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    wanted = {name.lower() for text in texts for name in re.findall(r"(?i)\bsg13g2_\w+", text)} - defined
    library = re.split(r"(?im)^(?=\.subckt\s)", KIT_CELLS.read_text())
    found = [part for part in library if (match := re.match(r"(?i)\.subckt\s+(\S+)", part)) and match[1].lower() in wanted]
    if len(found) != len(wanted):
        raise BenchError(f"kit cells not found: {sorted(wanted)}")
    path = folder / "kitcells.spice"
    path.write_text("* kit cells for the path bench\n" + "".join(part.split(".ends")[0] + ".ends\n" for part in found))
    return path


def sources(amplitude):
    """Supplies, references, clocks, LO and the RF tone, shared by both runs."""
    period, lo_period = 1 / SAMPLE_RATE, 1 / LO
    return f"""
* supplies and references
Vvdd vdd 0 {{vdd}}
Vvrefp vrefp_src 0 {VREFP}
Rvrefp vrefp_src vrefp 1
Vvrefn vrefn_src 0 {VREFN}
Rvrefn vrefn_src vrefn 1
Iflash vdd ibias_flash 20u
Itrim vdd ibias_trim 10u

* clock and LO through 50 ohm
Vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_DELAY} 50p 50p {period / 2 - 50e-12} {period})
Rclk clk_src clk 50
Vlop lop_src 0 pulse(0 {{vdd}} 0 50p 50p {lo_period / 2 - 50e-12} {lo_period})
Rlop lop_src lop 50
Vlon lon_src 0 pulse({{vdd}} 0 0 50p 50p {lo_period / 2 - 50e-12} {lo_period})
Rlon lon_src lon 50

* RF tone, 100 ohm differential source, AC coupled
Vrfp rfp_src 0 sin(0 {amplitude / 2} {RF})
Rrfp rfp_src rfp_ac 50
Crfp rfp_ac rfp 100p
Vrfn rfn_src 0 sin(0 {-amplitude / 2} {RF})
Rrfn rfn_src rfn_ac 50
Crfn rfn_ac rfn 100p
"""


def run(deck, folder, name):
    """Run ngspice on a deck and fail on any error in its log."""
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    print(f"path: running {name}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if done.returncode or fatal:
        raise BenchError(f"{name}: ngspice {'exit ' + str(done.returncode) if done.returncode else fatal[0].strip()}; see {log}")
    return text


def header(title, folder, texts):
    return "\n".join([f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {kit_cells(folder, texts)}"])


def level(folder, vdd):
    """RF amplitude that puts 300 mVpp differential on the flash input."""
    circuit = f"""
* mixer, filter, trim DAC at 10000 and flash as load
Xmixer rfp rfn lop lon 0 vdd vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm vdd 0 0 vdd 0 hamsub_filter
Xtrimdac vdd 0 0 0 0 0 vdd vdd vdd vdd 0 vdd outp outn ibias_trim vdd 0 hamsub_trimdac
Xflash outp outn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ibias_flash vdd 0 hamsub_flash
{sources(FIRST_AMPLITUDE)}
.tran 20p 110n 0 50p
.control
save v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata level.txt v(outp) v(outn)
.endc
.end
"""
    run(header("HAMSUB path levelling", folder, [circuit]) + circuit, folder, "level")
    wave = read_wrdata(folder / "level.txt", ["time", "v(outp)", "v(outn)"])
    window = wave["time"] > 40e-9
    amplitude, _, _ = sine_fit(wave["time"][window], (wave["v(outp)"] - wave["v(outn)"])[window], BASEBAND)
    if not 0.01 < amplitude < 0.4:
        raise BenchError(f"levelling: {amplitude * 1000:.1f} mV at the flash input for {FIRST_AMPLITUDE * 1000:.0f} mV of RF")
    print(f"path: {FIRST_AMPLITUDE * 1000:.0f} mV RF gives {amplitude * 1000:.1f} mV at the flash input", flush=True)
    return FIRST_AMPLITUDE * TARGET_AMPLITUDE / amplitude


def convert(folder, vdd, amplitude):
    """The whole path with calibration, the tone present from the start."""
    logic = (ROOT / "benches/hamsub_cal_logic.inc").read_text().replace("$ROOT", str(ROOT))
    stop = RESET_RELEASE + (CAL_CYCLES + SETTLE_CYCLES + RECORD + 6) / SAMPLE_RATE
    circuit = f"""
* path under test
.include {ROOT / 'cells/hamsub.spice'}
Xdut rfp rfn lop lon clk vrefp vrefn ibias_flash ibias_trim vdd 0 0
+ trim4 trim3 trim2 trim1 trim0 trim_half cal_short rst_n d3 d2 d1 d0 comp_mid vdd 0 hamsub
{sources(amplitude)}
* reset released between clock edges
Vrst rst_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {{vdd}})
Rrst rst_src rst_n 50

* calibration logic
{logic}
* Gear damps the ringing of the stiff reference nodes when the fifteen latches
* fire together, which stopped trapezoidal runs with xtrtol on a too-small step.
.options method=gear
.tran 20p {stop} 0 50p
.control
* The cosimulated logic cuts trtol to 1 for the whole circuit; restore it.
set xtrtol=7
save v(clk) v(d3) v(d2) v(d1) v(d0) v(cal_done) v(cal_sat) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim_half)
+ v(xdut.outp) v(xdut.outn) i(vvdd) i(vvrefp) i(vvrefn)
run
set wr_singlescale
set wr_vecnames
wrdata convert.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(cal_done) v(cal_sat) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim_half)
+ v(xdut.outp) v(xdut.outn) i(vvdd) i(vvrefp) i(vvrefn)
.endc
.end
"""
    top = (ROOT / "cells/hamsub.spice").read_text()
    run(header("HAMSUB path", folder, [circuit, top]) + circuit, folder, "convert")
    return read_wrdata(folder / "convert.txt", ["time", "v(clk)", "v(d3)", "v(cal_done)", "v(trim_half)", "v(xdut.outp)", "i(vvdd)"])


def figures(wave, vdd, amplitude, folder):
    """SNDR, tone level, flash-input swing and power over the 128-code record."""
    time = wave["time"]
    done = np.nonzero(wave["v(cal_done)"] > vdd / 2)[0]
    if not done.size:
        raise BenchError("cal_done never rose")
    done_at = time[done[0]]
    start = done_at + SETTLE_CYCLES / SAMPLE_RATE
    codes = sample_codes(time, [wave[f"v(d{bit})"] for bit in (3, 2, 1, 0)], wave["v(clk)"], vdd,
                         delay=1 / SAMPLE_RATE / 2, count=RECORD, start=start)
    sndr, level = tone_figures(codes, TONE_BIN)
    stop = start + RECORD / SAMPLE_RATE
    window = (time >= start) & (time <= stop)
    swing, _, _ = sine_fit(time[window], (wave["v(xdut.outp)"] - wave["v(xdut.outn)"])[window], BASEBAND)
    delivered = -(vdd * wave["i(vvdd)"] + VREFP * wave["i(vvrefp)"] + VREFN * wave["i(vvrefn)"])
    power = np.trapezoid(delivered[window], time[window]) / (time[window][-1] - time[window][0])
    trim = sum(int(wave[f"v(trim{bit})"][done[0]] > vdd / 2) << bit for bit in range(5))
    half = int(np.interp(start, time, wave["v(trim_half)"]) > vdd / 2)
    np.savetxt(folder / "codes.txt", codes, fmt="%d", header="codes after calibration, one a clock")
    return {"sndr_db": sndr, "signal_dbfs": level, "flash_mvpp": 2000 * swing, "power_mw": 1000 * power,
            "rf_source_mvpp": 2000 * amplitude, "cal_done_ns": 1e9 * (done_at - RESET_RELEASE), "trim_code": trim, "trim_half": half}


def model_comparison(folder, amplitude, measured):
    """Block runs for the error model, and its noiseless SNDR on this bench's record."""
    import blocks

    predicted = blocks.model_figures(folder, amplitude)
    return {"model_error_db": abs(predicted["model_sndr_db"] - measured["sndr_db"]), **predicted}


def main():
    folder, vdd = environment()
    amplitude = level(folder, vdd)
    wave = convert(folder, vdd, amplitude)
    measured = figures(wave, vdd, amplitude, folder)
    measured.update(model_comparison(folder, amplitude, measured))
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure is a failed bench
        print(f"path: error: {error}", file=sys.stderr)
        sys.exit(1)
