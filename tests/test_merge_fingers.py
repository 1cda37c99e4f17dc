"""Tests of the finger merge."""

from pathlib import Path

import pytest

from tools.merge_fingers import MergeError, main, merge, number

CASES = Path(__file__).resolve().parent / "cases" / "merge_fingers"


def transistors(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "mos" in tokens[5]:
            params = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = {"nodes": tokens[1:5], "model": tokens[5], "params": params}
    return found


def test_alternating_fingers_average_each_net():
    print("four fingers, drain and source alternating, unequal end areas")
    text, summary = merge(CASES / "alternating.spice")
    devices = transistors(text)
    assert list(devices) == ["X0"]
    merged = devices["X0"]
    assert merged["nodes"] == ["out", "inp", "tail", "vss"]
    params = merged["params"]
    assert params["m"] == "4"
    assert params["w"] == "2u" and params["l"] == "0.13u"
    assert number(params["ad"], "ad") == pytest.approx((0.38 + 0.38 + 0.38 + 1.16) / 4 * 1e-12, rel=1e-6)
    assert number(params["pd"], "pd") == pytest.approx((2.38 + 2.38 + 2.38 + 6.1) / 4 * 1e-6, rel=1e-6)
    assert number(params["as"], "as") == pytest.approx((0.68 + 0.38 + 0.38 + 0.38) / 4 * 1e-12, rel=1e-6)
    assert number(params["ps"], "ps") == pytest.approx((4.68 + 2.38 + 2.38 + 2.38) / 4 * 1e-6, rel=1e-6)
    assert summary["instances"] == 5 and summary["merged"] == 1 and summary["dummies"] == 1


def test_pre_layout_kept():
    print("pre_layout=0 on the merged device")
    text, _ = merge(CASES / "alternating.spice")
    assert transistors(text)["X0"]["params"]["pre_layout"] == "0"


def test_passives_kept_as_written():
    print("capacitors, resistors and rppd cards unchanged")
    text, summary = merge(CASES / "alternating.spice")
    lines = text.splitlines()
    for card in ("Cw0 out tail 1.11273e-15", "Cw1 inp vss 2.1321e-16", "Rfloat0 net_1 0 1e15",
                 "X5 out tail vss rppd l=15u w=0.5u b=0"):
        assert card in lines
    assert summary["capacitors"] == 2 and summary["resistors"] == 1 and summary["other"] == 1


def test_tied_dummy_dropped():
    print("dummy with every terminal on vss")
    text, _ = merge(CASES / "alternating.spice")
    assert "X4 " not in text
    assert "1.16952n" not in text


def test_devices_apart_stay_apart():
    print("one net, one size or the model differs")
    text, summary = merge(CASES / "apart.spice")
    devices = transistors(text)
    assert sorted(devices) == [f"X{index}" for index in range(10)]
    assert all("m" not in device["params"] for device in devices.values())
    assert devices["X3"]["params"]["w"] == "3u"
    assert devices["X5"]["params"]["l"] == "0.2u"
    assert summary["merged"] == 10
    assert "Cw0 a b 1e-15" in text.splitlines()


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "cannot read the value"),
    ("no_length.spice", "has no l"),
    ("loose_continuation.spice", "continuation"),
    ("unknown_card.spice", "not understood"),
    ("unterminated.spice", "no .ends"),
    ("merged_already.spice", "has m=4"),
    ("no_source_area.spice", "no source area"),
    ("missing.spice", "no such file"),
])
def test_unreadable_input_raises(case, message):
    print(f"{case} must fail")
    with pytest.raises(MergeError, match=message):
        merge(CASES / case)


def test_command_fails_and_writes_nothing(tmp_path, capsys):
    print("garbled input through the command, over a stale output")
    target = tmp_path / "merged.spice"
    target.write_text("* stale\n")
    assert main([str(CASES / "garbled.spice"), str(target)]) != 0
    assert not target.exists()
    assert "cannot read the value" in capsys.readouterr().err


def test_command_missing_file(tmp_path):
    print("missing input through the command")
    target = tmp_path / "merged.spice"
    assert main([str(CASES / "missing.spice"), str(target)]) != 0
    assert not target.exists()


def test_command_writes_merged(tmp_path):
    print("merged netlist written whole")
    target = tmp_path / "build" / "merged.spice"
    assert main([str(CASES / "alternating.spice"), str(target)]) == 0
    text = target.read_text()
    assert text.rstrip().endswith(".ends pair")
    assert "m=4" in text
