#!/usr/bin/env python3
"""HAMSUB path bench"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import encoder_logic  # noqa: E402
from measure.spectrum import sample_codes, sine_fit, tone_figures  # noqa: E402
from measure.waveform import breakpoints, read_wrdata, rising_edges  # noqa: E402
from simulation import (RECORD, SAMPLE_RATE, VREFN, VREFP, BenchError, environment, header, level, run,  # noqa: E402
                        setting, sources)

# Reset is released between the first two clock edges (0.5 and 2.5 ns); the
# calibration's own start wait covers the path's settling from the operating point.
RESET_RELEASE = 1.5e-9
CAL_CYCLES = 72
# The short opens 8 cycles before cal_done and the record starts 4 cycles after it: 24 ns
# for the tone's onset, where the settle bench gives 13.5 ns for a 16-code step to come
# within 0.3 mV at ss_cold, and 8 ns for the half step, which takes 1.5 ns there.
SETTLE_CYCLES = 4


# The array's outputs as the top cell names them, t1 first
DECISIONS = [f"xdut.t{index}" for index in range(1, 8)] + ["comp_mid"] + [f"xdut.t{index}" for index in range(9, 16)]
CONVERT_VECTORS = ["v(clk)", "v(rst_n)", "v(d3)", "v(d2)", "v(d1)", "v(d0)", "v(cal_done)", "v(cal_sat)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
                   "v(trim_half)", "v(xdut.outp)", "v(xdut.outn)", "i(vvdd)", "i(vvrefp)", "i(vvrefn)"] + [f"v({net})" for net in DECISIONS]

# The encoder's transistors run on the first REPLAY_CODES codes of the record (two periods of
# the tone, every code that it reaches), from REPLAY_LEAD clock periods before it, in reset
# for the first 0.25 ns, so that its two flop stages hold the path's own codes when the record
# starts. Their supply current over those codes is the encoder's share of the path's power.
REPLAY_CODES = 16
REPLAY_LEAD = 4
# Largest distance of the replayed inputs from the recorded waveforms: 2.5 % of the supply,
# which moves a 50 ps edge's mid-supply crossing by about 1 ps and leaves out the latches'
# kickback ripple on their rails.
REPLAY_TOLERANCE = 30e-3


def top_cell():
    """The top cell with the encoder as logic written from its netlist."""
    text, count = re.subn(r"(?m)^(Xencoder\b.*\s)hamsub_encoder\s*$", r"\1" + encoder_logic.NAME, (ROOT / "cells/hamsub.spice").read_text())
    if count != 1:
        raise BenchError("cells/hamsub.spice has no single Xencoder instance of hamsub_encoder")
    return text + "\n" + encoder_logic.logic_netlist()


def convert(folder, vdd, amplitude, chosen):
    """The path with calibration, the tone present from the start, the encoder as logic, the array's decisions recorded."""
    logic = (ROOT / "benches/hamsub_cal_logic.inc").read_text().replace("$ROOT", str(ROOT))
    stop = RESET_RELEASE + (CAL_CYCLES + SETTLE_CYCLES + RECORD + 3) / SAMPLE_RATE
    top = top_cell()
    (folder / "hamsub_top.spice").write_text(top)
    vectors = " ".join(CONVERT_VECTORS)
    circuit = f"""
* path under test, the encoder as logic
.include {folder / 'hamsub_top.spice'}
Xdut rfp rfn lop lon clk vrefp vrefn ibias_flash ibias_trim {chosen.code_pins}
+ trim4 trim3 trim2 trim1 trim0 trim_half cal_short rst_n d3 d2 d1 d0 comp_mid vdd 0 hamsub
{sources(amplitude, chosen.rf)}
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
save {vectors}
run
set wr_singlescale
set wr_vecnames
wrdata convert.txt {vectors}
.endc
.end
"""
    run(header("HAMSUB path", folder, [circuit, top]) + circuit, folder, "convert")
    return read_wrdata(folder / "convert.txt", ["time"] + CONVERT_VECTORS)


def pwl(time, value, offset):
    """A PWL source's points for a recorded waveform from offset on, within REPLAY_TOLERANCE of it."""
    keep = (time >= offset) & np.concatenate(([True], np.diff(time) > 0))
    time, value = time[keep] - offset, value[keep]
    if time[0] > 0:
        time, value = np.concatenate(([0.0], time)), np.concatenate(([value[0]], value))
    index = breakpoints(time, value, REPLAY_TOLERANCE)
    return " ".join(f"{time[i]:.6e} {value[i]:.5f}" for i in index)


def encode(folder, wave, vdd, start, count):
    """The encoder's transistors on the recorded clock and decisions over the first count codes of the record."""
    time = wave["time"]
    edges = rising_edges(time, wave["v(clk)"], vdd / 2)
    lead = edges[edges >= start - REPLAY_LEAD / SAMPLE_RATE]
    if not lead.size:
        raise BenchError("no clock edge before the record")
    offset = lead[0] - 0.5 / SAMPLE_RATE
    stop = start + (count + 2) / SAMPLE_RATE - offset
    names = [f"t{index}" for index in range(1, 16)]
    lines = [f"Vclk clk 0 pwl({pwl(time, wave['v(clk)'], offset)})",
             f"Vrst rst_n 0 pwl(0 0 0.25n 0 0.3n {{vdd}})"]
    lines += [f"V{name} {name} 0 pwl({pwl(time, wave[f'v({net})'], offset)})" for name, net in zip(names, DECISIONS)]
    circuit = f"""
* encoder under test, on the array's decisions and the clock of the path run
Xenc {' '.join(reversed(names))} clk rst_n d3 d2 d1 d0 vdd 0 hamsub_encoder
Vvdd vdd 0 {{vdd}}
{chr(10).join(lines)}

.tran 20p {stop:.6e} 0 50p
.control
save v(clk) v(d3) v(d2) v(d1) v(d0) i(vvdd)
run
set wr_singlescale
set wr_vecnames
wrdata encode.txt v(clk) v(d3) v(d2) v(d1) v(d0) i(vvdd)
.endc
.end
"""
    run(blocks.header("HAMSUB path encoder") + circuit, folder, "encode")
    codes = read_wrdata(folder / "encode.txt", ["time", "v(clk)", "v(d3)", "v(d2)", "v(d1)", "v(d0)", "i(vvdd)"])
    codes["time"] = codes["time"] + offset
    return codes


def record_start(wave, vdd):
    """When calibration ends, and when the record starts after it."""
    done = np.nonzero(wave["v(cal_done)"] > vdd / 2)[0]
    if not done.size:
        raise BenchError("cal_done never rose")
    done_at = wave["time"][done[0]]
    return done[0], done_at, done_at + SETTLE_CYCLES / SAMPLE_RATE


def mean_power(time, delivered, start, stop):
    window = (time >= start) & (time <= stop)
    return np.trapezoid(delivered[window], time[window]) / (time[window][-1] - time[window][0])


def figures(wave, encoded, count, vdd, amplitude, folder, calibration, chosen):
    """SNDR, tone level, flash-input swing and power over the 128-code record, the encoder's transistors over count codes."""
    time = wave["time"]
    done, done_at, start = calibration
    half_period = 1 / SAMPLE_RATE / 2
    codes = sample_codes(time, [wave[f"v(d{bit})"] for bit in (3, 2, 1, 0)], wave["v(clk)"], vdd,
                         delay=half_period, count=RECORD, start=start)
    gates = sample_codes(encoded["time"], [encoded[f"v(d{bit})"] for bit in (3, 2, 1, 0)], encoded["v(clk)"], vdd,
                         delay=half_period, count=count, start=start)
    differ = np.nonzero(gates != codes[:count])[0]
    if differ.size:
        raise BenchError(f"the encoder's transistors give {gates[differ[0]]} where its logic gives {codes[differ[0]]}, "
                         f"code {differ[0]} of the record, and differ on {differ.size} of {count}")
    sndr, level = tone_figures(codes, chosen.tone_bin)
    stop = start + RECORD / SAMPLE_RATE
    window = (time >= start) & (time <= stop)
    swing, _, _ = sine_fit(time[window], (wave["v(xdut.outp)"] - wave["v(xdut.outn)"])[window], chosen.baseband)
    analog = mean_power(time, -(vdd * wave["i(vvdd)"] + VREFP * wave["i(vvrefp)"] + VREFN * wave["i(vvrefn)"]), start, stop)
    encoder = mean_power(encoded["time"], -vdd * encoded["i(vvdd)"], start, start + count / SAMPLE_RATE)
    trim = sum(int(wave[f"v(trim{bit})"][done] > vdd / 2) << bit for bit in range(5))
    half = int(np.interp(start, time, wave["v(trim_half)"]) > vdd / 2)
    np.savetxt(folder / "codes.txt", codes, fmt="%d", header="codes after calibration, one a clock")
    return {"sndr_db": sndr, "signal_dbfs": level, "flash_mvpp": 2000 * swing, "power_mw": 1000 * (analog + encoder),
            "encoder_power_mw": 1000 * encoder, "encoder_codes_checked": count, "rf_source_mvpp": 2000 * amplitude,
            "cal_done_ns": 1e9 * (done_at - RESET_RELEASE), "trim_code": trim, "trim_half": half}


def model_comparison(folder, amplitude, measured):
    """Block runs for the error model, and its noiseless SNDR on this bench's record."""
    predicted = blocks.model_figures(folder, amplitude)
    return {"model_error_db": abs(predicted["model_sndr_db"] - measured["sndr_db"]), **predicted}


def main():
    # "all-codes" replays the encoder's transistors over the whole record, to check the logic on it
    if sys.argv[1:] not in ([], ["all-codes"]):
        raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}; give none or all-codes")
    count = RECORD if sys.argv[1:] == ["all-codes"] else REPLAY_CODES
    folder, vdd = environment()
    chosen = setting()
    print(f"path: bias code {chosen.bias_code:03b}, tone at bin {chosen.tone_bin} ({chosen.baseband / 1e6:.5f} MHz)", flush=True)
    amplitude = level(folder, vdd, chosen)
    wave = convert(folder, vdd, amplitude, chosen)
    calibration = record_start(wave, vdd)
    encoded = encode(folder, wave, vdd, calibration[2], count)
    measured = figures(wave, encoded, count, vdd, amplitude, folder, calibration, chosen)

    # The model is fitted on code 100 at bin 15 only, so another code or bin has no model figures.
    if chosen.nominal:
        measured.update(model_comparison(folder, amplitude, measured))
    else:
        print("path: no model comparison, since the model is fitted on bias code 100 at bin 15", flush=True)
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure is a failed bench
        print(f"path: error: {error}", file=sys.stderr)
        sys.exit(1)
