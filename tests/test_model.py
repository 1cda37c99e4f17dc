"""Error model"""

import numpy as np
import pytest

from model import ladder, noise, trim
from model.channel import Channel
from model.errors import ModelError
from model.filter import Filter, single_pole
from model.fit import fit_filter, flash_dc, read_runs
from model.__main__ import flash_sigma
from model.pole import main as pole_main
from model.report import path_figures

LSB = ladder.LSB
LONG, CYCLES = 8192, 967
IDEAL = tuple(ladder.ideal(np.arange(1, 16)))
FLAT = Filter(gain=1.0, real_pole_hz=1e15, pair_hz=1e15, q=1.0)
BUTTERWORTH = Filter(gain=1.0, real_pole_hz=120e6, pair_hz=120e6, q=1.0)


def channel(**changes):
    """A path with unit gain, no filter loss, exact thresholds, no offset and no noise."""
    settings = dict(mixer_gain=1.0, mixer_phase=0.0, filter=FLAT, preamp_pole_hz=1e15, thresholds=IDEAL,
                    dc_at_15=-1e-3, trim_step=2e-3, half_step=1e-3, noise_filter=0.0, noise_comparator=0.0)
    settings.update(changes)
    return Channel(**settings)


def ac_folder(tmp_path, response, lines=None):
    """A model run folder holding only an .ac record of the given filter."""
    frequency = np.geomspace(1e6, 2e9, 150)
    flash = response.response(frequency)
    preamp = 5 * flash / (1 + 1j * frequency / 200e6)
    rows = [" frequency flash_re flash_im preamp_re preamp_im"]
    rows += [f" {f:.8e} {h.real:.8e} {h.imag:.8e} {p.real:.8e} {p.imag:.8e}" for f, h, p in zip(frequency, flash, preamp)]
    if lines:
        rows += lines
    (tmp_path / "model_ac.txt").write_text("\n".join(rows) + "\n")
    return tmp_path


# known tone

def test_ideal_quantiser_gives_textbook_sndr():
    """6.02 N + 1.76 dB at full scale, less 1.94 dB at 0.8 of it.

    A 4-bit quantiser's error is not quite white, and on this record it comes out about
    0.3 dB above the formula, as the 24.2 dB of the 128-sample record does.
    """
    sndr, level, dc = channel().figures(6.4 * LSB, LONG, CYCLES)
    textbook = 6.02 * 4 + 1.76 + 20 * np.log10(0.8)
    print(f"ideal 4-bit at 0.8 FS: {sndr:.2f} dB, textbook {textbook:.2f} dB")
    assert sndr == pytest.approx(textbook, abs=0.4)
    record, _, _ = channel().figures(6.4 * LSB, 128, 15)
    assert record == pytest.approx(24.2, abs=0.15)
    assert level == pytest.approx(20 * np.log10(0.8), abs=0.1)
    assert abs(dc) < 0.05 * LSB


def test_path_record_matches_direct_quantiser():
    """15 cycles in 128 samples, as the path bench records them."""
    path = channel()
    codes = path.record(6.4 * LSB, 128, 15)
    time = 0.525e-9 + np.arange(128) / 500e6
    direct = np.clip(np.floor(6.4 * np.sin(2 * np.pi * 15 / 128 * 500e6 * time)) + 8, 0, 15)
    assert np.array_equal(codes, direct)


def test_noise_lowers_sndr_by_the_expected_amount():
    sigma = 0.5 * LSB
    quiet, _, _ = channel().figures(6.4 * LSB, LONG, CYCLES)
    noisy, _, _ = channel(noise_filter=sigma).figures(6.4 * LSB, LONG, CYCLES, noise=True, seed=3)
    expected = 10 * np.log10((6.4 * LSB) ** 2 / 2 / (LSB**2 / 12 + sigma**2))
    print(f"with {sigma * 1e3:.1f} mV of noise: {noisy:.2f} dB, expected {expected:.2f} dB")
    assert noisy == pytest.approx(expected, abs=0.4)
    assert noisy < quiet - 1.5


def test_filter_fit_recovers_butterworth(tmp_path):
    fitted = fit_filter(ac_folder(tmp_path, BUTTERWORTH))
    assert fitted.real_pole_hz == pytest.approx(120e6, rel=1e-3)
    assert fitted.pair_hz == pytest.approx(120e6, rel=1e-3)
    assert fitted.q == pytest.approx(1.0, rel=1e-3)
    assert fitted.delay == pytest.approx(0, abs=2e-12)
    assert fitted.f3db_hz() == pytest.approx(120e6, rel=2e-3)


def test_filter_fit_recovers_poles_and_delay(tmp_path):
    known = Filter(gain=0.77, real_pole_hz=145e6, pair_hz=124e6, q=0.88, delay=0.3e-9)
    fitted = fit_filter(ac_folder(tmp_path, known))
    print(fitted)
    assert fitted.real_pole_hz == pytest.approx(145e6, rel=1e-3)
    assert fitted.pair_hz == pytest.approx(124e6, rel=1e-3)
    assert fitted.q == pytest.approx(0.88, rel=1e-3)
    assert fitted.delay == pytest.approx(0.3e-9, rel=1e-2)
    assert fitted.gain == pytest.approx(0.77, rel=1e-4)


def test_preamp_pole():
    frequency = np.geomspace(1e3, 300e6, 50)
    gain, pole = single_pole(frequency, 5.5 / (1 + 1j * frequency / 201e6), 300e6)
    assert gain == pytest.approx(5.5, rel=1e-6)
    assert pole == pytest.approx(201e6, rel=1e-6)


def test_white_noise_integral():
    frequency = np.linspace(0, 100e6, 11)
    assert noise.flash_input(frequency, np.full(11, 10e-9)) == pytest.approx(10e-9 * np.sqrt(100e6))


# factor-of-2 slips

def test_gain_slip_moves_sndr():
    good, _, _ = channel().figures(6.4 * LSB, LONG, CYCLES)
    slipped, _, _ = channel(mixer_gain=2.0).figures(6.4 * LSB, LONG, CYCLES)
    halved, level, _ = channel(mixer_gain=0.5).figures(6.4 * LSB, LONG, CYCLES)
    print(f"gain 1: {good:.2f} dB, gain 2: {slipped:.2f} dB, gain 0.5: {halved:.2f} dB")
    assert slipped < good - 5
    assert halved == pytest.approx(good - 6.02, abs=1.0)
    assert level == pytest.approx(20 * np.log10(0.4), abs=0.3)


def test_pole_slip_moves_fit_and_amplitude(tmp_path):
    slipped = Filter(gain=1.0, real_pole_hz=60e6, pair_hz=60e6, q=1.0)
    fitted = fit_filter(ac_folder(tmp_path, slipped))
    assert fitted.pair_hz == pytest.approx(60e6, rel=1e-3)
    good = channel(filter=BUTTERWORTH).flash_amplitude(1.0, 58.59375e6)
    bad = channel(filter=slipped).flash_amplitude(1.0, 58.59375e6)
    assert bad < 0.8 * good


def test_pole_command_catches_a_capacitor_slip(tmp_path):
    (tmp_path / "nominal").mkdir()
    nominal = ac_folder(tmp_path / "nominal", BUTTERWORTH)
    assert pole_main([str(nominal), "--expect", "120", "120", "--tolerance", "5"]) == 0
    (tmp_path / "slip").mkdir()
    slipped = ac_folder(tmp_path / "slip", Filter(gain=1.0, real_pole_hz=60e6, pair_hz=60e6, q=1.0))
    assert pole_main([str(slipped), "--expect", "120", "120", "--tolerance", "5"]) == 1


def test_trim_step_slip_moves_residual():
    residual, code = trim.residual(dc_at_15=-5.3e-3, step=2e-3, mid_threshold=0.0, half_step=1e-3)
    doubled, doubled_code = trim.residual(dc_at_15=-5.3e-3, step=4e-3, mid_threshold=0.0, half_step=2e-3)
    print(f"step 2 mV: code {code}, residual {residual * 1e3:.2f} mV; step 4 mV: code {doubled_code}, {doubled * 1e3:.2f} mV")
    assert code == 17 and residual == pytest.approx(-0.3e-3)
    assert doubled_code == 16 and doubled == pytest.approx(0.7e-3)
    assert -1e-3 < residual <= 1e-3
    shifted, _ = trim.residual(dc_at_15=-5.3e-3, step=1e-3, mid_threshold=0.0, half_step=0.5e-3)
    assert shifted == pytest.approx(0.2e-3)


def test_half_step_slip_moves_residual():
    centred, _ = trim.residual(dc_at_15=-5.3e-3, step=2e-3, mid_threshold=0.0, half_step=1e-3)
    halved, _ = trim.residual(dc_at_15=-5.3e-3, step=2e-3, mid_threshold=0.0, half_step=0.5e-3)
    print(f"half step 1 mV: {centred * 1e3:.2f} mV; 0.5 mV: {halved * 1e3:.2f} mV")
    assert halved == pytest.approx(-0.8e-3)
    with pytest.raises(ModelError):
        trim.residual(dc_at_15=-5.3e-3, step=2e-3, mid_threshold=0.0, half_step=2e-3)


def test_search_keeps_the_code_below_the_threshold():
    """Before the half step the residual lies from one step below the threshold up to it, for any offset."""
    for dc_at_15 in np.linspace(-20e-3, 20e-3, 81):
        residual, code = trim.residual(dc_at_15=dc_at_15, step=2e-3, mid_threshold=0.5e-3, half_step=1e-3)
        if 0 < code < 31:
            assert -1e-3 - 1e-12 < residual <= 1e-3 + 1e-12, dc_at_15


# swapped signs

def test_offset_sign_reaches_the_record():
    """The calibrated residual V(c) - th_8 reappears as the record's DC, with its sign."""
    low = channel(dc_at_15=3e-3, trim_step=10e-3, half_step=5e-3)
    high = channel(dc_at_15=-3e-3, trim_step=10e-3, half_step=5e-3)
    assert low.calibration() == (14, pytest.approx(-2e-3))
    assert high.calibration() == (15, pytest.approx(2e-3))
    _, _, low_dc = low.figures(6.4 * LSB, LONG, CYCLES)
    _, _, high_dc = high.figures(6.4 * LSB, LONG, CYCLES)
    print(f"record DC {low_dc * 1e3:.2f} mV and {high_dc * 1e3:.2f} mV")
    assert low_dc == pytest.approx(-2e-3, abs=0.5e-3)
    assert high_dc == pytest.approx(2e-3, abs=0.5e-3)
    shifted = list(IDEAL)
    shifted[7] += 3e-3
    _, residual = channel(thresholds=tuple(shifted), dc_at_15=-9e-3, trim_step=10e-3, half_step=5e-3).calibration()
    assert residual == pytest.approx(3e-3)


def test_swapped_half_step_raises():
    """A half step against the direction of a higher code would widen the residual, so the fit refuses it."""
    with pytest.raises(ModelError):
        channel(half_step=-1e-3).calibration()


def test_inl_follows_threshold_sign():
    thresholds = np.array(IDEAL)
    thresholds[3] += 0.25 * LSB
    thresholds[11] -= 0.5 * LSB
    values = ladder.inl(thresholds)
    assert values[3] == pytest.approx(0.25) and values[11] == pytest.approx(-0.5)
    widths = ladder.dnl(thresholds)
    assert widths[2] == pytest.approx(0.25) and widths[3] == pytest.approx(-0.25)
    assert widths[10] == pytest.approx(-0.5) and widths[11] == pytest.approx(0.5)


def test_spur_grows_with_residual():
    small = channel(dc_at_15=-4.5e-3, trim_step=10e-3, half_step=5e-3).offset_spur_dbfs()
    large = channel(dc_at_15=-8.5e-3, trim_step=10e-3, half_step=5e-3).offset_spur_dbfs()
    assert small == pytest.approx(20 * np.log10(0.5e-3 / 0.1875), abs=1e-6)
    assert large > small + 9


def test_ladder_fill_from_three():
    measured = {1: -0.170, 8: 0.002, 15: 0.165}
    filled, (offset, gain, bow) = ladder.fill(measured)
    assert filled[0] == -0.170 and filled[7] == 0.002 and filled[14] == 0.165
    assert offset == pytest.approx(0.002)
    assert bow == pytest.approx((-0.170 + 0.165) / 2 - 0.002)
    assert gain == pytest.approx(0.335 / (14 * LSB))
    assert filled[11] == pytest.approx(0.002 + gain * 4 * LSB + bow * (4 / 7) ** 2)


# garbled and missing inputs

def test_garbled_ac_line_raises(tmp_path):
    folder = ac_folder(tmp_path, BUTTERWORTH, lines=[" 3e9 0.1 x 0.2 0.3"])
    with pytest.raises(ModelError):
        fit_filter(folder)


def test_short_ac_line_raises(tmp_path):
    folder = ac_folder(tmp_path, BUTTERWORTH, lines=[" 3e9 0.1 0.2"])
    with pytest.raises(ModelError):
        fit_filter(folder)


def test_missing_ac_file_raises(tmp_path):
    with pytest.raises(ModelError):
        fit_filter(tmp_path)


@pytest.mark.parametrize("measured", [{}, {8: 0.0}, {1: -0.164, 8: 0.0}, {0: -0.18, 8: 0.0, 15: 0.164}])
def test_too_few_thresholds_raise(measured):
    with pytest.raises(ModelError):
        ladder.fill(measured)


def test_missing_threshold_raises():
    with pytest.raises(ModelError):
        channel(thresholds=IDEAL[:14])
    with pytest.raises(ModelError):
        ladder.fill({1: -0.164, 8: float("nan"), 15: 0.164})


def test_garbled_run_settings_raise(tmp_path):
    (tmp_path / "model_runs.txt").write_text("level_rf_amplitude 0.25\nramp 8 x 9\noffset 15 1e-8 2e-8\noffset 16 3e-8 4e-8\n")
    with pytest.raises(ModelError):
        read_runs(tmp_path)
    (tmp_path / "model_runs.txt").write_text("level_rf_amplitude 0.25\nramp 8 2.5e-8 9\noffset 15 1e-8 2e-8\n")
    with pytest.raises(ModelError):
        read_runs(tmp_path)
    (tmp_path / "model_runs.txt").write_text("level_rf_amplitude 0.25\nramp 8 2.5e-8 9\noffset 15 1e-8 2e-8\noffset 16 3e-8 4e-8\n")
    with pytest.raises(ModelError):
        read_runs(tmp_path)
    (tmp_path / "model_runs.txt").write_text("level_rf_amplitude 0.25\nramp 8 2.5e-8 9\noffset 15 1e-8 2e-8\noffset 16 3e-8 4e-8\n"
                                             "offset_half 17 5e-8 6e-8\n")
    with pytest.raises(ModelError):
        read_runs(tmp_path)


def offset_record(folder, levels):
    """Offset run record with the flash-input DC at three levels, switched at 24 and 44 ns."""
    time = np.arange(0, 60e-9 + 1e-12, 0.1e-9)
    difference = np.select([time < 24e-9, time < 44e-9], levels[:2], levels[2])
    np.savetxt(folder / "model_offset.txt", np.column_stack([time, 0.8 + difference / 2, 0.8 - difference / 2]),
               header="time v(outp) v(outn)", comments=" ")
    return {"offset": {15: (12e-9, 20e-9), 16: (32e-9, 40e-9)}, "offset_half": (16, 52e-9, 60e-9)}


def test_offset_run_known_answer(tmp_path):
    runs = offset_record(tmp_path, (-3.0e-3, -0.8e-3, 0.3e-3))
    dc_at_15, step, half = flash_dc(tmp_path, runs)
    print(f"DC at 15 {dc_at_15 * 1e3:.3f} mV, step {step * 1e3:.3f} mV, half step {half * 1e3:.3f} mV")
    assert dc_at_15 == pytest.approx(-3.0e-3, abs=1e-9)
    assert step == pytest.approx(2.2e-3, abs=1e-9)
    assert half == pytest.approx(1.1e-3, abs=1e-9)
    runs = offset_record(tmp_path, (-3.0e-3, -0.8e-3, -1.9e-3))
    assert flash_dc(tmp_path, runs)[2] == pytest.approx(-1.1e-3, abs=1e-9)


def test_offset_run_window_outside_record_raises(tmp_path):
    runs = offset_record(tmp_path, (-3.0e-3, -0.8e-3, 0.3e-3))
    runs["offset_half"] = (16, 52e-9, 70e-9)
    with pytest.raises(ModelError):
        flash_dc(tmp_path, runs)


def test_flash_sigma_from_values_table(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\ncomp_offset,tt sample 1,2.0,mV,configured\n"
                                              "comp_offset,tt sample 2,4.0,mV,configured\nsndr,tt,23.3,dB,configured\n")
    assert flash_sigma(tmp_path) == pytest.approx(3e-3)


def test_flash_sigma_from_report(tmp_path):
    (tmp_path / "report.json").write_text('{"figures": {"spec.comp_offset": 3.02, "spec.sndr": 23.3}}')
    assert flash_sigma(tmp_path) == pytest.approx(3.02e-3)


@pytest.mark.parametrize("text", [None, '{"figures": {}}', '{"figures": {"spec.comp_offset": -1}}'])
def test_flash_sigma_missing_names_the_command(tmp_path, text):
    if text:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(ModelError, match="signoff run signoff/hamsub.toml|not a positive"):
        flash_sigma(tmp_path)


@pytest.mark.parametrize("errors", [(0.3, -0.4), (-0.4, 0.3)])
def test_worst_dnl_and_inl_in_both_orders(errors):
    """The largest magnitude wins, whichever sign it has and wherever it lies."""
    thresholds = np.array(IDEAL)
    thresholds[4] += errors[0] * LSB
    thresholds[10] += errors[1] * LSB
    figures = path_figures(channel(thresholds=tuple(thresholds)), 6.4 * LSB)
    assert figures["model_inl_lsb"] == pytest.approx(0.4)
    assert figures["model_dnl_lsb"] == pytest.approx(0.4)


def test_pole_command_takes_the_corner_nominal(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "corner_x").mkdir()
    nominal = Filter(gain=0.77, real_pole_hz=144.7e6, pair_hz=124.1e6, q=0.88, delay=0.3e-9)
    assert pole_main([str(ac_folder(tmp_path / "tt", nominal))]) == 0
    assert pole_main([str(ac_folder(tmp_path / "corner_x", nominal))]) == 2
