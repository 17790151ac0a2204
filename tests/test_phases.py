import math

import pytest

import phases

HALF = 4
PERIOD = 2 * HALF
FRAME = 4 * PERIOD


def frame_records(frames, ph2_shift=0, frame=FRAME):
    """PH1 in half-periods 0 to 2 and PH2 in 4 to 6 of each frame, PH2 moved by ph2_shift."""
    ph1 = [(0, 0)]
    ph2 = [(0, 0)]
    for index in range(frames):
        start = 100 + index * frame
        ph1 += [(start, 1), (start + 3 * HALF, 0)]
        ph2 += [(start + 4 * HALF + ph2_shift, 1), (start + 7 * HALF + ph2_shift, 0)]
    return ph1, ph2


def test_pulses_of_a_frame():
    ph1, ph2 = frame_records(2)
    assert phases.pulses(ph1) == [(100, 112), (132, 144)]
    assert phases.pulses(ph2) == [(116, 128), (148, 160)]


def test_pulse_high_at_start_and_end():
    assert phases.pulses([(5, 1), (9, 0), (12, 1)]) == [(5, 9), (12, None)]


def test_edges_exclude_the_starting_value():
    record = [(0, 1), (10, 0), (20, 1), (30, 0)]
    assert phases.edges(record, 1) == [20]
    assert phases.edges(record, 0) == [10, 30]


def test_gaps_of_a_good_frame_are_one_half_period():
    ph1, ph2 = frame_records(3)
    named = {"ph1": phases.pulses(ph1), "ph2": phases.pulses(ph2)}
    assert phases.gaps(named) == [HALF] * 5
    assert phases.alternates(named)
    assert not phases.overlaps(named["ph1"], named["ph2"])


def test_phase_moved_early_overlaps_in_either_order():
    ph1, ph2 = frame_records(2, ph2_shift=-HALF - 1)
    first, second = phases.pulses(ph1), phases.pulses(ph2)
    expected = [(111, 112), (143, 144)]
    assert phases.overlaps(first, second) == expected
    assert phases.overlaps(second, first) == expected


def test_touching_pulses_overlap_for_no_time_in_either_order():
    ph1, ph2 = frame_records(2, ph2_shift=-HALF)
    named = {"ph1": phases.pulses(ph1), "ph2": phases.pulses(ph2)}
    assert phases.overlaps(named["ph1"], named["ph2"]) == [(112, 112), (144, 144)]
    assert phases.overlaps(named["ph2"], named["ph1"]) == [(112, 112), (144, 144)]
    assert phases.smallest(phases.gaps(named)) == 0


def test_ph2_falling_as_ph1_rises_overlaps_for_no_time():
    ph1 = [(0, 0), (100, 1), (112, 0), (132, 1), (144, 0)]
    ph2 = [(0, 0), (116, 1), (132, 0)]
    assert phases.overlaps(phases.pulses(ph1), phases.pulses(ph2)) == [(132, 132)]


def test_pulses_one_tick_apart_do_not_overlap():
    assert phases.overlaps([(0, 10)], [(11, 20)]) == []
    assert phases.overlaps([(11, 20)], [(0, 10)]) == []


def test_open_pulses_overlap_to_the_end():
    assert phases.overlaps([(10, None)], [(20, None)]) == [(20, None)]
    assert phases.overlaps([(10, None)], [(0, 15)]) == [(10, 15)]


def test_smallest_gap_in_both_orders():
    late_short = {"ph1": [(0, 10), (40, 50)], "ph2": [(14, 20), (51, 60)]}
    early_short = {"ph1": [(0, 10), (40, 50)], "ph2": [(11, 20), (54, 60)]}
    assert phases.gaps(late_short) == [4, 20, 1]
    assert phases.smallest(phases.gaps(late_short)) == 1
    assert phases.smallest(phases.gaps(early_short)) == 1
    assert phases.smallest([]) == math.inf


def test_gap_to_a_pulse_still_high_at_the_end():
    named = {"ph1": [(0, 10)], "ph2": [(12, None)]}
    assert phases.gaps(named) == [2]
    assert phases.gaps({"ph1": [(0, None)], "ph2": []}) == []


def test_coincident_rises_sort_in_a_fixed_order():
    named = {"ph2": [(5, 9)], "ph1": [(5, 7)]}
    assert phases.sequence(named) == [("ph1", 5, 7), ("ph2", 5, 9)]


def test_same_phase_twice_does_not_alternate():
    named = {"ph1": [(0, 10), (20, 30)], "ph2": [(40, 50)]}
    assert not phases.alternates(named)


def test_frame_length_catches_a_doubled_frame():
    ph1, _ = frame_records(3)
    slow, _ = frame_records(3, frame=2 * FRAME)
    assert phases.intervals([rise for rise, _ in phases.pulses(ph1)]) == [FRAME, FRAME]
    assert phases.intervals([rise for rise, _ in phases.pulses(slow)]) == [2 * FRAME, 2 * FRAME]


def test_nth_after_counts_strictly_later_times():
    times = [10, 20, 30]
    assert phases.nth_after(times, 10, 1) == 20
    assert phases.nth_after(times, 5, 3) == 30
    assert phases.nth_after(times, 10, 3) is None


@pytest.mark.parametrize("record", [
    [],
    [(0, 0), (5, "x")],
    [(0, 0), (5, 1), (7, 1)],
    [(0, 0), (5, 1), (3, 0)],
    [(0, "z")],
])
def test_garbled_records_fail(record):
    with pytest.raises(ValueError):
        phases.pulses(record)


def test_frame_at_the_start_of_a_good_frame():
    ph1, ph2 = frame_records(3)
    first, second = phases.pulses(ph1), phases.pulses(ph2)
    assert phases.frame_at(first, second, 100, HALF)
    assert phases.frame_at(first, second, 100 + FRAME, HALF)
    assert not phases.frame_at(first, second, 100 + 2 * FRAME, HALF)
    assert not phases.frame_at(first, second, 100 + HALF, HALF)


@pytest.mark.parametrize("shift", [-HALF, -1, 1, HALF])
def test_frame_at_refuses_a_moved_phase(shift):
    ph1, ph2 = frame_records(3, ph2_shift=shift)
    assert not phases.frame_at(phases.pulses(ph1), phases.pulses(ph2), 100, HALF)


def test_frame_at_refuses_swapped_phases_and_a_doubled_frame():
    ph1, ph2 = frame_records(3)
    first, second = phases.pulses(ph1), phases.pulses(ph2)
    assert not phases.frame_at(second, first, 100, HALF)
    slow, _ = frame_records(3, frame=2 * FRAME)
    assert not phases.frame_at(phases.pulses(slow), second, 100, HALF)


def test_frame_at_refuses_a_pulse_held_over_its_start_or_an_extra_pulse():
    assert not phases.frame_at([(96, 112), (132, 144)], [(116, 128)], 100, HALF)
    assert not phases.frame_at([(100, 112), (132, 144)], [(90, 101), (116, 128)], 100, HALF)
    assert not phases.frame_at([(100, 112), (113, 114), (132, 144)], [(116, 128)], 100, HALF)
    assert phases.frame_at([(90, 95), (100, 112), (132, 144)], [(116, 128)], 100, HALF)


def test_first_among_is_strictly_later_and_in_both_lists():
    assert phases.first_among([5, 10, 15, 20], [0, 10, 20], 5) == 10
    assert phases.first_among([5, 10, 15, 20], [0, 10, 20], 10) == 20
    assert phases.first_among([5, 15], [0, 10, 20], 0) is None
