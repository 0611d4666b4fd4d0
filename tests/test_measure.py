import math
from pathlib import Path

import numpy as np
import pytest

from touvane.measure import (
    MeasurementError,
    average_power_mw,
    coherent_amplitude,
    coherent_sndr_db,
    enob_bits,
    ideal_code,
    max_code_error,
    missing_codes,
    ramp_dnl,
    read_columns,
    transition_input,
    wraps,
)

CASES = Path(__file__).parent / "cases"


def tone(count, signal_bin, amplitude=1.0):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / count + 0.3)


def test_sndr_of_a_tone_with_a_known_harmonic():
    # Harmonic at a tenth of the amplitude: signal to distortion is exactly 20 dB.
    values = tone(128, 61) + tone(128, 3, 0.1)
    assert coherent_sndr_db(values, 61) == pytest.approx(20.0, abs=1e-9)


def test_sndr_sees_the_signal_bin_not_its_neighbour():
    values = tone(128, 61) + tone(128, 63, 0.5)
    assert coherent_sndr_db(values, 61) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert coherent_sndr_db(values, 63) == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_sndr_of_an_ideal_five_bit_quantiser():
    codes = np.floor(tone(4096, 1975, 15.999) + 16)
    assert coherent_sndr_db(codes, 1975) == pytest.approx(6.02 * 5 + 1.76, abs=0.3)


def test_sndr_refuses_bad_input():
    with pytest.raises(MeasurementError, match="NaN"):
        coherent_sndr_db([0.0, math.nan] * 64, 61)
    with pytest.raises(MeasurementError, match="bin"):
        coherent_sndr_db(tone(128, 61), 64)
    with pytest.raises(MeasurementError, match="factor"):
        coherent_sndr_db(tone(128, 62), 62)
    with pytest.raises(MeasurementError, match="at least"):
        coherent_sndr_db([1.0, 2.0], 1)
    with pytest.raises(MeasurementError, match="not numeric"):
        coherent_sndr_db(["a"] * 128, 61)


def test_enob():
    assert enob_bits(6.02 * 4.3 + 1.76) == pytest.approx(4.3)
    assert enob_bits(1.76) == 0


def test_ideal_code_thresholds_and_clipping():
    lsb = 0.025
    assert ideal_code(-0.375 - 1e-6) == 0
    assert ideal_code(-0.375 + 1e-6) == 1
    assert ideal_code(1e-6) == 16
    assert ideal_code(-1e-6) == 15
    assert ideal_code(0.375 + 1e-6) == 31
    assert ideal_code(2.0) == 31
    assert ideal_code(-2.0) == 0
    assert ideal_code(5 * lsb + 1e-6) == 21


def test_missing_codes():
    codes = [c for c in range(32) if c != 7] * 2
    assert missing_codes(codes) == [7]
    assert missing_codes(list(range(32))) == []


def test_missing_codes_refuses_codes_out_of_range():
    with pytest.raises(MeasurementError):
        missing_codes([0, 32])
    with pytest.raises(MeasurementError):
        missing_codes([0.5])


def test_code_error_finds_the_worst_in_either_order():
    inputs = np.array([-0.3, 0.0, 0.3]) + 1e-3
    codes = ideal_code(inputs)
    codes_first = codes.copy()
    codes_first[0] += 2
    codes_first[2] += 1
    assert max_code_error(inputs, codes_first) == (2, pytest.approx(inputs[0]))
    codes_last = codes.copy()
    codes_last[0] -= 1
    codes_last[2] -= 3
    assert max_code_error(inputs, codes_last) == (3, pytest.approx(inputs[2]))


def test_code_error_refuses_unequal_lengths():
    with pytest.raises(MeasurementError, match="against"):
        max_code_error([0.0, 0.1], [16])


def test_wrapping_beyond_full_scale():
    assert not wraps([-0.45, 0.45], [0, 31])
    assert wraps([-0.45, 0.45], [31, 31])
    assert wraps([-0.45, 0.45], [0, 0])


def test_dnl_of_a_wide_and_a_narrow_code():
    counts = np.full(32, 4)
    counts[10] = 6
    counts[20] = 2
    codes = np.repeat(np.arange(32), counts)
    dnl = ramp_dnl(codes)
    assert dnl[10 - 1] == pytest.approx(0.5)
    assert dnl[20 - 1] == pytest.approx(-0.5)
    assert dnl[5 - 1] == pytest.approx(0.0)


def test_power_of_a_constant_and_a_square_current():
    time = np.linspace(0, 10e-9, 1001)
    assert average_power_mw(time, np.full(time.size, 1e-3), 1.2, 0, 10e-9) == pytest.approx(1.2)
    square = np.where((time % 2e-9) < 1e-9, 2e-3, 0.0)
    assert average_power_mw(time, square, 1.2, 2e-9, 8e-9) == pytest.approx(1.2, rel=0.01)


def test_power_refuses_a_window_outside_the_record():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError, match="outside"):
        average_power_mw(time, np.zeros(11), 1.2, 5e-9, 20e-9)


def test_read_columns(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, columns = read_columns(record, 2)
    assert list(time) == [0, 1e-9]
    assert columns.tolist() == [[1, 2], [3, 4]]


def test_read_columns_refuses_missing_and_garbled_records(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_columns(tmp_path / "absent.txt", 2)
    with pytest.raises(MeasurementError, match="garbled"):
        read_columns(CASES / "garbled_record.txt", 2)
    with pytest.raises(MeasurementError, match="columns"):
        read_columns(CASES / "short_record.txt", 9)


def test_coherent_amplitude_of_a_known_tone():
    phase = 2 * np.pi * 61 * np.arange(128) / 128
    codes = 15.5 + 12.6 * np.sin(phase + 0.4)
    assert coherent_amplitude(codes, 61) == pytest.approx(12.6, rel=1e-9)


def test_coherent_amplitude_ignores_a_tone_in_another_bin():
    phase = 2 * np.pi * np.arange(128) / 128
    codes = 16 + 8.0 * np.cos(61 * phase) + 4.0 * np.cos(3 * phase)
    assert coherent_amplitude(codes, 61) == pytest.approx(8.0, rel=1e-9)
    assert coherent_amplitude(codes, 3) == pytest.approx(4.0, rel=1e-9)


def test_coherent_amplitude_rejects_a_bin_outside_the_record():
    with pytest.raises(MeasurementError, match="signal bin"):
        coherent_amplitude(np.zeros(128), 64)


def test_transition_input_finds_the_step():
    inputs = np.linspace(-0.01, 0.01, 9)
    codes = np.array([15, 15, 15, 15, 16, 16, 16, 16, 16])
    assert transition_input(inputs, codes, 16) == pytest.approx(-0.00125)


def test_transition_input_of_a_ramp_that_never_reaches_the_code_fails():
    with pytest.raises(MeasurementError, match="does not cross"):
        transition_input([0.0, 0.1, 0.2], [3, 4, 5], 31)


def test_transition_input_of_a_falling_ramp_fails():
    with pytest.raises(MeasurementError, match="do not rise"):
        transition_input([0.2, 0.1, 0.0], [3, 4, 5], 4)
