"""wrdata reader"""

import pytest

from measure.waveform import WaveformError, read_wrdata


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
