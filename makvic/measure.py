import math

import numpy


class MeasureError(Exception):
    pass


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
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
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


def frequency(time, value, threshold, start=0.0, skip=2, least=2):
    """Mean frequency over whole periods between rising crossings after start, the first skip periods dropped."""
    rises = crossings(time, value, threshold, "rise")
    rises = rises[rises >= start]
    rises = rises[skip:]
    if len(rises) < least + 1:
        raise MeasureError(f"{len(rises) - 1 if len(rises) else 0} whole periods after start, {least} needed")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(time, value, threshold, start=0.0, skip=2):
    """Share of each whole period spent above threshold, averaged like frequency."""
    rises = crossings(time, value, threshold, "rise")
    falls = crossings(time, value, threshold, "fall")
    rises = rises[rises >= start][skip:]
    if len(rises) < 2:
        raise MeasureError("no whole period for the duty cycle")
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
