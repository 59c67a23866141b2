from bisect import bisect_left


class MeasureError(Exception):
    pass


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"time {time:.4g} s is outside the waveform")
    high = bisect_left(times, time)
    if times[high] == time or high == 0:
        return values[high]
    low = high - 1
    return values[low] + (time - times[low]) / (times[high] - times[low]) * (values[high] - values[low])


def crossing(times, values, level, rising, start, end):
    """The last time in [start, end] at which the waveform crosses level in the given direction."""
    found = None
    for index in range(max(bisect_left(times, start), 1), len(times)):
        if times[index - 1] > end:
            break
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            time = times[index - 1] + before / (before - after) * (times[index] - times[index - 1])
            if start <= time <= end:
                found = time
    if found is None:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                           f"between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
    return found


def integral(times, values, start, end):
    """Trapezoidal integral over [start, end], the ends interpolated."""
    if start >= end:
        raise MeasureError("empty interval")
    points = [(start, value_at(times, values, start))]
    index = bisect_left(times, start)
    while index < len(times) and times[index] < end:
        if times[index] > start:
            points.append((times[index], values[index]))
        index += 1
    points.append((end, value_at(times, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def slowest(delays):
    """Index of the greatest delay; a tie keeps the first."""
    if not delays:
        raise MeasureError("no side state to pick from")
    best = None
    for index, delay in enumerate(delays):
        if delay is None or delay != delay:
            raise MeasureError(f"no delay for side state {index}")
        if best is None or delay > delays[best]:
            best = index
    return best


def greatest(values):
    """The greatest of several side states' values."""
    if not values or any(value is None or value != value for value in values):
        raise MeasureError("a side state has no value")
    return max(values)
