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

    An interval of zero length, a pulse ending as the other begins, is no overlap. end is None
    when both are still high at the end of the recording.
    """
    result = []
    for rise_a, fall_a in first:
        for rise_b, fall_b in second:
            start = max(rise_a, rise_b)
            ends = [fall for fall in (fall_a, fall_b) if fall is not None]
            end = min(ends) if ends else None
            if end is None or start < end:
                result.append((start, end))
    return sorted(result, key=lambda interval: interval[0])


def sequence(named):
    """Every complete pulse of the named pulse lists as (name, rise, fall), in order of rise."""
    merged = [(rise, fall, name) for name, pulse_list in named.items()
              for rise, fall in pulse_list if fall is not None]
    return [(name, rise, fall) for rise, fall, name in sorted(merged)]


def gaps(named):
    """Time from each pulse's fall to the next pulse's rise, over every named pulse list."""
    order = sequence(named)
    return [following[1] - current[2] for current, following in zip(order, order[1:])]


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


def nth_after(times, start, count):
    """The count-th time strictly after start, or None when there are fewer."""
    later = [time for time in times if time > start]
    return later[count - 1] if len(later) >= count else None
