#!/usr/bin/env python3
"""HAMSUB block runs for the error model"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import simulation  # noqa: E402
from model import fit, report  # noqa: E402

LSB = (simulation.VREFP - simulation.VREFN) / 8
PERIOD = 1 / simulation.SAMPLE_RATE
LO_PERIOD = 1 / simulation.LO

# Flash ramp windows: comparators 1, 8 and 15, each approached from 12 mV below in
# steps of 3 mV a cycle, after two cycles of settling at the window's foot. Each jump
# comes 1 ns after an edge, so it never meets a decision in progress.
RAMP_COMPARATORS = (1, 8, 15)
RAMP_SPAN = 0.024
RAMP_STEPS = 8
RAMP_SETTLE = 2
RAMP_FIRST_EDGE = 1e-9

# Offset run: trim code 15, then 16, then 16 with the half step, each averaged over
# one common period of clock and LO.
OFFSET_CODES = (15, 16)
OFFSET_SWITCH = 20e-9
OFFSET_WINDOW = 8e-9
OFFSET_SETTLE = 12e-9
OFFSET_HALF = OFFSET_SWITCH + OFFSET_SETTLE + OFFSET_WINDOW

STATIC_PATH = """
* static LO, calibration short open
Vlop lop_src 0 {vdd}
Rlop lop_src lop 50
Vlon lon_src 0 0
Rlon lon_src lon 50
Vcal cal_src 0 0
Rcal cal_src cal_short 50
Vcalb calb_src 0 {vdd}
Rcalb calb_src cal_shortb 50
"""

LOADS = """
* supplies and references
Vvdd vdd 0 {vdd}
Vvrefp vrefp_src 0 %(vrefp)s
Rvrefp vrefp_src vrefp 1
Vvrefn vrefn_src 0 %(vrefn)s
Rvrefn vrefn_src vrefn 1
Iflash vdd ibias_flash 20u
Itrim vdd ibias_trim 10u

* mixer, filter at code 100, trim DAC and flash
Xmixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm vdd 0 0 vdd 0 hamsub_filter
Xtrimdac trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 trim_half trim_halfb outp outn vrefn ibias_trim vdd 0
+ hamsub_trimdac
Xflash outp outn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ibias_flash vdd 0 hamsub_flash
""" % {"vrefp": simulation.VREFP, "vrefn": simulation.VREFN}


def simulate(deck, folder, name):
    """Run one deck through the path bench's runner and report its CPU time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulation.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"model: {name} took {seconds:.0f} s of CPU", flush=True)


def header(title):
    """Title and includes; the block decks hold no kit cells, so kitcells.spice is left alone."""
    return "\n".join([f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {simulation.levels()}", ""])


def preamp_nodes():
    """Comparator 8's preamp outputs, as the extracted or the schematic array names them."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if "xcomp8_outp" in netlist:
        return "xflash.xcomp8_outp", "xflash.xcomp8_outn"
    return "xflash.xcomp8.outp", "xflash.xcomp8.outn"


def rail(high):
    return "{vdd}" if high else "0"


def static_trim(code):
    lines = ["* trim code held, half step off"]
    for bit in range(5):
        high = code >> bit & 1
        lines.append(f"Vtrim{bit} trim{bit} 0 {rail(high)}")
        lines.append(f"Vtrimb{bit} trimb{bit} 0 {rail(not high)}")
    lines += ["Vhalf trim_half 0 0", "Vhalfb trim_halfb 0 {vdd}"]
    return "\n".join(lines)


def small_signal(folder, noise=True):
    """Filter response through the mixer with the LO held, and .noise at the flash input and the preamp's output."""
    preamp_p, preamp_n = preamp_nodes()
    circuit = f"""
{LOADS}
{STATIC_PATH}
{static_trim(16)}

* clock held low, every latch in reset
Vclk clk_src 0 0
Rclk clk_src clk 50

* differential source, 50 ohm a side, AC coupled
Vrfp rfp_src 0 dc 0 ac 0.5
Rrfp rfp_src rfp_ac 50
Crfp rfp_ac rfp 100n
Vrfn rfn_src 0 dc 0 ac -0.5
Rrfn rfn_src rfn_ac 50
Crfn rfn_ac rfn 100n
"""
    response = f"""{circuit}
.control
ac dec 40 1meg 2g
let flash_re = real(v(outp) - v(outn))
let flash_im = imag(v(outp) - v(outn))
let preamp_re = real(v({preamp_p}) - v({preamp_n}))
let preamp_im = imag(v({preamp_p}) - v({preamp_n}))
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt flash_re flash_im preamp_re preamp_im
.endc
.end
"""
    simulate(header("HAMSUB model small-signal response") + response, folder, "model_ac")
    if not noise:
        return
    spectra = f"""{circuit}
* KLU gives wrong .noise results; it gives the .ac response above to 1e-7 of Sparse's
.options sparse

.control
noise v(outp, outn) vrfp dec 10 1meg 2g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise_flash.txt onoise_spectrum
noise v({preamp_p}, {preamp_n}) vrfp dec 10 1meg 2g
setplot noise3
wrdata model_noise_preamp.txt onoise_spectrum
.endc
.end
"""
    simulate(header("HAMSUB model noise runs") + spectra, folder, "model_noise")


def ramp_source():
    """Piecewise-linear differential ramp over each window, with its sampling edges."""
    points, edges, cycle = [(0.0, -RAMP_SPAN / 2 + (RAMP_COMPARATORS[0] - 8) * LSB)], [], 0
    for comparator in RAMP_COMPARATORS:
        foot = (comparator - 8) * LSB - RAMP_SPAN / 2
        jump = RAMP_FIRST_EDGE + cycle * PERIOD + 1e-9
        points += [(jump, points[-1][1]), (jump + 0.2e-9, foot)]
        start = RAMP_FIRST_EDGE + (cycle + RAMP_SETTLE) * PERIOD + 0.5e-9
        stop = start + RAMP_STEPS * PERIOD
        points += [(start, foot), (stop, foot + RAMP_SPAN)]
        edges.append(RAMP_FIRST_EDGE + PERIOD * np.arange(cycle + RAMP_SETTLE, cycle + RAMP_SETTLE + RAMP_STEPS + 1))
        cycle += RAMP_SETTLE + RAMP_STEPS
    points.append((RAMP_FIRST_EDGE + cycle * PERIOD + PERIOD, points[-1][1]))
    return points, edges


def flash_ramp(folder):
    """Short ramp through three of the flash's thresholds."""
    points, edges = ramp_source()
    positive = " ".join(f"{time:.4e} {0.8 + value / 2:.6f}" for time, value in points)
    negative = " ".join(f"{time:.4e} {0.8 - value / 2:.6f}" for time, value in points)
    stop = points[-1][0]
    taps = " ".join(f"v(t{index})" for index in RAMP_COMPARATORS)
    circuit = f"""
* supply, references and bias
Vvdd vdd 0 {{vdd}}
Vvrefp vrefp_src 0 {simulation.VREFP}
Rvrefp vrefp_src vrefp 2
Vvrefn vrefn_src 0 {simulation.VREFN}
Rvrefn vrefn_src vrefn 2
Iflash vdd ibias_flash 20u

* clock, rising edges at 1 ns + k 2 ns
Vclk clk_src 0 pulse(0 {{vdd}} {RAMP_FIRST_EDGE - 25e-12} 50p 50p 0.95n 2n)
Rclk clk_src clk 50

* ramp windows through the filter's output impedance
Vinp inp_src 0 pwl({positive})
Vinn inn_src 0 pwl({negative})
Rinp inp_src inp 400
Rinn inn_src inn 400
Cinp inp 0 3p
Cinn inn 0 3p

Xflash inp inn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ibias_flash vdd 0 hamsub_flash

* Integrate with gear, as the flash bench does, because fifteen latches kick the ladder at once.
.options method=gear

.control
save v(inp) v(inn) v(vdd) {taps}
tran 100p {stop:.4e} 0 100p
linearize v(inp) v(inn) v(vdd) {taps}
set wr_singlescale
set wr_vecnames
wrdata model_ramp.txt v(inp)-v(inn) {taps} v(vdd)
.endc
.end
"""
    simulate(header("HAMSUB model flash ramp") + circuit, folder, "model_ramp")

    return [f"ramp {comparator} {window[0]:.6e} {window.size}" for comparator, window in zip(RAMP_COMPARATORS, edges)]


def offset(folder):
    """Flash-input DC with the input shorted and the LO running, at two trim codes and the half step."""
    lines = [f"* trim codes {OFFSET_CODES[0]} then {OFFSET_CODES[1]}, then the half step"]
    switch, after = f"{OFFSET_SWITCH:.4e}", f"{OFFSET_SWITCH + 50e-12:.4e}"
    for bit in range(5):
        first, second = (OFFSET_CODES[0] >> bit) & 1, (OFFSET_CODES[1] >> bit) & 1
        lines.append(f"Vtrim{bit} trim{bit} 0 pwl(0 {rail(first)} {switch} {rail(first)} {after} {rail(second)})")
        lines.append(f"Vtrimb{bit} trimb{bit} 0 pwl(0 {rail(not first)} {switch} {rail(not first)} {after} {rail(not second)})")
    flip, flipped = f"{OFFSET_HALF:.4e}", f"{OFFSET_HALF + 50e-12:.4e}"
    lines.append(f"Vhalf trim_half 0 pwl(0 0 {flip} 0 {flipped} {{vdd}})")
    lines.append(f"Vhalfb trim_halfb 0 pwl(0 {{vdd}} {flip} {{vdd}} {flipped} 0)")
    stop = OFFSET_HALF + OFFSET_SETTLE + OFFSET_WINDOW
    clock = f"""Vclk clk_src 0 pulse(0 {{vdd}} {simulation.CLOCK_DELAY} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
Rclk clk_src clk 50
Vlop lop_src 0 pulse(0 {{vdd}} 0 50p 50p {LO_PERIOD / 2 - 50e-12} {LO_PERIOD})
Rlop lop_src lop 50
Vlon lon_src 0 pulse({{vdd}} 0 0 50p 50p {LO_PERIOD / 2 - 50e-12} {LO_PERIOD})
Rlon lon_src lon 50
"""
    circuit = f"""
{LOADS}
{chr(10).join(lines)}

* calibration short closed, series gates open
Vcal cal_src 0 {{vdd}}
Rcal cal_src cal_short 50
Vcalb calb_src 0 0
Rcalb calb_src cal_shortb 50

* clock and LO through 50 ohm
{clock}
* RF source at rest, 100 ohm differential, AC coupled
Rrfp 0 rfp_ac 50
Crfp rfp_ac rfp 100p
Rrfn 0 rfn_ac 50
Crfn rfn_ac rfn 100p

.tran 20p {stop:.4e} 0 50p
.control
save v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata model_offset.txt v(outp) v(outn)
.endc
.end
"""
    simulate(header("HAMSUB model offset run") + circuit, folder, "model_offset")
    windows = ((OFFSET_CODES[0], OFFSET_SWITCH - OFFSET_WINDOW, OFFSET_SWITCH), (OFFSET_CODES[1], OFFSET_HALF - OFFSET_WINDOW, OFFSET_HALF))
    return ([f"offset {code} {start:.6e} {end:.6e}" for code, start, end in windows]
            + [f"offset_half {OFFSET_CODES[1]} {stop - OFFSET_WINDOW:.6e} {stop:.6e}"])


def block_runs(folder):
    """Every block run of the model, except the levelling run, which the path bench owns."""
    small_signal(folder)
    lines = [f"level_rf_amplitude {simulation.FIRST_AMPLITUDE}"] + flash_ramp(folder) + offset(folder)
    (folder / "model_runs.txt").write_text("\n".join(lines) + "\n")


def model_figures(folder, rf_amplitude=None):
    """Block runs, the model fitted to them, and its noiseless figures on the path record."""
    block_runs(folder)
    channel = fit.from_folder(folder)
    for line in report.describe(channel):
        print(f"model: {line}", flush=True)
    return report.path_figures(channel, rf_amplitude)


def main():
    folder, vdd = simulation.environment()

    # filter response alone, for the pole check
    if sys.argv[1:] == ["small-signal"]:
        small_signal(folder, noise=False)
        response = fit.fit_filter(folder)
        print(f"real_pole_mhz = {response.real_pole_hz / 1e6:.6g}")
        print(f"pair_mhz = {response.pair_hz / 1e6:.6g}")
        return

    simulation.level(folder, vdd)
    for name, value in model_figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure is a failed bench
        print(f"blocks: error: {error}", file=sys.stderr)
        sys.exit(1)
