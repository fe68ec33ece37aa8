from pathlib import Path

import pytest

from datasheet import curves
from datasheet.figures import FiguresError, corner_temperatures, main, read_printed, read_values, summarise
from datasheet.plot_psrr import corner_runs, worst
from datasheet.plot_trim import SweepDataError, dnl, offsets

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = CASES / "corners.toml"


def summary_of(path):
    temperatures = corner_temperatures(CORNERS)
    return summarise(read_values(path, temperatures), temperatures)


def reversed_copy(path, folder):
    header, *lines = path.read_text().splitlines()
    copy = folder / path.name
    copy.write_text("\n".join([header, *reversed(lines)]) + "\n")
    return copy


@pytest.fixture(params=["as written", "reversed"])
def values(request, tmp_path):
    path = CASES / "values.csv"
    return path if request.param == "as written" else reversed_copy(path, tmp_path)


def test_least_typical_greatest(values):
    gain = summary_of(values)["gain"]
    assert gain["unit"] == "dB"
    assert gain["least"] == 4.0
    assert gain["greatest"] == 9.0
    assert gain["typical"] == (7.0, 7.0)
    assert gain["corners"] == {"typ": (5.0, 7.0, 3), "slow": (4.0, 4.5, 2), "fast": (8.0, 9.0, 2)}


def test_row_without_temperature_takes_its_corners(values):
    summary = summary_of(values)
    assert summary["current"]["typical"] == (2.0, 2.0)
    assert (summary["current"]["least"], summary["current"]["greatest"]) == (1.0, 3.0)
    assert summary["headroom"]["typical"] == (58.0, 60.0)


def test_sign_and_no_typical_at_the_ends(values):
    offset = summary_of(values)["offset"]
    assert offset["least"] == -1.5
    assert offset["greatest"] == 2.5
    assert offset["typical"] is None
    assert offset["corners"]["typ"] == (-1.5, 0.5, 3)
    assert summary_of(values)["sigma"]["typical"] is None


def test_table_prints_every_row_and_corner(capsys):
    assert main([str(CASES / "values.csv"), "--corners", str(CORNERS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["gain", "dB", "typ", "3", "5", "7"]
    assert lines[4].split() == ["gain", "dB", "all", "7", "4", "7", "9"]
    assert any(line.split() == ["headroom", "mV", "all", "3", "52", "58", "to", "60", "60"] for line in lines)


def test_one_row(capsys):
    assert main([str(CASES / "values.csv"), "--corners", str(CORNERS), "--row", "current"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[1:]] == ["current"] * 4
    assert main([str(CASES / "values.csv"), "--corners", str(CORNERS), "--row", "absent"]) == 1


@pytest.mark.parametrize("name", ["garbled_value.csv", "garbled_header.csv", "short_line.csv",
                                  "unknown_corner.csv", "not_finite.csv", "no_figures.csv",
                                  "two_units.csv", "missing.csv"])
def test_bad_values_fail(name, capsys):
    with pytest.raises(FiguresError):
        summary_of(CASES / name)
    assert main([str(CASES / name), "--corners", str(CORNERS)]) == 1
    assert "figures:" in capsys.readouterr().err


def test_printed_figure_from_run_logs():
    temperatures = corner_temperatures(CORNERS)
    ugf = summarise(read_printed(CASES / "loop", "ugf_mhz", temperatures), temperatures)["ugf_mhz"]
    assert ugf["typical"] == (4.0, 4.0)
    assert (ugf["least"], ugf["greatest"]) == (3.0, 5.5)
    assert ugf["corners"]["typ"] == (3.5, 4.0, 2)


def test_printed_figure_missing_fails():
    temperatures = corner_temperatures(CORNERS)
    with pytest.raises(FiguresError, match="not printed"):
        read_printed(CASES / "loop_missing", "ugf_mhz", temperatures)
    with pytest.raises(FiguresError, match="no run folders"):
        read_printed(CASES / "absent", "ugf_mhz", temperatures)
    with pytest.raises(FiguresError, match="No such file"):
        read_printed(CASES / "loop_nolog", "ugf_mhz", temperatures)


def test_corners_without_temperature_fail(tmp_path):
    config = tmp_path / "corners.toml"
    config.write_text('[[corner]]\nname = "typ"\n')
    with pytest.raises(FiguresError):
        corner_temperatures(config)


def test_curve_columns():
    data = curves.read_columns(CASES / "curve.txt", ["frequency", "rejection"])
    assert list(data["frequency"]) == [10.0, 100.0, 1000.0]
    assert list(data["rejection"]) == [70.0, 69.5, -3.0]


@pytest.mark.parametrize("name", ["curve_garbled.txt", "curve_short.txt", "curve_missing.txt"])
def test_bad_curve_fails(name):
    with pytest.raises(curves.CurveError):
        curves.read_columns(CASES / name, ["frequency", "rejection"])


def test_curve_without_the_named_column_fails():
    with pytest.raises(curves.CurveError, match="phase"):
        curves.read_columns(CASES / "curve.txt", ["frequency", "phase"])


def test_printed_value():
    assert curves.printed(CASES / "loop" / "typ_temp_27", "ugf_mhz") == 4.0
    with pytest.raises(curves.CurveError):
        curves.printed(CASES / "loop_missing" / "typ_temp_27", "ugf_mhz")


def test_psrr_takes_the_worst_level_at_each_frequency():
    frequency, rejection = worst(CASES / "psrr_run")
    assert list(frequency) == [10.0, 1e5, 1e7]
    assert list(rejection) == [70.0, 51.5, 19.0]


def test_psrr_takes_the_worst_over_temperatures():
    runs = corner_runs(CASES / "psrr_temps", "typ")
    assert [run.name for run in runs] == ["typ_temp_-40", "typ_temp_125"]
    frequency, rejection = worst(*runs)
    assert list(frequency) == [10.0, 1e5, 1e6]
    assert list(rejection) == [69.0, 61.0, 51.0]
    assert list(worst(*reversed(runs))[1]) == [69.0, 61.0, 51.0]
    assert [run.name for run in corner_runs(CASES / "psrr_temps", "slow")] == ["slow_temp_27"]
    assert corner_runs(CASES / "psrr_temps", "fast") == []


def test_psrr_levels_at_other_frequencies_fail():
    with pytest.raises(curves.CurveError, match="different frequencies"):
        worst(CASES / "psrr_uneven")


def test_trim_step_error():
    transfer = offsets(CASES / "sweep_missing_step.csv")
    steps = dnl(transfer)
    assert steps[32] == pytest.approx(-1.0)
    assert steps[0] == pytest.approx(63 / 62 - 1)
    assert steps[-1] == pytest.approx(63 / 62 - 1)


@pytest.mark.parametrize("name", ["sweep_short.csv", "curve.txt", "missing.csv"])
def test_bad_sweep_fails(name):
    with pytest.raises(SweepDataError):
        offsets(CASES / name)


def test_printed_figure_of_a_command_bench():
    temperatures = corner_temperatures(CORNERS)
    codes = summarise(read_printed(CASES / "trim_runs", "trim_code", temperatures), temperatures)["trim_code"]
    assert codes["corners"] == {"typ": (31.0, 36.0, 2)}
    assert codes["typical"] is None
