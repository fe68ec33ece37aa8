import pytest

from trim.production import (FORCE_LEVEL, PASS_LIMIT_MV, ProductionError, quantised,
                             read_untrimmed, trim_part, FORCE_STEP)
from trim.search import MID_CODE

LSB_MV = 0.25
CASES = "tests/cases/production"


class Plant:
    """A buffer whose offset at the mid code is offset_mv and falls by LSB_MV a code."""

    def __init__(self, offset_mv, lsb_mv=LSB_MV):
        self.offset_mv = offset_mv
        self.lsb_mv = lsb_mv
        self.level = None
        self.code = None

    def force(self, level):
        self.level = level

    def set_code(self, code):
        self.code = code

    def pad(self):
        return self.level + (self.offset_mv - (self.code - MID_CODE) * self.lsb_mv) * 1e-3


def test_known_answer():
    result = trim_part(Plant(2.0), seed="known")
    assert result.code == MID_CODE + 8
    assert result.passed
    assert abs(result.reading_mv) < 0.05
    assert 6 <= result.steps <= 7


def test_negative_offset_lowers_the_code():
    assert trim_part(Plant(-2.0), seed="negative").code == MID_CODE - 8


def test_offset_between_two_codes_takes_the_nearer():
    # zero lies 0.7 of a step above code 36, so code 37 is nearer; the reading noise is far below that
    result = trim_part(Plant((36 - MID_CODE + 0.7) * LSB_MV), seed="between")
    assert result.code == 37
    assert result.reading_mv == pytest.approx(-0.3 * LSB_MV, abs=0.03)
    assert result.passed


def test_offset_outside_the_range_fails():
    high = trim_part(Plant(12.0), seed="high")
    low = trim_part(Plant(-12.0), seed="low")
    assert (high.code, high.passed) == (63, False)
    assert (low.code, low.passed) == (0, False)
    assert high.reading_mv > PASS_LIMIT_MV and low.reading_mv < -PASS_LIMIT_MV


def test_the_forced_level_is_the_tester_setting():
    plant = Plant(0.0)
    trim_part(plant, seed="force")
    assert plant.level == quantised(FORCE_LEVEL, FORCE_STEP)


def test_same_seed_same_readings():
    first = trim_part(Plant(1.3), seed="repeat")
    second = trim_part(Plant(1.3), seed="repeat")
    assert first == second


def test_missing_pad_reading_fails():
    class Dead(Plant):
        def pad(self):
            return None

    with pytest.raises(ProductionError):
        trim_part(Dead(0.0), seed="dead")


def test_untrimmed_table_reads():
    rows = read_untrimmed(f"{CASES}/untrimmed.csv")
    assert rows == [("typ", 1, 1.25), ("slow", 2, -0.5)]


@pytest.mark.parametrize("name", ["garbled_value.csv", "garbled_header.csv", "unknown_corner.csv",
                                  "empty.csv"])
def test_garbled_table_fails(name):
    with pytest.raises(ProductionError):
        read_untrimmed(f"{CASES}/{name}")
