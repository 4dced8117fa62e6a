import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import timing  # noqa: E402
from qcrit import Failure  # noqa: E402


def test_crossings_interpolate_and_give_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert timing.crossings(time, values, 0.5) == [(0.5, 1), (2.5, -1)]
    assert timing.crossings(time, values, 0.5, start=1.0) == [(2.5, -1)]
    assert timing.first_rise(time, values, 0.5, 1.0) is None


def test_value_at_interpolates_and_refuses_past_the_end():
    assert timing.value_at([0.0, 2.0], [0.0, 1.0], 0.5) == pytest.approx(0.25)
    with pytest.raises(Failure):
        timing.value_at([0.0, 2.0], [0.0, 1.0], 3.0)


def test_pwl_gives_edges_and_refuses_overlaps():
    points = timing.pwl([(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.8)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + timing.EDGE, 1.8), (3e-9, 1.8), (3e-9 + timing.EDGE, 0.0)]
    with pytest.raises(Failure):
        timing.pwl([(0.0, 0), (1e-9, 1), (1e-9 + timing.EDGE / 2, 0)], 1.8)


def test_search_halves_a_fixed_number_of_times():
    search = timing.Search("probe", (0.0, 1.28e-9), 8)
    for _ in range(8):
        search.record(search.middle() >= 0.3e-9, search.middle())
    assert search.result() - 0.3e-9 < 1.28e-9 / 2 ** 8
    assert search.result() >= 0.3e-9


def test_search_that_never_fails_or_never_passes_is_refused():
    for verdict in (True, False):
        search = timing.Search("probe", (0.0, 1e-9), 4)
        for _ in range(4):
            search.record(verdict, 1.0)
        with pytest.raises(Failure):
            search.result()


@pytest.mark.parametrize("lane", timing.LANES)
def test_input_edges_stay_apart_at_both_ends_of_the_brackets(lane):
    for setup in (timing.SETUP_BRACKET[0], timing.SETUP_BRACKET[1], timing.CYCLE / 2):
        for hold in (timing.HOLD_BRACKET[0], timing.HOLD_BRACKET[1], timing.CYCLE / 2):
            for pin in timing.PINS:
                timing.pwl(timing.lane_changes(lane, pin, setup, hold), 1.8)


def test_data_lanes_capture_the_opposite_value_before_each_test():
    for lane in (1, 2):
        for pin in ("CE", "A1", "D6"):
            changes = timing.lane_changes(lane, pin, timing.CYCLE / 2, timing.CYCLE / 2)
            level = lambda at: [value for time, value in changes if time <= at][-1]  # noqa: E731
            value = timing.tested(lane, pin)
            assert [level(timing.edge(number)) for number in range(5)] == [1 - value, 1 - value, value, 1 - value, value]


def test_we_lanes_show_each_test_whatever_the_other_did():
    for lane in (3, 4):
        we = timing.lane_changes(lane, "WE", timing.CYCLE / 2, timing.CYCLE / 2)
        level = lambda changes, at: [value for time, value in changes if time <= at][-1]  # noqa: E731
        for failed in (False, True):
            for pin in timing.GROUPS["d"]:
                d = timing.lane_changes(lane, pin, timing.CYCLE / 2, timing.CYCLE / 2)
                held = None
                for number in range(5):
                    at = timing.edge(number)
                    writes = level(we, at) != (failed and number == 2)
                    before = held
                    if writes:
                        held = level(d, at)
                    expected = timing.d_expected(lane, pin, number)
                    if expected is None:
                        continue
                    if not (failed and number == 2):
                        assert held == expected
                    if number == 4:
                        assert before != level(d, at) or timing.d_expected(lane, pin, 3) == expected
        # at both test edges some data bits differ from D_Q, so a capture shows
        for number in (2, 4):
            moving = [pin for pin in timing.GROUPS["d"]
                      if timing.d_expected(lane, pin, number - 1) is not None
                      and timing.d_expected(lane, pin, number - 1) != level(timing.lane_changes(lane, pin, timing.CYCLE / 2, timing.CYCLE / 2), timing.edge(number))]
            assert len(moving) == 8 if lane == 3 else len(moving) == 16


def test_macro_cycles_keep_setup_and_clear_the_hold():
    cycles = timing.sequence(4e-9, 2e-9)
    steps, rises, end = timing.macro_changes(cycles)
    assert [cycle.kind for cycle in cycles] == ["write", "read", "write", "read", "idle"] * 2
    reads = [number for number, cycle in enumerate(cycles) if cycle.kind == "read"]
    assert {number % 2 for number in reads} == {0, 1}
    assert end == pytest.approx(rises[-1] + 0.3e-9)
    for name, changes in steps.items():
        timing.pwl(changes, 1.8)
    with pytest.raises(Failure):
        timing.macro_changes(timing.sequence(1.2e-9, 0.6e-9))
