import pathlib

import numpy
import pytest

from makvic.measure import (MeasureError, crossings, line_fit, linearity_error_pct, read_table,
                            settled_frequency, worst)

CASES = pathlib.Path(__file__).parent / "cases"


def square(f, high_share=0.5, periods=12, edge=1e-9, points=40, delay=0.0):
    """Trapezoid wave from 0 to 1.2 V, rising first at delay + edge/2."""
    period = 1 / f
    times, values = [0.0], [0.0]
    for k in range(periods):
        start = delay + k * period
        for t, v in ((start, 0.0), (start + edge, 1.2), (start + high_share * period, 1.2),
                     (start + high_share * period + edge, 0.0)):
            if t > times[-1]:
                times.append(t)
                values.append(v)
    times.append(delay + periods * period)
    values.append(0.0)
    time = numpy.linspace(0, times[-1], points * periods * 10)
    return time, numpy.interp(time, times, values)


# CROSSINGS AND FREQUENCY

def test_frequency_of_known_square():
    time, value = square(5e6)
    assert settled_frequency(time, value, 0.6, 0.001)[0] == pytest.approx(5e6, rel=1e-3)


def test_frequency_counts_periods_not_edges():
    time, value = square(2e6, high_share=0.3)
    f = settled_frequency(time, value, 0.6, 0.001)[0]
    assert f == pytest.approx(2e6, rel=1e-3)
    assert abs(f - 4e6) > 1e6


def test_rising_and_falling_crossings_differ():
    time, value = square(1e6, high_share=0.25, delay=100e-9, edge=10e-9)
    rises = crossings(time, value, 0.6, "rise")
    falls = crossings(time, value, 0.6, "fall")
    assert rises[0] == pytest.approx(105e-9, abs=1e-10)
    assert falls[0] == pytest.approx(355e-9, abs=1e-10)


def test_duty_is_share_of_high_time():
    time, value = square(1e6, high_share=0.3)
    assert settled_frequency(time, value, 0.6, 0.001)[1] == pytest.approx(0.3, abs=1e-3)


def wave(spans, start=0.1e-6):
    """Square wave, high for the first half of each period in spans, with 0.2 ns edges."""
    rises = start + numpy.concatenate([[0.0], numpy.cumsum(spans)])
    corners = []
    for begin, span in zip(rises[:-1], spans):
        corners += [(begin, 0.0), (begin + 0.2e-9, 1.2), (begin + span / 2, 1.2), (begin + span / 2 + 0.2e-9, 0.0)]
    corners += [(rises[-1], 0.0), (rises[-1] + 0.2e-9, 1.2), (rises[-1] + 20e-9, 1.2)]
    time = numpy.array([0.0] + [t for t, _ in corners])
    value = numpy.array([0.0] + [v for _, v in corners])
    return time, value


def test_settled_tail_after_start_transient():
    spans = numpy.concatenate([[120e-9, 116e-9, 114e-9], numpy.full(8, 113.5e-9)])
    f, share, tail = settled_frequency(*wave(spans), 0.6, 0.001)
    assert f == pytest.approx(1 / 113.5e-9, rel=1e-6)
    assert share == pytest.approx(0.5, abs=1e-3)
    assert len(tail) == 9


def test_slow_start_is_not_counted():
    spans = numpy.concatenate([numpy.full(3, 2e-6), numpy.full(6, 1e-6)])
    f, _, _ = settled_frequency(*wave(spans), 0.6, 0.001)
    assert f == pytest.approx(1e6, rel=1e-6)


def test_ringing_record_is_not_settled():
    start = numpy.arange(20) * 113.5e-9
    spans = 113.5e-9 * (1 + 0.0025 * numpy.sin(2 * numpy.pi * start / 1.6e-6))
    with pytest.raises(MeasureError, match="not settled"):
        settled_frequency(*wave(spans), 0.6, 0.001)


def test_drifting_record_is_not_settled():
    spans = 1e-6 * 0.998 ** numpy.arange(8)
    with pytest.raises(MeasureError, match="not settled"):
        settled_frequency(*wave(spans), 0.6, 0.001)


def test_settled_tail_needs_half_a_microsecond():
    spans = numpy.concatenate([[150e-9, 140e-9], numpy.full(4, 100e-9)])
    with pytest.raises(MeasureError, match="not settled"):
        settled_frequency(*wave(spans), 0.6, 0.001)


def test_flat_signal_has_no_frequency():
    time = numpy.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        settled_frequency(time, numpy.zeros(100), 0.6, 0.001)


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        crossings(numpy.arange(3.0), numpy.arange(3.0), 1.0, "both")


# LINEARITY

def test_line_fit_slope_and_sign():
    x = [0.1, 0.4, 0.9]
    assert line_fit(x, [2 * v + 1 for v in x]) == pytest.approx((2, 1))
    assert line_fit(x, [-3 * v + 5 for v in x]) == pytest.approx((-3, 5))


def test_linearity_of_straight_line_is_zero():
    x = numpy.linspace(0.05, 0.9, 8)
    assert linearity_error_pct(x, 10e6 * x + 3e3) == pytest.approx(0, abs=1e-9)


def test_linearity_of_known_bow():
    x = numpy.array([0.0, 0.5, 1.0])
    y = numpy.array([0.0, 6.0, 10.0])
    # Fit is y = 10 x + 1/3, residuals -1/3, 2/3, -1/3, full scale 31/3.
    assert linearity_error_pct(x, y) == pytest.approx(100 * (2 / 3) / (31 / 3), rel=1e-9)


def test_linearity_needs_three_points():
    with pytest.raises(MeasureError):
        linearity_error_pct([0.1, 0.9], [1.0, 9.0])


# WORST CASE

def test_worst_of_upper_bound_in_both_orders():
    assert worst({"tt": 0.4, "ss_cold": 0.7}, maximum=1.0) == ("ss_cold", 0.7)
    assert worst({"ss_cold": 0.7, "tt": 0.4}, maximum=1.0) == ("ss_cold", 0.7)


def test_worst_of_lower_bound_in_both_orders():
    assert worst({"tt": 60.0, "ff_hot": 48.0}, minimum=45) == ("ff_hot", 48.0)
    assert worst({"ff_hot": 48.0, "tt": 60.0}, minimum=45) == ("ff_hot", 48.0)


def test_worst_of_window_takes_least_margin():
    values = {"tt": 9.8, "ss_cold": 8.0, "ff_hot": 12.2}
    assert worst(values, minimum=7.5, maximum=12.5) == ("ff_hot", 12.2)
    assert worst(dict(reversed(list(values.items()))), minimum=7.5, maximum=12.5) == ("ff_hot", 12.2)


def test_worst_refuses_missing_values():
    with pytest.raises(MeasureError):
        worst({}, maximum=1)
    with pytest.raises(MeasureError):
        worst({"tt": float("nan")}, maximum=1)
    with pytest.raises(MeasureError):
        worst({"tt": 1.0})


# READING

def test_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(f"{CASES}/no_such_file.dat")


def test_empty_file_fails():
    with pytest.raises(MeasureError, match="no waveform"):
        read_table(f"{CASES}/fout_empty.dat")


def test_garbled_number_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_table(f"{CASES}/fout_garbled.dat")


def test_short_line_fails():
    with pytest.raises(MeasureError, match="fields"):
        read_table(f"{CASES}/fout_short_line.dat")


def test_equal_time_stamps_are_accepted():
    table = read_table(CASES / "fout_equal_stamps.dat")
    assert list(table["time"][1:3]) == [1e-9, 1e-9]


def test_time_running_backwards_fails():
    with pytest.raises(MeasureError, match="backwards"):
        read_table(CASES / "fout_backwards.dat")


def test_last_line_cut_short_fails():
    # the last value 1.2000000000e-01 cut to 1.2000000000e-0 would add a false rising edge
    with pytest.raises(MeasureError, match="cut short"):
        read_table(CASES / "fout_cut_short.dat")
