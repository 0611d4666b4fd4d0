import math
from pathlib import Path

import numpy as np
import pytest

from touvane.measure import MeasurementError
from touvane.trim import choose_code, main


def flat(value=29.0):
    return {code: value for code in range(16)}


def test_best_code_in_the_middle():
    table = flat()
    table[9] = 30.2
    table[4] = 30.1
    assert choose_code(table) == 9


def test_tie_takes_the_lower_code():
    # 11 is best, 6 within 0.01 dB of it, 3 just outside
    table = flat()
    table[11] = 30.40
    table[6] = 30.39
    table[3] = 30.385
    assert choose_code(table) == 6

    # the same pair the other way round
    table[6] = 30.40
    table[11] = 30.395
    assert choose_code(table) == 6


def test_tie_at_exactly_the_limit():
    table = flat()
    table[12] = 30.01
    table[2] = 30.00
    assert choose_code(table) == 2
    table[2] = 29.99
    assert choose_code(table) == 12


def test_best_code_first_and_last():
    first = flat()
    first[0] = 31.0
    first[15] = 30.5
    assert choose_code(first) == 0

    last = flat()
    last[15] = 31.0
    last[0] = 30.5
    assert choose_code(last) == 15


def test_flat_table_gives_code_0():
    assert choose_code(flat()) == 0


def test_numpy_values_and_keys():
    table = {np.int64(code): np.float64(29.0 + code / 10) for code in range(16)}
    assert choose_code(table) == 15


def test_missing_code_fails():
    table = flat()
    del table[7]
    with pytest.raises(MeasurementError, match=r"missing codes \[7\]"):
        choose_code(table)


def test_extra_code_fails():
    table = flat()
    table[16] = 35.0
    with pytest.raises(MeasurementError, match=r"extra codes \[16\]"):
        choose_code(table)
    table = flat()
    table["3"] = 35.0
    with pytest.raises(MeasurementError, match="not a whole number"):
        choose_code(table)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, -math.inf, "30.1", None, True])
def test_garbled_value_fails(garbled):
    table = flat()
    table[5] = garbled
    with pytest.raises(MeasurementError, match="code 5"):
        choose_code(table)


def test_not_a_table_fails():
    with pytest.raises(MeasurementError):
        choose_code(None)


def test_command_refuses_a_bad_parameter_file(tmp_path, capsys):
    case = Path(__file__).parent / "cases" / "model_missing_line.txt"
    assert main([str(case), "--folder", str(tmp_path)]) == 1
    assert "missing parameter th_gain" in capsys.readouterr().err
