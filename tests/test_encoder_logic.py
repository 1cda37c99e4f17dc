"""The encoder as logic: its function against the encoder bench, and the load of its gates"""

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


encoder_logic = load("encoder_logic")
encoder_post = load("encoder_post")

LIBERTY = """
  cell (sg13g2_nand2_1) {
    pin (Y) {
      direction : "output";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.004;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
  }
"""

NETLIST = """* two gates
.subckt hamsub_encoder t2 t1 clk d0 vdd vss
Xa y t1 t2 vdd vss sg13g2_nand2_1
Xb d0 y t1 vdd vss sg13g2_nand2_1
XCwclk clk vss cparasitic c=15f
XCwy y vss cparasitic c=3f
.ends
"""


def capacitance(text, net):
    line = next(line for line in text.splitlines() if line.startswith(f"Cload_{net} "))
    return float(line.split()[-1].rstrip("f"))


def test_each_input_pin_and_port_wire_adds_its_capacitance():
    text = encoder_logic.logic_netlist(NETLIST, LIBERTY)
    assert ".subckt hamsub_encoder_logic t2 t1 clk d0 vdd vss" in text
    assert capacitance(text, "t1") == pytest.approx(3 + 2)
    assert capacitance(text, "t2") == pytest.approx(2)
    assert capacitance(text, "clk") == pytest.approx(15)
    assert "Cload_y" not in text
    assert "AXa_0 [t1_d t2_d] y_d hamsub_encoder_logic_nand" in text
    assert "AXb_0 [y_d t1_d] d0_d hamsub_encoder_logic_nand" in text


def test_a_pin_without_capacitance_fails():
    with pytest.raises(encoder_logic.LogicError):
        encoder_logic.pin_capacitances(LIBERTY.replace("capacitance : 0.002;", ""), "sg13g2_nand2_1")


def test_an_unknown_line_fails():
    with pytest.raises(encoder_logic.LogicError):
        encoder_logic.logic_netlist(NETLIST.replace("Xb d0 y t1 vdd vss sg13g2_nand2_1", "Rx y t1 1k"), LIBERTY)


def test_a_cell_without_a_function_fails():
    with pytest.raises(encoder_logic.LogicError):
        encoder_logic.logic_netlist(NETLIST.replace("sg13g2_nand2_1\nXCwclk", "sg13g2_nand3_1\nXCwclk"), LIBERTY)


def test_the_drawn_encoder_loads_every_decision():
    text = encoder_logic.logic_netlist()
    for index in range(1, 16):
        assert 5 < capacitance(text, f"t{index}") < 30
    assert capacitance(text, "clk") > 15


def test_the_logic_reads_the_encoder_bench_as_its_transistors_do(tmp_path):
    """The encoder bench's 256 cases through the logic: every clean code exact, every bubble within 1 LSB."""
    deck = encoder_post.deck()
    deck = deck.replace(".include ../cells/hamsub_encoder.spice", ".param vdd=1.2\n" + encoder_logic.logic_netlist())
    deck = deck.replace(" hamsub_encoder\n", f" {encoder_logic.NAME}\n")
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("Xload"))
    (tmp_path / "encoder.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "encoder.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = encoder_post.decode(tmp_path / encoder_post.RECORD)
    assert figures == {"encoder_error_lsb": 1, "encoder_code_error_lsb": 0, "encoder_patterns": 212, "encoder_cases": 256}
