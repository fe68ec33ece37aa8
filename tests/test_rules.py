import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"
SCRIPT = ROOT / "layout" / "rules.py"

sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402


def write_case(name, folder):
    layers = rules.kit_layers(rules.KIT_LAYERS)
    cell = gdstk.Cell("case")
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            layer, *numbers = line.split()
            x0, y0, x1, y1 = map(float, numbers)
            number, datatype = layers[layer]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = folder / (Path(name).stem + ".gds")
    library.write_gds(str(path))
    return path


def measure(path, *extra):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def worst(text, rule):
    match = re.search(rf"^{re.escape(rule)}: FAIL, \d+ \w+, worst ([0-9.]+) um", text, re.M)
    assert match, text
    return float(match.group(1))


@pytest.mark.parametrize("name", ["latchup_near.txt", "metal1_wide_clear.txt", "metal2_narrow.txt",
                                  "metal4_very_wide_short.txt", "topmetal2_short.txt"])
def test_clean_cases_pass(tmp_path, name):
    status, text = measure(write_case(name, tmp_path))
    assert status == 0, text
    assert "FAIL" not in text


@pytest.mark.parametrize("name, rule, value", [
    ("latchup_far.txt", "LU.b", 25.0),
    ("metal1_wide_close.txt", "M1.e", 0.2),
    ("metal2_wide_close.txt", "M2.e", 0.23),
    ("metal4_very_wide_close.txt", "M4.f", 0.5),
    ("topmetal2_close.txt", "TM2.bR", 4.0),
])
def test_violations_fail(tmp_path, name, rule, value):
    status, text = measure(write_case(name, tmp_path))
    assert status == 1, text
    assert worst(text, rule) == pytest.approx(value, abs=0.01)


def test_very_wide_plate_keeps_the_narrow_rule(tmp_path):
    status, text = measure(write_case("metal4_very_wide_close.txt", tmp_path))
    assert "M4.e: pass" in text


@pytest.mark.parametrize("name", ["latchup_worst_first.txt", "latchup_worst_last.txt"])
def test_latchup_reports_the_farthest(tmp_path, name):
    status, text = measure(write_case(name, tmp_path))
    assert status == 1
    assert worst(text, "LU.b") == pytest.approx(31.0, abs=0.05)
    assert text.count("lies ") == 2


@pytest.mark.parametrize("name", ["metal3_worst_first.txt", "metal3_worst_last.txt"])
def test_spacing_reports_the_closest(tmp_path, name):
    status, text = measure(write_case(name, tmp_path))
    assert status == 1
    assert worst(text, "M3.e") == pytest.approx(0.20, abs=0.001)
    assert "M3.e: FAIL, 2 places" in text


def test_missing_gds_fails(tmp_path):
    status, text = measure(tmp_path / "absent.gds")
    assert status == 2
    assert "no GDS file" in text


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((CASES / "garbled.txt").read_bytes())
    status, text = measure(path)
    assert status == 2
    assert "cannot read" in text


def test_missing_layer_fails(tmp_path):
    status, text = measure(write_case("metal2_narrow.txt", tmp_path), "--layers", str(CASES / "layers_without_topmetal2.lyp"))
    assert status == 2
    assert "lacks TopMetal2" in text
