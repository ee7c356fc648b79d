"""Waveform measurements"""


class MeasureError(ValueError):
    pass


def _check(time, values):
    if not time or len(time) != len(values):
        raise MeasureError(f"a waveform of {len(time)} times and {len(values)} values")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("waveform times go backwards")


def crossing(time, values, level, edge, after=0.0):
    """First time after `after` at which values cross level upward (edge 'rise') or downward ('fall')."""
    _check(time, values)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    sign = 1 if edge == "rise" else -1
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        below, above = sign * (values[index - 1] - level), sign * (values[index] - level)
        if below < 0 <= above:
            share = below / (below - above)
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if found >= after:
                return found
    raise MeasureError(f"no {edge} through {level:.4g} after {after:.4g} s")


def slew(time, values, low, high, edge, after=0.0, derate=1.0):
    """Time between the low and high crossings of one edge, times the library's slew derating."""
    if high <= low:
        raise MeasureError("the upper slew level is not above the lower")
    if edge == "rise":
        start = crossing(time, values, low, "rise", after)
        end = crossing(time, values, high, "rise", start)
    else:
        start = crossing(time, values, high, "fall", after)
        end = crossing(time, values, low, "fall", start)
    return (end - start) * derate


def value_at(time, values, at):
    """Linear interpolation at one time inside the waveform."""
    _check(time, values)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the waveform, {time[0]:.4g} to {time[-1]:.4g} s")
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (at - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def integral(time, values, start, end):
    """Trapezoidal integral of values from start to end."""
    _check(time, values)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"{start:.4g} to {end:.4g} s is not inside the waveform")
    total, previous_time, previous_value = 0.0, start, value_at(time, values, start)
    for index in range(len(time)):
        if start < time[index] < end:
            total += (time[index] - previous_time) * (values[index] + previous_value) / 2
            previous_time, previous_value = time[index], values[index]
    last = value_at(time, values, end)
    return total + (end - previous_time) * (last + previous_value) / 2


def extreme_excursion(time, values, rail, start, end):
    """Largest distance from rail reached between start and end."""
    _check(time, values)
    inside = [abs(value - rail) for moment, value in zip(time, values) if start <= moment <= end]
    inside += [abs(value_at(time, values, start) - rail), abs(value_at(time, values, end) - rail)]
    return max(inside)
