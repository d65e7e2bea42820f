import pathlib

import numpy
import pytest

from makvic import post
from makvic.measure import MeasureError
from tests.test_measure import square

CASES = pathlib.Path(__file__).parent / "cases"


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def oscillation(f, stop=6e-6):
    time, value = square(f, periods=int(stop * f) + 1, edge=0.5e-9, points=200)
    return time, value


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(post, "counter_pulse", lambda: 80e-12)
    return tmp_path


def test_channel_frequency(run, capsys):
    time, fout = oscillation(4.9e6)
    write(run / "fout_0.5.dat", {"time": time, "v(fout)": fout})
    assert post.main(["channel"]) == 0
    assert "f_mhz = 4.9" in capsys.readouterr().out


def test_lowend_frequency(run):
    time, fout = oscillation(0.52e6, stop=12e-6)
    write(run / "fout_0.05.dat", {"time": time, "v(fout)": fout})
    assert post.lowend(str(run))["f_mhz"] == pytest.approx(0.52, rel=1e-3)


def test_lowend_needs_its_own_case(run, capsys):
    time, fout = oscillation(4.9e6)
    write(run / "fout_0.5.dat", {"time": time, "v(fout)": fout})
    assert post.main(["lowend"]) == 1
    assert "no fout file for 0.05" in capsys.readouterr().err


def test_midcode_slope_and_offset(run):
    for vd in (0.1, 0.9):
        time, fout = oscillation(10e6 * vd + 0.2e6, stop=6e-6)
        write(run / f"fout_{vd}.dat", {"time": time, "v(fout)": fout})
    figures = post.midcode(str(run))
    assert figures["sensitivity_mhz_per_v"] == pytest.approx(10, rel=2e-3)
    assert figures["offset_khz"] == pytest.approx(200, abs=20)


def test_midcode_swapped_inputs_give_negative_slope(run):
    for vd, f in ((0.1, 9.2e6), (0.9, 1.2e6)):
        time, fout = oscillation(f, stop=6e-6)
        write(run / f"fout_{vd}.dat", {"time": time, "v(fout)": fout})
    assert post.midcode(str(run))["sensitivity_mhz_per_v"] == pytest.approx(-10, rel=2e-3)


def test_missing_case_fails(run, capsys):
    time, fout = oscillation(1e6)
    write(run / "fout_0.1.dat", {"time": time, "v(fout)": fout})
    assert post.main(["midcode"]) == 1
    assert "no fout file for 0.9" in capsys.readouterr().err


def test_garbled_case_fails(run, capsys):
    (run / "fout_0.5.dat").write_text(open(CASES / "fout_garbled.dat").read())
    assert post.main(["channel"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_empty_waveform_fails(run, capsys):
    (run / "fout_0.5.dat").write_text("")
    assert post.main(["channel"]) == 1
    assert "no waveform" in capsys.readouterr().err


def test_missing_supply_fails(run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError):
        post.channel(str(run))


def test_vcm_change(run):
    for vcm, f in ((0.45, 4.95e6), (0.6, 5.0e6), (0.75, 5.02e6)):
        time, fout = oscillation(f)
        write(run / f"fout_{vcm}.dat", {"time": time, "v(fout)": fout})
    assert post.vcm(str(run))["change_pct"] == pytest.approx(100 * 0.07 / 5.0, rel=1e-2)


def test_first_valid_edge_skips_wrong_periods():
    slow_time, slow = square(1e6, periods=3, edge=0.5e-9, points=400, delay=1e-6)
    fast_time, fast = square(5e6, periods=20, edge=0.5e-9, points=400, delay=4e-6)
    time = numpy.concatenate([numpy.linspace(0, 0.99e-6, 50), slow_time[slow_time >= 1e-6], fast_time[fast_time > 4e-6]])
    fout = numpy.concatenate([numpy.zeros(50), slow[slow_time >= 1e-6], fast[fast_time > 4e-6]])
    enable = numpy.where(time > 0.5e-6, 1.2, 0.0)
    assert post.first_valid_edge(time, fout, enable, 0.6) == pytest.approx(4e-6 + 0.25e-9 - 0.5e-6, abs=5e-9)


def test_output_still_settling_at_the_end_fails():
    edges = [1e-6]
    period = 300e-9
    while edges[-1] < 8e-6:
        edges.append(edges[-1] + period / 2)
        period *= 0.995
    time = numpy.sort(numpy.concatenate([[0.0], numpy.array(edges) - 0.1e-9, numpy.array(edges) + 0.1e-9, [edges[-1] + 50e-9]]))
    fout = numpy.zeros_like(time)
    for index, moment in enumerate(edges):
        fout[time > moment] = 1.2 * ((index + 1) % 2)
    enable = numpy.where(time > 0.5e-6, 1.2, 0.0)
    with pytest.raises(MeasureError, match="still settling"):
        post.first_valid_edge(time, fout, enable, 0.6)


def test_power_from_every_source(run):
    time, fout = oscillation(5e6)
    write(run / "power.dat", {
        "time": time, "v(fout)": fout,
        "v(vdd)": numpy.full_like(time, 1.2), "i(vvdd)": numpy.full_like(time, -100e-6),
        "v(vrefs)": numpy.full_like(time, 0.5), "i(vvrefs)": numpy.full_like(time, -5e-6),
    })
    assert post.power(str(run))["p_mw"] == pytest.approx(0.1225, rel=1e-6)


def test_power_needs_voltage_of_each_source(run):
    time, fout = oscillation(5e6)
    write(run / "power.dat", {"time": time, "v(fout)": fout, "v(vdd)": numpy.full_like(time, 1.2),
                              "i(vvdd)": numpy.full_like(time, -1e-4), "i(vvrefs)": numpy.full_like(time, -5e-6)})
    with pytest.raises(MeasureError, match="without the voltage"):
        post.power(str(run))


# COUNTING FLIP-FLOP

def test_pulse_width_from_setup_and_hold():
    text = (CASES / "counter.lib").read_text()
    # high pulse 0.12 + 0.03, low pulse 0.10 - 0.02; the wider one counts
    assert post.shortest_pulse(text, "counter_cell") == pytest.approx(150e-12, rel=1e-9)


def test_pulse_width_of_missing_cell_fails():
    with pytest.raises(MeasureError, match="no cell"):
        post.shortest_pulse((CASES / "counter.lib").read_text(), "other_cell")


def test_pulse_width_of_missing_table_fails():
    text = (CASES / "counter.lib").read_text().replace("hold_rising", "hold_falling")
    with pytest.raises(MeasureError, match="no hold_rising"):
        post.shortest_pulse(text, "counter_cell")


def test_pulse_width_of_kit_flip_flop(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    assert 30e-12 < post.counter_pulse() < 300e-12


def test_unknown_process_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(MeasureError, match="no Liberty corner"):
        post.counter_pulse()


def with_runts(time, fout, moments, width=50e-12, edge=10e-12):
    """Adds a pulse to 1.2 V of the given width at each moment where the signal is low."""
    corners = []
    for moment in moments:
        corners += [(moment, 0.0), (moment + edge, 1.2), (moment + edge + width, 1.2), (moment + 2 * edge + width, 0.0)]
    keep = numpy.ones(len(time), bool)
    for moment in moments:
        keep &= ~((time >= moment) & (time <= moment + 2 * edge + width))
    merged = sorted(list(zip(time[keep], fout[keep])) + corners)
    return numpy.array([t for t, _ in merged]), numpy.array([v for _, v in merged])


def test_runt_is_not_a_period(run):
    time, fout = oscillation(4.9e6)
    period = 1 / 4.9e6
    moments = [(k + 0.75) * period for k in range(12, 28)]
    time, fout = with_runts(time, fout, moments)
    write(run / "fout_0.5.dat", {"time": time, "v(fout)": fout})
    assert post.channel(str(run))["f_mhz"] == pytest.approx(4.9, rel=1e-3)


def test_pulse_wider_than_counter_limit_is_a_period(run, capsys):
    time, fout = oscillation(4.9e6)
    period = 1 / 4.9e6
    moments = [(k + 0.75) * period for k in range(12, 30)]
    time, fout = with_runts(time, fout, moments, width=1e-9)
    write(run / "fout_0.5.dat", {"time": time, "v(fout)": fout})
    # every period from 2.45 us on holds a second one, which the counter sees, so no tail is settled
    assert post.main(["channel"]) == 1
    assert "not settled" in capsys.readouterr().err


def test_output_that_stops_fails(run, capsys):
    time, fout = oscillation(4.9e6, stop=3.3e-6)
    time = numpy.concatenate([time, [4.5e-6]])
    fout = numpy.concatenate([fout, [0.0]])
    write(run / "fout_0.5.dat", {"time": time, "v(fout)": fout})
    assert post.main(["channel"]) == 1
    assert "stops" in capsys.readouterr().err


# TRIM STEPS

def stepped(schedule, step=0.25e-9, drift=0.0):
    """fout and trim pins for (code, length, frequency) segments, each frequency scaled by 1 + drift each period."""
    corners, pins, start = [(0.0, 0.0)], [], 0.0
    level = 0.0
    for code, length, f in schedule:
        moment, period = start + 0.5 / f, 1 / f
        while moment < start + length:
            level = 1.2 - level
            corners += [(moment - 0.1e-9, 1.2 - level), (moment + 0.1e-9, level)]
            moment += period / 2
            period /= 1 + drift
        pins.append((start, code))
        start += length
    time = numpy.arange(0, start, step)
    fout = numpy.interp(time, *zip(*corners))
    code = numpy.zeros(len(time), dtype=int)
    for moment, value in pins:
        code[time >= moment] = value
    columns = {"time": time, "v(fout)": fout}
    columns.update({f"v(trim{bit})": 1.2 * ((code >> bit) & 1) for bit in range(5)})
    return columns


def test_trim_span_from_known_steps(run):
    write(run / "fout_steps.dat", stepped([(16, 5e-6, 7.8e6), (31, 2.5e-6, 5.9e6), (0, 2e-6, 11.7e6)]))
    figures = post.trim(str(run))
    assert figures["f_code16_mhz"] == pytest.approx(7.8, rel=1e-3)
    assert figures["f_code31_mhz"] == pytest.approx(5.9, rel=1e-3)
    assert figures["f_code0_mhz"] == pytest.approx(11.7, rel=1e-3)
    assert figures["gain_span_down_pct"] == pytest.approx(24.36, abs=0.1)
    assert figures["gain_span_up_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["span_pct"] == pytest.approx(24.36, abs=0.1)


def test_trim_span_takes_the_smaller_side_either_way(run):
    write(run / "fout_steps.dat", stepped([(16, 5e-6, 8e6), (31, 2.5e-6, 4e6), (0, 2e-6, 10e6)]))
    assert post.trim(str(run))["span_pct"] == pytest.approx(25.0, abs=0.1)
    write(run / "fout_steps.dat", stepped([(16, 5e-6, 8e6), (31, 2.5e-6, 6.4e6), (0, 2e-6, 16e6)]))
    assert post.trim(str(run))["span_pct"] == pytest.approx(20.0, abs=0.1)


def test_trim_codes_acting_backwards_give_negative_span(run):
    write(run / "fout_steps.dat", stepped([(16, 5e-6, 7.8e6), (31, 2.5e-6, 11.7e6), (0, 2e-6, 5.9e6)]))
    figures = post.trim(str(run))
    assert figures["gain_span_up_pct"] == pytest.approx(-24.36, abs=0.1)
    assert figures["span_pct"] < 0


def test_trim_steps_in_other_order_fail(run, capsys):
    write(run / "fout_steps.dat", stepped([(16, 5e-6, 7.8e6), (0, 2e-6, 11.7e6), (31, 2.5e-6, 5.9e6)]))
    assert post.main(["trim"]) == 1
    assert "trim codes 16, 0, 31" in capsys.readouterr().err


def test_trim_code_still_settling_fails(run, capsys):
    write(run / "fout_steps.dat", stepped([(16, 5e-6, 7.8e6), (31, 2.5e-6, 5.9e6), (0, 2e-6, 11.7e6)], drift=0.002))
    assert post.main(["trim"]) == 1
    assert "not settled" in capsys.readouterr().err


def test_trim_without_pin_column_fails(run, capsys):
    columns = stepped([(16, 5e-6, 7.8e6), (31, 2.5e-6, 5.9e6), (0, 2e-6, 11.7e6)])
    del columns["v(trim3)"]
    write(run / "fout_steps.dat", columns)
    assert post.main(["trim"]) == 1
    assert "no v(trim3) column" in capsys.readouterr().err


def test_trim_garbled_record_fails(run, capsys):
    (run / "fout_steps.dat").write_text(open(CASES / "fout_garbled.dat").read())
    assert post.main(["trim"]) == 1
    assert "not a number" in capsys.readouterr().err
