"""HAMSUB encoder as XSPICE logic, written from its transistor netlist

The path bench runs the encoder as logic, as it runs the calibration logic, and
then runs the encoder's transistors on part of the record (benches/path.py).
This module writes the logic: each kit cell of cells/hamsub_encoder.spice
becomes the XSPICE gates of the cell's function (the kit's Verilog model of it),
and each input pin on a port of the encoder keeps its capacitance from the
kit's Liberty at typical, as do the netlist's wire loads on those ports, so that
the array and the clock carry the load of the gates. Gate delays are nominal:
the transistor run holds the gates' timing.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from simulation import KIT_CELLS  # noqa: E402

# typical Liberty beside the kit's SPICE cells
LIBERTY = KIT_CELLS.parents[1] / "lib" / f"{KIT_CELLS.stem}_typ_1p20V_25C.lib"
NAME = "hamsub_encoder_logic"

GATE_DELAY = 40e-12
FLOP_DELAY = 120e-12

# Each cell as XSPICE gates over its pin names: "~" inverts an input, "@" names
# a node inside the cell, and the last name is the output.
CELLS = {
    "sg13g2_and2_1": [("d_and", ["A", "B"], "X")],
    "sg13g2_or2_1": [("d_or", ["A", "B"], "X")],
    "sg13g2_nand2_1": [("d_nand", ["A", "B"], "Y")],
    "sg13g2_nand4_1": [("d_nand", ["A", "B", "C", "D"], "Y")],
    "sg13g2_nand2b_1": [("d_nand", ["~A_N", "B"], "Y")],
    "sg13g2_nor2b_1": [("d_nor", ["A", "~B_N"], "Y")],
    "sg13g2_o21ai_1": [("d_or", ["A1", "A2"], "@or"), ("d_nand", ["@or", "B1"], "Y")],
    "sg13g2_xor2_1": [("d_xor", ["A", "B"], "X")],
    "sg13g2_dfrbpq_1": [("d_dff", ["D", "CLK", "RESET_B"], "Q")],
}


class LogicError(RuntimeError):
    pass


def pin_capacitances(liberty_text, cell):
    """Input pins of one kit cell and their capacitance in farads."""
    start = re.search(rf'(?m)^\s*cell \("?{cell}"?\) \{{', liberty_text)
    if not start:
        raise LogicError(f"{cell} is not in {LIBERTY}")
    end = re.compile(r"(?m)^\s*cell \(").search(liberty_text, start.end())
    body = liberty_text[start.end():end.start() if end else None]
    heads = list(re.finditer(r'(?m)^\s*pin \("?(\w+)"?\) \{', body))
    found = {}
    for head, after in zip(heads, heads[1:] + [None]):
        block = body[head.end():after.start() if after else None]
        direction = re.search(r'direction : "?(\w+)', block)
        if not direction:
            raise LogicError(f"{cell}: pin {head[1]} has no direction")
        if direction[1] != "input":
            continue
        capacitance = re.search(r"(?m)^\s*capacitance : ([\d.eE+-]+)", block)
        if not capacitance:
            raise LogicError(f"{cell}: pin {head[1]} has no capacitance")
        found[head[1]] = float(capacitance[1]) * 1e-12
    return found


def cell_pins(cell):
    """A kit cell's pins in its SPICE order."""
    text = KIT_CELLS.read_text()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)", text)
    if not match:
        raise LogicError(f"{cell} is not in the kit's SPICE library")
    return match[1].split()


def logic_netlist(netlist_text=None, liberty_text=None):
    """The encoder as a subcircuit of XSPICE gates with the same ports and the load of its gates."""
    netlist_text = netlist_text if netlist_text is not None else (ROOT / "cells/hamsub_encoder.spice").read_text()
    liberty_text = liberty_text if liberty_text is not None else LIBERTY.read_text()
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(r"(?ims)^\.subckt\s+hamsub_encoder\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise LogicError("no .subckt hamsub_encoder")
    ports = match[1].split()
    ground = ports[-1]
    outputs = [port for port in ports[:-2] if re.fullmatch(r"d\d", port)]
    inputs = [port for port in ports[:-2] if port not in outputs]
    loads = {port: 0.0 for port in inputs}
    gates, kinds = [], set()
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if "cparasitic" in words:
            value = re.fullmatch(r"c=([\d.]+)f", words[-1])
            if not value:
                raise LogicError(f"unread wire load: {line}")
            if words[1] in loads:
                loads[words[1]] += float(value[1]) * 1e-15
            continue
        name, cell = words[0], words[-1].lower()
        if cell not in CELLS:
            raise LogicError(f"unread line: {line}")
        pins = cell_pins(cell)
        if len(pins) != len(words) - 2 or words[-3:-1] != ports[-2:]:
            raise LogicError(f"{name}: {cell} has pins {' '.join(pins)}, the last two the supplies")
        net = dict(zip(pins, words[1:-1]))
        capacitance = pin_capacitances(liberty_text, cell)
        for pin, value in capacitance.items():
            if net.get(pin) in loads:
                loads[net[pin]] += value

        def digital(word):
            pin = word.lstrip("~")
            node = f"{name}_{pin[1:]}" if pin.startswith("@") else net[pin]
            return ("~" if word.startswith("~") else "") + node + "_d"

        for index, (kind, pins_in, pin_out) in enumerate(CELLS[cell]):
            kinds.add(kind)
            if kind == "d_dff":
                data, clock, reset = (digital(pin) for pin in pins_in)
                gates.append(f"A{name}_{index} {data} {clock} null ~{reset} {digital(pin_out)} null {NAME}_dff")
            else:
                gates.append(f"A{name}_{index} [{' '.join(digital(pin) for pin in pins_in)}] {digital(pin_out)} {NAME}_{kind[2:]}")
    lines = [f"* {NAME}: written by benches/encoder_logic.py from cells/hamsub_encoder.spice and the kit's Liberty",
             f".subckt {NAME} {' '.join(ports)}",
             f"Ain [{' '.join(inputs)}] [{' '.join(port + '_d' for port in inputs)}] {NAME}_adc"]
    lines += gates
    lines += [f"Aout [{' '.join(port + '_d' for port in outputs)}] [{' '.join(outputs)}] {NAME}_dac", "* load of the gates and wires"]
    lines += [f"Cload_{port} {port} {ground} {loads[port] * 1e15:.4f}f" for port in inputs if loads[port]]
    for kind in sorted(kinds):
        if kind == "d_dff":
            # XSPICE adds rise_delay or fall_delay to clk_delay; both default to 1 ns
            lines.append(f".model {NAME}_dff d_dff clk_delay={FLOP_DELAY * 1e12 - 10:g}p reset_delay={FLOP_DELAY * 1e12 - 10:g}p"
                         " rise_delay=10p fall_delay=10p")
        else:
            lines.append(f".model {NAME}_{kind[2:]} {kind} rise_delay={GATE_DELAY * 1e12:g}p fall_delay={GATE_DELAY * 1e12:g}p")
    lines += [f".model {NAME}_adc adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=10p fall_delay=10p",
              f".model {NAME}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=50p t_fall=50p",
              f".ends {NAME}", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    print(logic_netlist())
