"""A record is a list of (time, value) pairs in time order, with value 0 or 1, starting with the
value at the start of the recording. Times are integers (the logic bench records picoseconds).
"""

import math


def pulses(record):
    """(rise, fall) of each high pulse; fall is None for a pulse still high at the end."""
    if not record:
        raise ValueError("empty record")
    result = []
    rise = None
    last_time = None
    last_value = None
    for time, value in record:
        if value not in (0, 1):
            raise ValueError(f"value {value!r} at {time} is not 0 or 1")
        if last_time is not None and time < last_time:
            raise ValueError(f"time {time} comes after {last_time}")
        if value == last_value:
            raise ValueError(f"value {value} repeated at {time}")
        if value == 1:
            rise = time
        elif rise is not None:
            result.append((rise, time))
            rise = None
        last_time, last_value = time, value
    if rise is not None:
        result.append((rise, None))
    return result


def edges(record, value):
    """Times at which the record changes to value, the starting value excluded."""
    pulses(record)
    return [time for time, level in record[1:] if level == value]


def overlaps(first, second):
    """Intervals (start, end) in which a pulse of first and a pulse of second are both high.

    A pulse that ends as the other begins gives an interval of zero length, which counts: in
    gates the two edges become an overlap of a gate delay. end is None when both are still high
    at the end of the recording.
    """
    result = []
    for rise_a, fall_a in first:
        for rise_b, fall_b in second:
            start = max(rise_a, rise_b)
            ends = [fall for fall in (fall_a, fall_b) if fall is not None]
            end = min(ends) if ends else None
            if end is None or start <= end:
                result.append((start, end))
    return sorted(result, key=lambda interval: interval[0])


def sequence(named):
    """Every pulse of the named pulse lists as (name, rise, fall), in order of rise; fall is None
    for a pulse still high at the end."""
    merged = [(rise, name, fall) for name, pulse_list in named.items() for rise, fall in pulse_list]
    return [(name, rise, fall) for rise, name, fall in sorted(merged, key=lambda pulse: pulse[:2])]


def gaps(named):
    """Time from each pulse's fall to the next pulse's rise, over every named pulse list; a
    pulse still high at the end is counted by its rise."""
    order = sequence(named)
    return [following[1] - current[2] for current, following in zip(order, order[1:])
            if current[2] is not None]


def alternates(named):
    """True when no name has two pulses in a row."""
    order = sequence(named)
    return all(current[0] != following[0] for current, following in zip(order, order[1:]))


def intervals(times):
    """Differences between consecutive times."""
    return [later - earlier for earlier, later in zip(times, times[1:])]


def smallest(values):
    """The least value, inf for none."""
    return min(values, default=math.inf)


def frame_at(ph1, ph2, start, half):
    """True when a frame starts at `start`: PH1 alone high in half-periods 0 to 2, PH2 alone in
    4 to 6, and PH1 rising again at half-period 8."""
    end = start + 8 * half
    order = sequence({"ph1": ph1, "ph2": ph2})
    held = [pulse for pulse in order if pulse[1] < start and (pulse[2] is None or pulse[2] > start)]
    within = [pulse for pulse in order if start <= pulse[1] <= end]
    expected = [("ph1", start, start + 3 * half), ("ph2", start + 4 * half, start + 7 * half)]
    return not held and within[:2] == expected and len(within) >= 3 and within[2][:2] == ("ph1", end)


def first_among(times, among, after):
    """The first of `times` strictly after `after` that is also in `among`, or None."""
    chosen = set(among)
    return next((time for time in times if time > after and time in chosen), None)


def nth_after(times, start, count):
    """The count-th time strictly after start, or None when there are fewer."""
    later = [time for time in times if time > start]
    return later[count - 1] if len(later) >= count else None
