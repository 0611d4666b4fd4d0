import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("pair_balance", ROOT / "scripts" / "pair_balance.py")
pair_balance = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pair_balance)


def rows(text):
    return {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}


def test_totals_and_imbalance_of_each_pair(capsys):
    pair_balance.report(CASES / "pair_balance_small.spice", 5)
    table = rows(capsys.readouterr().out)
    # XP: 2 + 0.2 + 0.3, XM: 1.5 + 0.1 + 0.3
    assert "2.500 / 1.900 | +0.600" in table["XP / XM"]
    # PN is the heavier one here, so the sign turns
    assert "3.000 / 3.250 | -0.250" in table["PP / PN"]
    assert "0.500 / 0.500 | +0.000" in table["INP / INN"]


def test_a_switching_line_is_split_by_member(capsys):
    pair_balance.report(CASES / "pair_balance_small.spice", 5)
    table = rows(capsys.readouterr().out)
    assert table["PW"].split("|")[2].strip() == "0.200 / 0.100"


def test_a_garbled_capacitance_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text((CASES / "pair_balance_small.spice").read_text().replace("C4 IP VSS 1f", "C4 IP VSS 1q"))
    with pytest.raises(ValueError, match="unreadable"):
        pair_balance.report(netlist, 5)


def test_a_netlist_without_a_pair_member_fails(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text((CASES / "pair_balance_small.spice").read_text().replace("C5 IM VSS 1f\n", ""))
    with pytest.raises(ValueError, match="no wire capacitance on IM"):
        pair_balance.report(netlist, 5)


def test_an_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt slice A\n.ends slice\n")
    with pytest.raises(ValueError, match="no wire capacitance in"):
        pair_balance.report(netlist, 5)
