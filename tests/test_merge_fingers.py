import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(merge_fingers)


def merged_lines(tmp_path, source=CASES / "merge_two_fingers.spice"):
    target = tmp_path / "merged.spice"
    merge_fingers.main(source, target)
    return target.read_text().splitlines()


def parameters(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


def test_fingers_become_one_device_with_areas_summed_net_by_net(tmp_path):
    lines = merged_lines(tmp_path)
    nmos = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(nmos) == 1
    words = nmos[0].split()
    assert words[1:5] == ["OUT", "A", "VSS", "VSS"]
    found = parameters(nmos[0])
    assert float(found["w"]) == pytest.approx(4e-6)
    assert found["ng"] == "2"
    # OUT is the drain of X0 and the source of X1
    assert float(found["ad"]) == pytest.approx(0.5e-12 + 0.5e-12)
    assert float(found["as"]) == pytest.approx(0.9e-12 + 0.8e-12)
    assert float(found["pd"]) == pytest.approx(3e-6 + 3e-6)
    assert float(found["ps"]) == pytest.approx(5e-6 + 4e-6)


def test_dummies_go_and_everything_else_stays(tmp_path):
    lines = merged_lines(tmp_path)
    assert not any(line.startswith("X2 ") for line in lines)
    assert any(line.startswith("X3 ") and "ng=1" in line for line in lines)
    for kept in ("X4 OUT VDD VSS rppd l=10u w=1u b=0", "C0 OUT VSS 1.5f", "C1 A OUT 0.2f", ".ends cell"):
        assert kept in lines


def test_a_device_without_its_junction_areas_fails(tmp_path):
    source = tmp_path / "short.spice"
    source.write_text(".subckt cell A OUT VSS\nX0 OUT A VSS VSS sg13_lv_nmos w=2u l=0.13u\n.ends cell\n")
    with pytest.raises(ValueError, match="without ad"):
        merge_fingers.main(source, tmp_path / "merged.spice")


def test_a_garbled_value_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text(".subckt cell A OUT VSS\n"
                      "X0 OUT A VSS VSS sg13_lv_nmos ad=0.5q pd=3u as=0.9p ps=5u w=2u l=0.13u\n.ends cell\n")
    with pytest.raises(ValueError, match="unreadable"):
        merge_fingers.main(source, tmp_path / "merged.spice")


def test_a_device_with_drain_and_source_on_one_net_takes_its_drawn_diffusion(tmp_path):
    lines = merged_lines(tmp_path, CASES / "merge_shorted_dummy.spice")
    dummy = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(dummy) == 1
    found = parameters(dummy[0])
    assert found["ng"] == "3"
    # three 10 um fingers: two outer strips of 0.34 um and two inner ones of 0.38 um
    assert float(found["ad"]) + float(found["as"]) == pytest.approx(14.4e-12)
    assert float(found["pd"]) + float(found["ps"]) == pytest.approx(82.88e-6)
    assert float(found["ad"]) == pytest.approx(float(found["as"]))
