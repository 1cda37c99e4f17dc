#!/usr/bin/env python3
"""HAMSUB path bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from measure.spectrum import sample_codes, sine_fit, tone_figures  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402
from simulation import (BASEBAND, RECORD, SAMPLE_RATE, TONE_BIN, VREFN, VREFP, BenchError, environment, header,  # noqa: E402
                        level, run, sources)

RESET_RELEASE = 9e-9
CAL_CYCLES = 72
SETTLE_CYCLES = 16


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
