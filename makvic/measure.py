import math
import re

import numpy


class MeasureError(Exception):
    pass


NUMBER = re.compile(r"[-+]?[0-9]\.([0-9]+)[eE][-+]([0-9]+)")


# WAVEFORMS

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no waveform in it")
    names = lines[0]
    digits = None
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        # ngspice prints every number with the same mantissa, so a line cut short shows as a shorter one.
        for field in fields:
            match = NUMBER.fullmatch(field)
            if not match:
                raise MeasureError(f"{path}:{number}: not a number in '{' '.join(fields)}'")
            shape = (len(match.group(1)), len(match.group(2)))
            digits = digits or shape
            if shape != digits:
                raise MeasureError(f"{path}:{number}: '{field}' is cut short")
        rows.append([float(field) for field in fields])
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{path}: time does not advance")
    return {name: data[:, index] for index, name in enumerate(names)}


# CROSSINGS

def crossings(time, value, threshold, edge):
    """Interpolated times at which value crosses threshold, edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge '{edge}'")
    above = value > threshold
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edges(time, value, threshold, shortest=0.0):
    """Rising and falling crossings with every pulse shorter than shortest removed, as a receiver sees them."""
    rises = crossings(time, value, threshold, "rise")
    falls = crossings(time, value, threshold, "fall")
    merged = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    kept = []
    for moment, rising in merged:
        if kept and moment - kept[-1][0] < shortest:
            kept.pop()
            continue
        if kept and kept[-1][1] == rising:
            continue
        kept.append((moment, rising))
    return (numpy.array([t for t, rising in kept if rising]),
            numpy.array([t for t, rising in kept if not rising]))


def periods(time, value, threshold, least=2, shortest=0.0):
    """Rising and falling crossings of a record that holds at least least whole periods.

    The output must keep toggling to the end of the record: a last edge more than one mean
    period before the end means that it stopped.
    """
    rises, falls = edges(time, value, threshold, shortest)
    last = max(rises[-1] if len(rises) else -numpy.inf, falls[-1] if len(falls) else -numpy.inf)
    if len(rises) < least + 1:
        raise MeasureError(f"{len(rises) - 1 if len(rises) else 0} whole periods, {least} needed")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if time[-1] - last > period:
        raise MeasureError(f"the output stops at {last:.4g} s, {time[-1] - last:.3g} s before the end of the record")
    return rises, falls


def settled(rises, tolerance, least=4, least_time=0.5e-6):
    """Rising crossings from the earliest one after which every whole period lies within tolerance of their mean.

    The tail must hold at least half the whole periods of the record, so that it cannot shrink
    onto the crest of a slow ring.
    """
    least = max(least, len(rises) // 2)
    for first in range(len(rises) - least):
        tail = rises[first:]
        if tail[-1] - tail[0] < least_time:
            break
        spans = numpy.diff(tail)
        if numpy.max(numpy.abs(spans / numpy.mean(spans) - 1)) <= tolerance:
            return tail
    spans = numpy.diff(rises[-(least + 1):]) if len(rises) > least else numpy.array([])
    spread = 100 * numpy.max(numpy.abs(spans / numpy.mean(spans) - 1)) if len(spans) else float("nan")
    raise MeasureError(f"not settled: no {least} or more whole periods over {least_time:.3g} s at the end lie within "
                       f"{100 * tolerance:g}% of their mean (last {least} periods spread {spread:.3f}%)")


def settled_frequency(time, value, threshold, tolerance, least=4, least_time=0.5e-6, shortest=0.0):
    """Mean frequency and duty over the settled whole periods at the end of the record."""
    rises, falls = periods(time, value, threshold, least, shortest)
    tail = settled(rises, tolerance, least, least_time)
    return (len(tail) - 1) / (tail[-1] - tail[0]), high_share(tail, falls), tail


def high_share(rises, falls):
    """Share of the whole periods between the rising crossings spent above threshold."""
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling crossings in the period from {begin:.4g} s")
        high += inside[0] - begin
    return high / (rises[-1] - rises[0])


# LINEARITY

def line_fit(x, y):
    """Least-squares slope and intercept."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("a line fit needs at least three points")
    slope, intercept = numpy.polyfit(x, y, 1)
    return slope, intercept


def linearity_error_pct(x, y):
    """Largest residual against the best-fit line, in percent of the fitted value at the largest input."""
    slope, intercept = line_fit(x, y)
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    full_scale = slope * x.max() + intercept
    if full_scale <= 0:
        raise MeasureError("the fitted full scale is not positive")
    return 100.0 * numpy.max(numpy.abs(y - (slope * x + intercept))) / full_scale


# WORST CASE

def worst(values, minimum=None, maximum=None):
    """Name and value of the entry with the least margin to its bounds."""
    if not values:
        raise MeasureError("no values to take the worst of")
    if minimum is None and maximum is None:
        raise MeasureError("a worst case needs a bound")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name}: no finite value")

    def margin(value):
        margins = []
        if minimum is not None:
            margins.append(value - minimum)
        if maximum is not None:
            margins.append(maximum - value)
        return min(margins)

    name = min(values, key=lambda key: margin(values[key]))
    return name, values[name]
