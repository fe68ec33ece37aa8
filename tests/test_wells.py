import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wells"

sys.path.insert(0, str(ROOT / "layout"))
import wells  # noqa: E402


def test_estimate_from_area_and_perimeter():
    # 100 um2 x 70.13 aF + 40 um x 471.3 aF
    assert wells.capacitance_ff(100, 40) == pytest.approx(25.865)
    assert wells.capacitance_ff(100, 0.001) == pytest.approx(7.013, abs=0.001)


def test_capacitors_go_inside_the_subcircuit_on_the_flat_names():
    text = wells.annotate((CASES / "core.spice").read_text(), wells.read_wells(CASES / "wells.csv"))
    lines = text.splitlines()
    end = lines.index(".ends core")
    assert "cwell_pgate pgate vss 25.865f" in lines[:end]
    assert "cwell_xout_rp xout_rp vss 17.681f" in lines[:end]
    assert lines[:3] == (CASES / "core.spice").read_text().splitlines()[:3]


@pytest.mark.parametrize("name", ["garbled.csv", "short_row.csv", "empty.csv", "negative.csv", "missing.csv"])
def test_unreadable_wells_fail(name):
    with pytest.raises(wells.WellError):
        wells.read_wells(CASES / name)


def test_a_well_net_missing_from_the_extraction_fails():
    with pytest.raises(wells.WellError, match="xota.wellq"):
        wells.annotate((CASES / "core.spice").read_text(), wells.read_wells(CASES / "unknown_net.csv"))


def test_more_than_one_subcircuit_fails():
    with pytest.raises(wells.WellError):
        wells.annotate((CASES / "two_circuits.spice").read_text(), wells.read_wells(CASES / "wells.csv"))


def test_command_fails_without_writing(tmp_path, monkeypatch):
    out = tmp_path / "core_pex.spice"
    monkeypatch.setattr(sys, "argv", ["wells.py", str(CASES / "core.spice"), str(CASES / "garbled.csv"),
                                      "--out", str(out)])
    assert wells.main() == 1
    assert not out.exists()
