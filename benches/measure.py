"""Figures computed from measured edge times."""

import math


class MeasureError(ValueError):
    pass


def finite(name, numbers):
    numbers = list(numbers)
    if not numbers:
        raise MeasureError(f"{name}: no values")
    for index, number in enumerate(numbers):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasureError(f"{name}: value {index} is {number!r}")
    return numbers


def steps(values):
    """Differences between neighbouring codes' delays."""
    values = finite("delays", values)
    if len(values) < 2:
        raise MeasureError("a step needs two codes")
    return [later - earlier for earlier, later in zip(values, values[1:])]


def fine_figures(fine_delays):
    """Smallest and largest fine step, and the fine range, from the delays of codes 0 to 63."""
    if len(fine_delays) != 64:
        raise MeasureError(f"the fine sweep has {len(fine_delays)} codes, not 64")
    fine_steps = steps(fine_delays)
    return min(fine_steps), max(fine_steps), fine_delays[-1] - fine_delays[0]


def largest_coarse_step(tap_delays):
    """Largest step between neighbouring taps, from the delays of taps 0 to 7 at fine code 0."""
    if len(tap_delays) != 8:
        raise MeasureError(f"the coarse sweep has {len(tap_delays)} taps, not 8")
    return max(steps(tap_delays))


def total_range(shortest, longest):
    """Delay at the longest code less delay at the shortest; negative means the line runs backwards."""
    shortest, longest = finite("range ends", [shortest, longest])
    return longest - shortest


def mean(values):
    """Mean of measured values, such as the skew over several cycles."""
    values = finite("values", values)
    return sum(values) / len(values)


def cycles(start_time, done_time, period):
    """Whole clock cycles from start to done, rounded up."""
    start_time, done_time, period = finite("cycle times", [start_time, done_time, period])
    if period <= 0 or done_time < start_time:
        raise MeasureError(f"done at {done_time} before start at {start_time}, or period {period}")
    return math.ceil((done_time - start_time) / period - 1e-6)


def root_sum_square(parts):
    """Root sum of squares of independent contributions."""
    return math.sqrt(sum(part * part for part in finite("jitter parts", parts)))
