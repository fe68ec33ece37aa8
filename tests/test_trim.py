import math

import pytest

from trim.search import MID_CODE, TrimError, search

LSB = 0.24


def plant(offset_at_mid, lsb=LSB):
    return lambda code: offset_at_mid - (code - MID_CODE) * lsb


def test_lands_on_the_nearest_code():
    code, _ = search(plant(2.9))
    assert code == MID_CODE + round(2.9 / LSB)


def test_offset_past_a_code_by_nine_tenths_of_a_step():
    # zero lies 0.9 LSB above code 40, so code 41 is the nearer one
    code, readings = search(plant((40 - MID_CODE + 0.9) * LSB))
    assert code == 41
    assert abs(readings[41]) == pytest.approx(0.1 * LSB)


def test_offset_past_a_code_by_one_tenth_of_a_step():
    code, _ = search(plant((40 - MID_CODE + 0.1) * LSB))
    assert code == 40


@pytest.mark.parametrize("offset, expected", [(-2.9, MID_CODE - 12), (2.9, MID_CODE + 12)])
def test_both_signs(offset, expected):
    code, _ = search(plant(offset))
    assert code == expected


def test_out_of_range_ends_at_the_rails():
    assert search(plant(50.0))[0] == 63
    assert search(plant(-50.0))[0] == 0


def test_takes_at_most_eight_readings():
    _, readings = search(plant(1.234))
    assert len(readings) <= 8


def test_missing_reading_fails():
    with pytest.raises(TrimError):
        search(lambda code: None)
    with pytest.raises(TrimError):
        search(lambda code: math.nan)


from trim.sweep import SweepError, analyse  # noqa: E402


def ideal(lsb=0.24, offset=0.1):
    return [offset - (code - 32) * lsb for code in range(64)]


def test_sweep_known_transfer():
    figures = analyse(ideal())
    assert figures["lsb_mv"] == pytest.approx(0.24)
    assert figures["range_mv"] == pytest.approx(63 * 0.24 / 2)
    assert figures["mid_code_mv"] == pytest.approx(0.1)
    assert figures["carry_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["monotonic"]


def test_sweep_major_carry_in_both_directions():
    wide = ideal()
    for code in range(32, 64):
        wide[code] -= 0.12
    assert analyse(wide)["carry_dnl_lsb"] == pytest.approx(0.5, rel=0.05)
    narrow = ideal()
    for code in range(32, 64):
        narrow[code] += 0.36
    figures = analyse(narrow)
    assert figures["carry_dnl_lsb"] == pytest.approx(-1.5, rel=0.05)
    assert not figures["monotonic"]
    assert figures["worst_dnl_lsb"] == pytest.approx(figures["carry_dnl_lsb"])


def test_sweep_rising_transfer_fails():
    with pytest.raises(SweepError):
        analyse(list(reversed(ideal())))


def test_sweep_missing_code_fails():
    short = ideal()
    short[10] = None
    with pytest.raises(SweepError):
        analyse(short)
    with pytest.raises(SweepError):
        analyse(ideal()[:63])


from trim.offset import BenchError, measure_value  # noqa: E402


def test_measure_value_reads_its_own_name():
    lines = ["seg10 = 9.0e-03", "seg1 = -1.25e-03", "seg1_other = 5"]
    assert measure_value(lines, "seg1") == pytest.approx(-1.25e-3)
    assert measure_value(lines, "seg10") == pytest.approx(9.0e-3)


def test_measure_value_missing_or_garbled_fails():
    with pytest.raises(BenchError):
        measure_value(["seg2 = 1.0"], "seg3")
    with pytest.raises(BenchError):
        measure_value(["seg3 = failed"], "seg3")
    with pytest.raises(BenchError):
        measure_value(["seg3 = 1.0e-3x"], "seg3")


from trim.offset import MAX_STEPS, retried  # noqa: E402


def test_a_stopped_transient_is_repeated_with_smaller_steps(tmp_path):
    tried = []

    def step(env, workdir, max_step):
        tried.append(max_step)
        (workdir / "search.log").write_text(max_step)
        if len(tried) < len(MAX_STEPS):
            raise BenchError("stopped")
        return max_step

    assert retried(step, {}, tmp_path, log="search") == MAX_STEPS[-1]
    assert tried == list(MAX_STEPS)
    assert (tmp_path / f"search.{MAX_STEPS[0]}.stopped").read_text() == MAX_STEPS[0]


def test_a_run_that_stops_at_every_step_fails(tmp_path):
    def step(env, workdir, max_step):
        raise BenchError("stopped")

    with pytest.raises(BenchError):
        retried(step, {}, tmp_path, log="search")


def test_only_the_stopped_steps_log_is_kept_as_stopped(tmp_path):
    (tmp_path / "search.log").write_text("finished search")
    tried = []

    def step(env, workdir, max_step):
        tried.append(max_step)
        (workdir / "measure.log").write_text(max_step)
        if len(tried) == 1:
            raise BenchError("stopped")
        return max_step

    assert retried(step, {}, tmp_path, log="measure") == MAX_STEPS[1]
    assert (tmp_path / "search.log").read_text() == "finished search"
    assert not list(tmp_path.glob("search.*.stopped"))
    assert (tmp_path / f"measure.{MAX_STEPS[0]}.stopped").read_text() == MAX_STEPS[0]


from trim.offset import decode_search, encode_search, shared  # noqa: E402


def shared_setup(tmp_path, run):
    netlist = tmp_path / "cells.spice"
    if not netlist.exists():
        netlist.write_text(".subckt core a b\n.ends core\n")
    workdir = tmp_path / run
    workdir.mkdir()
    return workdir, {"SIGNOFF_NETLIST": str(netlist)}


def test_a_second_run_with_the_same_deck_reads_the_first_result(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return 31, {32: -0.3, 16: 3.7}

    deck = ["* typ temp=-40 sample 1", ".temp 27", ".option seed=1"]
    first, env = shared_setup(tmp_path, "typ_temp_-40_sample_1")
    assert shared(first, env, "search", deck, compute, encode_search, decode_search) == \
        (31, {32: -0.3, 16: 3.7})
    second, env = shared_setup(tmp_path, "typ_temp_125_sample_1")
    other_comment = ["* typ temp=125 sample 1"] + deck[1:]
    assert shared(second, env, "search", other_comment, compute, encode_search, decode_search) == \
        (31, {32: -0.3, 16: 3.7})
    assert len(calls) == 1
    assert "typ_temp_-40_sample_1" in (second / "search.shared").read_text()


def test_another_sample_or_netlist_is_simulated_again(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return len(calls)

    first, env = shared_setup(tmp_path, "a")
    assert shared(first, env, "search", [".option seed=1"], compute) == 1
    second, env = shared_setup(tmp_path, "b")
    assert shared(second, env, "search", [".option seed=2"], compute) == 2
    (tmp_path / "cells.spice").write_text(".subckt core a b c\n.ends core\n")
    third, env = shared_setup(tmp_path, "c")
    assert shared(third, env, "search", [".option seed=1"], compute) == 3


def test_a_failed_run_leaves_nothing_to_share(tmp_path):
    def stopped():
        raise BenchError("stopped")

    first, env = shared_setup(tmp_path, "a")
    with pytest.raises(BenchError):
        shared(first, env, "search", [".option seed=1"], stopped)
    second, env = shared_setup(tmp_path, "b")
    assert shared(second, env, "search", [".option seed=1"], lambda: 7) == 7


def test_a_garbled_shared_result_fails(tmp_path):
    first, env = shared_setup(tmp_path, "a")
    shared(first, env, "search", [".option seed=1"], lambda: 7)
    for result in (tmp_path / "shared").glob("*.json"):
        result.write_text("{garbled")
    second, env = shared_setup(tmp_path, "b")
    with pytest.raises(BenchError):
        shared(second, env, "search", [".option seed=1"], lambda: 7)
