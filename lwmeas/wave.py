"""Waveform files and the edge, threshold and worst-case extraction used by the bench scripts."""

import math
import os


class MeasureError(RuntimeError):
    """A bench file is missing, garbled or does not contain what a figure needs."""


def read_table(path, columns=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    data = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {field!r}") from None
            if math.isnan(value):
                raise MeasureError(f"{path}:{number}: NaN in {name}")
            data[name].append(value)
    for name in columns or []:
        if name not in data:
            raise MeasureError(f"{path}: no column {name!r} (has {', '.join(names)})")
    return data


def crossings(time, value, level, direction, rearm=0.0):
    """Times at which value crosses level, linearly interpolated; direction is 'rise' or 'fall'.

    After a crossing, the next one counts only once value has gone back beyond level by rearm,
    so that a wiggle on the crossing is not counted twice.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    sign = 1 if direction == "rise" else -1
    found = []
    armed = True
    for i in range(1, len(time)):
        before, after = sign * (value[i - 1] - level), sign * (value[i] - level)
        if not armed and after < -rearm:
            armed = True
        if armed and before < 0 <= after:
            share = before / (before - after)
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
            armed = rearm <= 0
    return found


def logic_edges(time, signal, supply, low=0.3, high=0.7, supply_min=0.6):
    """Edges of a logic signal judged against its own supply, with hysteresis.

    The signal is high above high*supply and low below low*supply; samples where the supply is
    under supply_min are not judged. The state starts unknown, so the first defined level is not
    an edge. Returns a list of (time, 'rise' or 'fall').
    """
    edges = []
    state = None
    for t, v, s in zip(time, signal, supply):
        if s < supply_min:
            continue
        if v > high * s:
            level = "high"
        elif v < low * s:
            level = "low"
        else:
            continue
        if state is not None and level != state:
            edges.append((t, "rise" if level == "high" else "fall"))
        state = level
    return edges


def first_at_or_after(times, start):
    """First of times that is not before start, or None."""
    later = [t for t in times if t >= start]
    return min(later) if later else None


def value_at(time, value, when):
    """Value linearly interpolated at time when."""
    if not time or when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} s outside the waveform")
    for i in range(1, len(time)):
        if time[i] >= when:
            span = time[i] - time[i - 1]
            share = 0.0 if span == 0 else (when - time[i - 1]) / span
            return value[i - 1] + share * (value[i] - value[i - 1])
    return value[-1]


def average(time, value, start, stop):
    """Time average of value from start to stop (trapezoidal)."""
    if stop <= start:
        raise MeasureError(f"empty averaging window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"averaging window {start:g} to {stop:g} s outside the waveform")
    points = [(start, value_at(time, value, start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, value_at(time, value, stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def farthest_from(values, target):
    """The value farthest from target (the worst of a set of ratios to 1, say)."""
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=lambda v: abs(v - target))


def phase_margin(frequency, real, imag):
    """Lowest phase margin of a loop gain T (T = -v_return/v_inject, phase near 0 at low frequency).

    The margin is 180 degrees plus the unwrapped phase of T where |T| falls through 1. A loop whose
    gain never falls through 1 from above has no crossover and gets 180. A gain that reaches 1 and
    starts near 180 degrees is positive feedback or a sign error, and fails. Below 1 everywhere the
    starting phase is not judged, because a loop with no gain (the ring with no C_m current reads
    1e-4) shows the phase of its leakage paths. A phase that has led past 180 degrees (a parallel
    path that cancels the loop at low frequency) counts by its distance from 180.
    """
    if len(frequency) < 2:
        raise MeasureError("loop gain has fewer than two points")
    magnitude = [math.hypot(r, i) for r, i in zip(real, imag)]
    phase = [math.degrees(math.atan2(i, r)) for r, i in zip(real, imag)]
    for k in range(1, len(phase)):
        while phase[k] - phase[k - 1] > 180:
            phase[k] -= 360
        while phase[k] - phase[k - 1] < -180:
            phase[k] += 360
    if abs(phase[0]) > 135 and max(magnitude) >= 1:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees: positive feedback or a sign error")
    margins = []
    for k in range(1, len(frequency)):
        if magnitude[k - 1] >= 1 > magnitude[k]:
            a, b = math.log(magnitude[k - 1]), math.log(magnitude[k])
            share = a / (a - b)
            crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
            margins.append(180 + crossing if crossing <= 0 else abs(crossing - 180))
    return min(margins) if margins else 180.0


def print_figures(figures, digits=6):
    """Each figure as a "name = number" line, the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
