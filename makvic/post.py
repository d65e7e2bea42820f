import glob
import os
import re
import sys

import numpy

from makvic.measure import MeasureError, crossings, edges, line_fit, linearity_error_pct, read_table, settled_frequency

# SETTLED RECORDS
# The frequency decks start from the operating point, and count the whole periods at the end of
# the record that lie within this share of their mean.
SETTLED_TOLERANCE = 0.001
FULL_SCALE = 0.9
VALID_TOLERANCE = 0.02
SETTLED_DRIFT = 0.005

# TRIM STEPS
TRIM_CODES = (16, 31, 0)
# A code read off the pins for less than this is a moment inside a step, not a code.
TRIM_GLITCH = 50e-9

# COUNTING FLIP-FLOP
COUNTER = "sg13g2_dfrbp_1"
LIBERTY = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}

# BENCH INPUTS
CASES = {
    "channel": [0.5],
    "lowend": [0.05],
    "midcode": [0.1, 0.9],
    "linearity": [0.05, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9],
    "vcm": [0.45, 0.6, 0.75],
    "startup": [0.05, 0.5, 0.9],
    "power": [0.9],
}


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise MeasureError("SIGNOFF_VDD is not set") from None
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: '{os.environ['SIGNOFF_VDD']}'") from None


def case_files(folder, stem, expected):
    """The files STEM_VALUE.dat of a run, which must be exactly the expected cases."""
    found = {}
    for path in glob.glob(os.path.join(folder, f"{stem}_*.dat")):
        match = re.fullmatch(rf"{stem}_([0-9.]+)\.dat", os.path.basename(path))
        if not match:
            raise MeasureError(f"{path}: not a case file")
        found[round(float(match.group(1)), 6)] = path
    wanted = [round(value, 6) for value in expected]
    missing = [value for value in wanted if value not in found]
    if missing:
        raise MeasureError(f"no {stem} file for {', '.join(str(value) for value in missing)} in {folder}")
    extra = [value for value in found if value not in wanted]
    if extra:
        raise MeasureError(f"unexpected {stem} file for {', '.join(str(value) for value in extra)}")
    return {value: found[value] for value in wanted}


def constraint(text, cell, pin, kind, direction):
    """First entry (fastest slews) of one setup or hold table of a Liberty cell pin, in ns."""
    start = re.search(rf"cell\s*\(\s*\"?{cell}\"?\s*\)", text)
    if not start:
        raise MeasureError(f"no cell {cell} in the Liberty file")
    end = re.search(r"\n\s*cell\s*\(", text[start.end():])
    body = text[start.end():start.end() + end.start() if end else len(text)]
    pin_start = re.search(rf"pin\s*\(\s*\"?{pin}\"?\s*\)", body)
    if not pin_start:
        raise MeasureError(f"no pin {pin} in {cell}")
    pin_body = body[pin_start.end():]
    next_pin = re.search(r"\n\s*pin\s*\(", pin_body)
    pin_body = pin_body[:next_pin.start()] if next_pin else pin_body
    for timing in re.split(r"timing\s*\(\s*\)", pin_body)[1:]:
        if re.search(rf"timing_type\s*:\s*{kind}\s*;", timing):
            table = re.search(rf"{direction}_constraint\s*\([^)]*\)\s*{{.*?values\s*\(\s*\\?\s*\"\s*([-0-9.eE+]+)", timing, re.S)
            if not table:
                raise MeasureError(f"{cell} {pin}: no {direction} table for {kind}")
            return float(table.group(1))
    raise MeasureError(f"{cell} {pin}: no {kind} timing")


def shortest_pulse(text, cell=COUNTER):
    """Narrowest pulse that the flip-flop's D input can capture, setup plus hold of each level, in s."""
    high = constraint(text, cell, "D", "setup_rising", "rise") + constraint(text, cell, "D", "hold_rising", "fall")
    low = constraint(text, cell, "D", "setup_rising", "fall") + constraint(text, cell, "D", "hold_rising", "rise")
    width = max(high, low)
    if width <= 0:
        raise MeasureError(f"{cell}: setup plus hold of {width} ns is no pulse width")
    return 1e-9 * width


def counter_pulse():
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in LIBERTY:
        raise MeasureError(f"no Liberty corner for process '{process}'")
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                        f"sg13g2_stdcell_{LIBERTY[process]}.lib")
    try:
        with open(path) as handle:
            return shortest_pulse(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def case_frequency(path, threshold, shortest):
    table = read_table(path)
    if "v(fout)" not in table:
        raise MeasureError(f"{path}: no v(fout) column")
    try:
        f, share, tail = settled_frequency(table["time"], table["v(fout)"], threshold, SETTLED_TOLERANCE, shortest=shortest)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return f, share, tail[0]


def frequencies(folder, bench):
    threshold = supply() / 2
    shortest = counter_pulse()
    result = {}
    for value, path in case_files(folder, "fout", CASES[bench]).items():
        result[value] = case_frequency(path, threshold, shortest)
    return result


def label(value):
    return f"{value:g}".replace(".", "p")


# BENCHES

def channel(folder):
    (f, d, _), = frequencies(folder, "channel").values()
    return {"f_mhz": f / 1e6, "duty_pct": 100 * d}


def lowend(folder):
    (f, d, _), = frequencies(folder, "lowend").values()
    return {"f_mhz": f / 1e6, "duty_pct": 100 * d}


def midcode(folder):
    result = frequencies(folder, "midcode")
    low, high = result[0.1][0], result[0.9][0]
    slope = (high - low) / (0.9 - 0.1)
    return {
        "sensitivity_mhz_per_v": slope / 1e6,
        "offset_khz": (low - slope * 0.1) / 1e3,
        "f_0p1_mhz": low / 1e6,
        "f_0p9_mhz": high / 1e6,
    }


def linearity(folder):
    result = frequencies(folder, "linearity")
    inputs = sorted(result)
    values = [result[value][0] for value in inputs]
    slope, intercept = line_fit(inputs, values)
    figures = {
        "error_pct_fs": linearity_error_pct(inputs, values),
        "slope_mhz_per_v": slope / 1e6,
        "intercept_khz": intercept / 1e3,
        "duty_min_pct": 100 * min(result[value][1] for value in inputs),
        "duty_max_pct": 100 * max(result[value][1] for value in inputs),
    }
    for value in inputs:
        figures[f"f_{label(value)}_mhz"] = result[value][0] / 1e6
    figures.update(ramp_minimum(os.path.join(folder, f"ramp_{FULL_SCALE:g}.dat"), result[FULL_SCALE][2]))
    return figures


def ramp_minimum(path, start):
    """Drain voltages of T4C (the ramp) and T4 at the lowest point of the settled ramp."""
    table = read_table(path)
    for name in ("ramp", "drain4"):
        if name not in table:
            raise MeasureError(f"{path}: no {name} column")
    settled = table["time"] >= start
    if not numpy.any(settled):
        raise MeasureError(f"{path}: nothing after {start} s")
    ramp = table["ramp"][settled]
    lowest = numpy.argmin(ramp)
    return {"t4c_drain_min_v": ramp[lowest], "t4_drain_min_v": table["drain4"][settled][lowest]}


def vcm(folder):
    result = frequencies(folder, "vcm")
    centre = result[0.6][0]
    values = [result[value][0] for value in result]
    figures = {"change_pct": 100 * (max(values) - min(values)) / centre}
    for value in result:
        figures[f"f_vcm_{label(value)}_mhz"] = result[value][0] / 1e6
    return figures


def first_valid_edge(time, fout, enable, threshold, shortest=0.0):
    """Time from enable to the first edge from which every half-period lies within tolerance of the settled ones."""
    start = crossings(time, enable, threshold, "rise")
    if len(start) == 0:
        raise MeasureError("enable never rises")
    rises, falls = edges(time, fout, threshold, shortest)
    moments = numpy.sort(numpy.concatenate([rises, falls]))
    moments = moments[moments > start[0]]
    rising = numpy.isin(moments, rises)
    if len(moments) < 9:
        raise MeasureError(f"{len(moments)} edges after enable, 9 needed to judge start-up")
    halves = numpy.diff(moments)
    if time[-1] - moments[-1] > 2 * numpy.mean(halves[-4:]):
        raise MeasureError(f"the output stops at {moments[-1]:.4g} s, {time[-1] - moments[-1]:.3g} s before the end of the record")
    # The last periods are the settled reference, so they must agree with the two before them.
    drift = numpy.mean(halves[-4:]) / numpy.mean(halves[-8:-4]) - 1
    if abs(drift) > SETTLED_DRIFT:
        raise MeasureError(f"the output is still settling at the end of the record, its last two periods differ by {100 * drift:.2f}% from the two before")
    settled_high = numpy.mean(halves[-4:][rising[-5:-1]])
    settled_low = numpy.mean(halves[-4:][~rising[-5:-1]])
    target = numpy.where(rising[:-1], settled_high, settled_low)
    good = numpy.abs(halves / target - 1) <= VALID_TOLERANCE
    for index in range(len(halves)):
        if numpy.all(good[index:]):
            return moments[index] - start[0]
    raise MeasureError("no half-period is settled")


def startup(folder):
    threshold = supply() / 2
    shortest = counter_pulse()
    figures = {}
    for value, path in case_files(folder, "fout", CASES["startup"]).items():
        table = read_table(path)
        for name in ("v(fout)", "v(en)"):
            if name not in table:
                raise MeasureError(f"{path}: no {name} column")
        figures[f"t_valid_{label(value)}_us"] = 1e6 * first_valid_edge(table["time"], table["v(fout)"], table["v(en)"], threshold, shortest)
    figures["t_valid_us"] = max(figures.values())
    return figures


def code_segments(table, threshold):
    """Spans of one trim code read off the trim pins, as (code, first sample, last sample)."""
    for bit in range(5):
        if f"v(trim{bit})" not in table:
            raise MeasureError(f"no v(trim{bit}) column")
    code = sum((table[f"v(trim{bit})"] > threshold).astype(int) << bit for bit in range(5))
    bounds = numpy.concatenate([[0], numpy.nonzero(numpy.diff(code))[0] + 1, [len(code)]])
    time = table["time"]
    spans = []
    for first, end in zip(bounds[:-1], bounds[1:]):
        last = end - 1
        if time[last] - time[first] < TRIM_GLITCH:
            continue
        if spans and spans[-1][0] == code[first]:
            spans[-1] = (spans[-1][0], spans[-1][1], last)
        else:
            spans.append((int(code[first]), first, last))
    return spans


def trim(folder):
    threshold = supply() / 2
    shortest = counter_pulse()
    path = os.path.join(folder, "fout_steps.dat")
    table = read_table(path)
    if "v(fout)" not in table:
        raise MeasureError(f"{path}: no v(fout) column")
    try:
        spans = code_segments(table, threshold)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    codes = tuple(code for code, _, _ in spans)
    if codes != TRIM_CODES:
        raise MeasureError(f"{path}: trim codes {', '.join(map(str, codes))} where the bench steps {', '.join(map(str, TRIM_CODES))}")
    f = {}
    for code, first, last in spans:
        cut = slice(first, last + 1)
        try:
            f[code], _, _ = settled_frequency(table["time"][cut], table["v(fout)"][cut], threshold, SETTLED_TOLERANCE, shortest=shortest)
        except MeasureError as error:
            raise MeasureError(f"{path}: code {code}: {error}") from None
    up = 100 * (f[0] / f[16] - 1)
    down = 100 * (1 - f[31] / f[16])
    figures = {f"f_code{code}_mhz": f[code] / 1e6 for code in TRIM_CODES}
    figures.update({"gain_span_up_pct": up, "gain_span_down_pct": down, "span_pct": min(up, down)})
    return figures


def power(folder):
    threshold = supply() / 2
    path = os.path.join(folder, "power.dat")
    table = read_table(path)
    time = table["time"]
    try:
        _, _, rises = settled_frequency(time, table["v(fout)"], threshold, SETTLED_TOLERANCE, shortest=counter_pulse())
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    window = (time >= rises[0]) & (time <= rises[-1])
    sources = [name[3:-1] for name in table if name.startswith("i(v") and name.endswith(")")]
    if "vdd" not in sources:
        raise MeasureError(f"{path}: no supply current i(vvdd)")
    total = numpy.zeros(numpy.count_nonzero(window))
    for node in sources:
        if f"v({node})" not in table:
            raise MeasureError(f"{path}: current of v{node} without the voltage v({node})")
        total -= table[f"v({node})"][window] * table[f"i(v{node})"][window]
    average = numpy.trapezoid(total, time[window]) / (time[window][-1] - time[window][0])
    return {"p_mw": 1e3 * average, "supply_ua": -1e6 * numpy.trapezoid(table["i(vvdd)"][window], time[window]) / (time[window][-1] - time[window][0])}


BENCHES = {
    "channel": channel,
    "lowend": lowend,
    "midcode": midcode,
    "linearity": linearity,
    "vcm": vcm,
    "startup": startup,
    "power": power,
    "trim": trim,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m makvic.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
