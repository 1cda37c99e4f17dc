"""HAMSUB path simulation: sources, ngspice runs and the levelling run"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spectrum import sine_fit  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

SAMPLE_RATE = 500e6
RECORD = 128
TONE_BIN = 15
BIAS_CODE = 4
LO = 375e6
BASEBAND = TONE_BIN / RECORD * SAMPLE_RATE
RF = LO + BASEBAND
TARGET_AMPLITUDE = 0.150
FIRST_AMPLITUDE = 0.25
# The levelling run fits the flash input's tone over two of its periods after 40 ns,
# which the model's fit of the mixer reads the same way.
LEVEL_START = 40e-9
CLOCK_DELAY = 0.5e-9
VREFP, VREFN = 0.89375, 0.70625
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
# Levels above the listed leaf cells, which signoff's netlist leaves out and the decks instantiate
LEVELS = (ROOT / "cells/hamsub_filter.spice",)
SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?")
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|no such vector")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    """The filter's bias code and the tone's bin of the 128-point record."""
    bias_code: int = BIAS_CODE
    tone_bin: int = TONE_BIN

    @property
    def nominal(self):
        return (self.bias_code, self.tone_bin) == (BIAS_CODE, TONE_BIN)

    @property
    def baseband(self):
        return self.tone_bin / RECORD * SAMPLE_RATE

    @property
    def rf(self):
        return LO + self.baseband

    @property
    def code_pins(self):
        """bias_code2, bias_code1 and bias_code0 as supply or ground."""
        return " ".join("vdd" if self.bias_code >> bit & 1 else "0" for bit in (2, 1, 0))


def whole_number(name, text, lowest, highest):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None
    if value % 1 or not lowest <= value <= highest:
        raise BenchError(f"{name} = {text} is not a whole number from {lowest} to {highest}")
    return int(value)


def setting(environ=os.environ):
    """The bias code and tone bin that signoff's --at gives, or the nominal ones."""
    code = whole_number("bias_code", environ.get("SIGNOFF_BIAS_CODE", str(BIAS_CODE)), 0, 7)
    tone = whole_number("tone_bin", environ.get("SIGNOFF_TONE_BIN", str(TONE_BIN)), 1, RECORD // 2 - 1)
    # An even bin shares a factor with the record and repeats codes, so the record is not coherent.
    if tone % 2 == 0:
        raise BenchError(f"tone_bin = {tone} is even; an odd bin gives a coherent record of {RECORD} samples")
    return Setting(code, tone)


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


def subcircuits(path):
    """Subcircuits of a schematic file and of the files that it includes, as (name, text)."""
    text = path.read_text()
    found = []
    for include in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
        found += subcircuits(path.parent / include)
    return found + [(match[1], match[0]) for match in SUBCKT.finditer(text)]


def levels():
    """Write the levels above the listed cells that signoff's netlist lacks, so that a listed cell is never defined twice."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    defined = {match[1].lower() for match in SUBCKT.finditer(netlist)}
    kept = [text for path in LEVELS for name, text in subcircuits(path) if name.lower() not in defined]
    path = Path(os.environ["SIGNOFF_DIR"]) / "levels.spice"
    path.write_text("* levels above the listed cells, from their schematic files\n" + "".join(kept))
    return path


def sources(amplitude, rf=RF):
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
Vrfp rfp_src 0 sin(0 {amplitude / 2} {rf})
Rrfp rfp_src rfp_ac 50
Crfp rfp_ac rfp 100p
Vrfn rfn_src 0 sin(0 {-amplitude / 2} {rf})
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
                      f".include {levels()}", f".include {kit_cells(folder, texts)}"])


def level(folder, vdd, chosen=Setting()):
    """RF amplitude that puts 300 mVpp differential on the flash input."""
    stop = LEVEL_START + 2 / chosen.baseband
    circuit = f"""
* mixer, filter, trim DAC at 10000 and flash as load
Xmixer rfp rfn lop lon 0 vdd vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm {chosen.code_pins} vdd 0 hamsub_filter
Xtrimdac vdd 0 0 0 0 0 vdd vdd vdd vdd 0 vdd outp outn vrefn ibias_trim vdd 0 hamsub_trimdac
Xflash outp outn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ibias_flash vdd 0 hamsub_flash
{sources(FIRST_AMPLITUDE, chosen.rf)}
.tran 20p {stop:.6e} 0 50p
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
    window = wave["time"] > LEVEL_START
    amplitude, _, _ = sine_fit(wave["time"][window], (wave["v(outp)"] - wave["v(outn)"])[window], chosen.baseband)
    if not 0.01 < amplitude < 0.4:
        raise BenchError(f"levelling: {amplitude * 1000:.1f} mV at the flash input for {FIRST_AMPLITUDE * 1000:.0f} mV of RF")
    print(f"path: {FIRST_AMPLITUDE * 1000:.0f} mV RF gives {amplitude * 1000:.1f} mV at the flash input", flush=True)
    return FIRST_AMPLITUDE * TARGET_AMPLITUDE / amplitude
