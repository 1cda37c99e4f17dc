"""Encoder bench decoder"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("encoder_post", ROOT / "benches/encoder_post.py")
encoder_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(encoder_post)

SUPPLY = 1.2
STEP = 50e-12


def corrected(word):
    """Code of a thermometer word after a majority of three neighbours, t0 = 1 and t16 = 0."""
    bits = (1,) + tuple(word) + (0,)
    return sum(bits[index - 1] + bits[index] + bits[index + 1] >= 2 for index in range(1, 16))


def record(tmp_path, code_of=corrected, swap=False):
    """A wrdata record of an encoder that gives code_of(word) two edges after each word."""
    words = [word for word, _ in encoder_post.patterns()]
    time = np.arange(0, encoder_post.stop_time(len(words)), STEP)
    number = np.floor((time - encoder_post.FIRST_EDGE) / encoder_post.PERIOD).astype(int)
    phase = time - encoder_post.edge_time(number)
    clock = np.where((number >= 0) & (phase < 1e-9), SUPPLY, 0.0)

    # words change after each edge, codes two edges later
    applied = number - (phase < encoder_post.INPUT_DELAY)
    shown = applied - encoder_post.LATENCY
    table = np.array(words)
    inputs = np.where(applied[:, None] >= 0, table[np.clip(applied, 0, len(words) - 1)], 0)
    codes = np.array([code_of(word) for word in words])
    code = np.where(shown >= 0, codes[np.clip(shown, 0, len(words) - 1)], 0)
    bits = [(code >> bit) & 1 for bit in range(4)]
    if swap:
        bits[0], bits[1] = bits[1], bits[0]

    names = ["time", "v(clk)", "v(vdd)"] + [f"v(d{bit})" for bit in range(4)] + [f"v(t{index})" for index in range(1, 16)]
    columns = [time, clock, np.full(time.size, SUPPLY)] + [SUPPLY * bit for bit in bits] + [SUPPLY * inputs[:, index] for index in range(15)]
    path = tmp_path / encoder_post.RECORD
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


def test_bubble_corrected_encoder_reads_one_lsb(tmp_path):
    figures = encoder_post.decode(record(tmp_path))
    assert figures["encoder_error_lsb"] == 1
    assert figures["encoder_code_error_lsb"] == 0
    assert figures["encoder_cases"] == 256


def test_swapped_output_bits_are_caught(tmp_path):
    figures = encoder_post.decode(record(tmp_path, swap=True))
    assert figures["encoder_error_lsb"] >= 2
    assert figures["encoder_code_error_lsb"] >= 1


def gray_without_majority(word):
    """Gray terms taken straight from t1..t15, then binary."""
    t = (None,) + tuple(word)
    gray = [t[1] & ~t[3] & 1 | t[5] & ~t[7] & 1 | t[9] & ~t[11] & 1 | t[13] & ~t[15] & 1,
            t[2] & ~t[6] & 1 | t[10] & ~t[14] & 1, t[4] & ~t[12] & 1, t[8]]
    code, bit = 0, 0
    for level in (3, 2, 1, 0):
        bit ^= gray[level]
        code |= bit << level
    return code


def test_gray_code_without_bubble_correction_is_caught(tmp_path):
    figures = encoder_post.decode(record(tmp_path, code_of=gray_without_majority))
    assert figures["encoder_code_error_lsb"] == 0
    assert figures["encoder_error_lsb"] >= 2


def test_code_one_clock_late_is_caught(tmp_path):
    words = [word for word, _ in encoder_post.patterns()]
    following = {word: corrected(words[min(index + 1, len(words) - 1)]) for index, word in enumerate(words)}
    figures = encoder_post.decode(record(tmp_path, code_of=lambda word: following[tuple(word)]))
    assert figures["encoder_code_error_lsb"] >= 1


def test_missing_or_truncated_record_fails(tmp_path):
    with pytest.raises(encoder_post.BenchError):
        encoder_post.decode(tmp_path / "absent.txt")
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(encoder_post.BenchError):
        encoder_post.decode(path)


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches/encoder.sp").read_text() == encoder_post.deck()
