import numpy
import pytest

from makvic import post
from makvic.measure import MeasureError
from tests.test_measure import square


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
    return tmp_path


def test_channel_frequency(run, capsys):
    time, fout = oscillation(4.9e6)
    write(run / "fout_0.5.dat", {"time": time, "v(fout)": fout})
    assert post.main(["channel"]) == 0
    assert "f_mhz = 4.9" in capsys.readouterr().out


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
    (run / "fout_0.5.dat").write_text(open("tests/cases/fout_garbled.dat").read())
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
