"""wrdata reader"""

import numpy as np
import pytest

from measure.waveform import WaveformError, breakpoints, read_wrdata


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    columns = read_wrdata(write(tmp_path, " time v(outp) v(outn)\n 0 0.8 0.7\n 1e-9 0.9 0.6\n"), ["v(outp)"])
    assert list(columns["v(outp)"]) == [0.8, 0.9]
    assert list(columns["v(outn)"]) == [0.7, 0.6]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1 nan\n", " time v(a)\n 0 1\n 1\n", " time v(a)\n 0 x\n"])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, text))


def test_missing_file_or_column_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, " time v(a)\n 0 1\n"), ["v(b)"])


def test_breakpoints_keep_every_sample_within_tolerance():
    time = np.linspace(0, 10e-9, 2001)
    # a clock-like wave with rounded edges, flat most of the time
    value = 0.6 + 0.6 * np.tanh(np.sin(2 * np.pi * time / 2e-9) * 8)
    index = breakpoints(time, value, 2e-3)
    assert index[0] == 0 and index[-1] == time.size - 1
    assert index.size < time.size / 4
    assert np.max(np.abs(np.interp(time, time[index], value[index]) - value)) <= 2e-3


def test_breakpoints_of_a_line_are_its_ends():
    time = np.linspace(0, 1, 50)
    assert list(breakpoints(time, 3 * time + 1, 1e-9)) == [0, 49]


@pytest.mark.parametrize("time", [[0.0], [0.0, 1.0, 1.0], [0.0, 2.0, 1.0]])
def test_breakpoints_need_rising_time(time):
    with pytest.raises(WaveformError):
        breakpoints(time, np.zeros(len(time)), 1e-3)
