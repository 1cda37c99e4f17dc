"""Settling measurement and the settle bench's post-processing"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.settling import SettleError, final_level, settle_time

VDD = 1.2
STEP = 10e-12
PERIOD = 8e-9
LIMIT = 0.3e-3
HOLD = 4e-9
ROOT = Path(__file__).resolve().parents[1]

# event time, step at the flash input, time constant, as the deck orders them
EVENTS = {
    "reset": (1.2e-9, 24e-3, 2.0e-9),
    "step16": (33.2e-9, -24e-3, 2.5e-9),
    "step8": (61.2e-9, 12e-3, 1.5e-9),
    "step1": (89.2e-9, 1.5e-3, 1.0e-9),
    "release": (109.2e-9, 0.005e-3, 0.5e-9),
    "half": (129.2e-9, 0.75e-3, 0.5e-9),
}


def residue(time):
    """LO residue at 125 MHz and a kickback spike after every clock edge."""
    kick = 0.8e-3 * np.exp(-np.mod(time - 1.025e-9, 2e-9) / 0.1e-9)
    return 0.5e-3 * np.sin(2 * np.pi * 125e6 * time) + kick


def exponential(time, start, amplitude, constant):
    return np.where(time > start, amplitude * (1 - np.exp(-np.clip(time - start, 0, None) / constant)), 0.0)


def expected_settle(amplitude, constant):
    return max(0.0, constant * np.log(abs(amplitude) / LIMIT))


def control(time, *changes):
    """Logic level from 0 that toggles at each change, with 50 ps edges."""
    level = np.zeros_like(time)
    for index, at in enumerate(changes):
        ramp = np.clip((time - at + 25e-12) / 50e-12, 0, 1)
        level = level + (ramp if index % 2 == 0 else -ramp)
    return VDD * level


def settle_record(events=EVENTS, drift=0.0, stop=150e-9):
    time = np.arange(0, stop, STEP)
    flash_input = -20e-3 + residue(time) + drift * np.clip(time - events["step8"][0], 0, None)
    for start, amplitude, constant in events.values():
        flash_input = flash_input + exponential(time, start, amplitude, constant)
    clock = VDD * (np.mod(time - 1.0e-9, 2e-9) < 1.0e-9)
    columns = {
        "time": time,
        "v(clk)": clock,
        "vd": flash_input,
        "v(trim4)": control(time, events["reset"][0], events["step16"][0]),
        "v(trim3)": control(time, events["step8"][0]),
        "v(trim0)": control(time, events["step1"][0]),
        "v(trim_half)": control(time, events["half"][0]),
        "v(cal_short)": control(time, events["reset"][0], events["release"][0]),
    }
    return columns


def write_record(folder, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "settle_wave.txt", table, header=" ".join(names), comments="")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "settle_post.py")], env=environment,
                          capture_output=True, text=True)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


@pytest.mark.parametrize("amplitude", [10e-3, -10e-3])
def test_exponential_known_answer(amplitude):
    time = np.arange(0, 60e-9, STEP)
    signal = residue(time) + exponential(time, 5e-9, amplitude, 2e-9)
    settle, largest = settle_time(time, signal, 5e-9, 60e-9 - STEP, PERIOD, LIMIT, HOLD)
    answer = expected_settle(amplitude, 2e-9)
    print(f"step {amplitude * 1e3:+.0f} mV, tau 2 ns: {settle * 1e9:.3f} ns, expected {answer * 1e9:.3f} ns")
    assert settle == pytest.approx(answer, abs=0.05e-9)
    assert largest == pytest.approx(abs(amplitude), rel=0.02)


def test_residue_alone_is_settled():
    time = np.arange(0, 40e-9, STEP)
    settle, largest = settle_time(time, residue(time), 5e-9, 40e-9 - STEP, PERIOD, LIMIT, HOLD)
    print(f"residue alone: {settle * 1e9:.3f} ns, largest error {largest * 1e3:.4f} mV")
    assert settle == 0.0
    assert largest < 0.05e-3


def test_ramp_never_settles():
    time = np.arange(0, 60e-9, STEP)
    ramp = 0.1e-3 / 1e-9 * time
    with pytest.raises(SettleError, match="never settles"):
        settle_time(time, ramp, 5e-9, 60e-9 - STEP, PERIOD, LIMIT, HOLD)


def test_late_step_never_settles():
    time = np.arange(0, 40e-9, STEP)
    signal = exponential(time, 5e-9, 10e-3, 2e-9) + exponential(time, 29e-9, 2e-3, 0.2e-9)
    with pytest.raises(SettleError, match="never settles"):
        settle_time(time, signal, 5e-9, 40e-9 - STEP, PERIOD, LIMIT, HOLD)


def test_short_window_fails():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(SettleError):
        settle_time(time, residue(time), 5e-9, 16e-9, PERIOD, LIMIT, HOLD)


def test_final_level_takes_out_the_residue():
    time = np.arange(0, 40e-9, STEP)
    level = final_level(time, 3e-3 + residue(time), 39e-9, PERIOD)
    kick = 4 * 0.8e-3 * 0.1e-9 / PERIOD
    print(f"level {level * 1e3:.4f} mV, expected {(3e-3 + kick) * 1e3:.4f} mV")
    assert level == pytest.approx(3e-3 + kick, abs=2e-6)


def test_post_known_answer(tmp_path):
    write_record(tmp_path, settle_record())
    done = run_post(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    for name, (_, amplitude, constant) in EVENTS.items():
        answer = expected_settle(amplitude, constant) * 1e9
        print(f"{name}_ns {figures[f'{name}_ns']:.3f}, expected {answer:.3f}")
        assert figures[f"{name}_ns"] == pytest.approx(answer, abs=0.05)
    assert figures["code_step_mv"] == pytest.approx(1.5, abs=0.005)
    assert figures["half_step_mv"] == pytest.approx(0.75, abs=0.005)
    assert figures["short_release_mv"] == pytest.approx(0.005, abs=0.002)


def test_post_keeps_the_sign_of_the_step(tmp_path):
    events = {name: (start, -amplitude, constant) for name, (start, amplitude, constant) in EVENTS.items()}
    write_record(tmp_path, settle_record(events))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    print(f"code step {figures['code_step_mv']} mV, half step {figures['half_step_mv']} mV")
    assert figures["code_step_mv"] == pytest.approx(-1.5, abs=0.005)
    assert figures["half_step_mv"] == pytest.approx(-0.75, abs=0.005)


def test_post_fails_on_a_step_that_never_settles(tmp_path):
    write_record(tmp_path, settle_record(drift=0.1e-3 / 1e-9))
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert "never settles" in done.stderr
    assert " = " not in done.stdout


def test_post_fails_on_a_swapped_edge(tmp_path):
    columns = settle_record()
    columns["v(trim3)"] = VDD - columns["v(trim3)"]
    write_record(tmp_path, columns)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode != 0


def test_post_fails_without_record(tmp_path):
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert " = " not in done.stdout


@pytest.mark.parametrize("damage", ["truncated", "text", "column", "empty"])
def test_post_fails_on_garbled_record(tmp_path, damage):
    write_record(tmp_path, settle_record())
    path = tmp_path / "settle_wave.txt"
    lines = path.read_text().splitlines()
    if damage == "truncated":
        lines[-1] = " ".join(lines[-1].split()[:3])
    elif damage == "text":
        lines[200] = lines[200].replace(lines[200].split()[2], "nan(x)", 1)
    elif damage == "column":
        lines[0] = lines[0].replace("v(trim_half)", "v(trim_x)")
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    print(f"{damage}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert " = " not in done.stdout
