"""Start-up figures on waveforms with known answers."""

import math

import numpy as np
import pytest

from latvolt import waveform

RUN = 150e-6


def uneven_time(stop=RUN, count=6000):
    """Sample times that bunch and spread along the run, as a stepping simulator's do."""
    even = np.linspace(0.0, 1.0, count)
    return stop * (even + 0.4 * np.sin(7 * np.pi * even) / (7 * np.pi))


def first_order(final, tau, time):
    return final * (1 - np.exp(-time / tau))


def test_rc_charge_20us():
    print("first-order charge, 2 V, tau 20 us, uneven samples")
    time = uneven_time()
    assert np.all(np.diff(time) > 0)
    figures = waveform.startup_figures(time, first_order(2.0, 20e-6, time), RUN)
    print(f"  settled {figures['settled_v']:.5f} V, t90 {figures['t90_us']:.2f} us")
    assert figures["settled_reason"] is None
    assert figures["settled_v"] == pytest.approx(2.0, rel=1e-3)
    assert figures["t90_us"] == pytest.approx(20 * math.log(10), rel=0.02)


def test_rc_charge_45us_own():
    print("first-order charge, 1 V, tau 45 us, start-up against its own settled value")
    time = uneven_time()
    figures = waveform.startup_figures(time, first_order(1.0, 45e-6, time), RUN)
    print(f"  settled {figures['settled_v']:.5f} V, t90_own {figures['t90_own_us']:.2f} us")
    assert figures["settled_reason"] is None
    assert figures["settled_v"] == pytest.approx(1.0, rel=1e-3)
    assert figures["t90_own_us"] == pytest.approx(103.6, rel=0.02)


def test_floor_never_reached():
    print("first-order charge to 1.2 V never reaches 1.44 V")
    time = uneven_time()
    figures = waveform.startup_figures(time, first_order(1.2, 20e-6, time), RUN)
    print(f"  settled {figures['settled_v']:.4f} V, t90 {figures['t90_us']:.1f} us")
    assert figures["settled_v"] == pytest.approx(1.2, rel=1e-3)
    assert figures["t90_us"] == pytest.approx(150.0)
    assert figures["t90_own_us"] < 150.0


def test_unsettled_gives_run_length():
    print("t90 of an unsettled run is the run length")
    time = uneven_time()
    assert waveform.t90(time, first_order(2.0, 20e-6, time), None, run_length=RUN) == RUN


def test_settled_tolerance_edges():
    print("window means either side of the 0.1 % tolerance")
    value, reason = waveform.settled_value(1.0 - 0.00099, 1.0 - 0.0003, 1.0)
    assert (value, reason) == (1.0, None)
    value, reason = waveform.settled_value(1.0 - 0.00101, 1.0 - 0.0003, 1.0)
    assert reason is None and value != 1.0
    step1, step2 = 0.00071, 0.0003
    ratio = step2 / step1
    assert value == pytest.approx(1.0 + step2 * ratio / (1 - ratio))


def test_ratio_edges():
    print("step ratio either side of 0.9")
    value, reason = waveform.settled_value(1.0 - 0.003798, 1.0 - 0.001798, 1.0)
    assert reason is None
    assert value == pytest.approx(1.0 + 0.001798 * 0.899 / 0.101, rel=1e-6)
    value, reason = waveform.settled_value(1.0 - 0.003802, 1.0 - 0.001802, 1.0)
    print(f"  refused: {reason}")
    assert value is None and "ratio" in reason


def test_reach_edges():
    print("limit either side of 5 % beyond m3")
    value, reason = waveform.settled_value(1.0 - 0.0499 - 0.0998, 1.0 - 0.0499, 1.0)
    assert reason is None and value == pytest.approx(1.0499)
    value, reason = waveform.settled_value(1.0 - 0.0501 - 0.1002, 1.0 - 0.0501, 1.0)
    print(f"  refused: {reason}")
    assert value is None and "beyond" in reason


def test_steps_change_sign():
    print("steps that change sign")
    value, reason = waveform.settled_value(1.0, 1.01, 1.005)
    print(f"  refused: {reason}")
    assert value is None and "sign" in reason


def test_steps_grow():
    print("steps that grow")
    value, reason = waveform.settled_value(1.0, 1.001, 1.003)
    print(f"  refused: {reason}")
    assert value is None and "grow" in reason


def test_square_current_ripple():
    print("square-wave current into a capacitor, uneven samples")
    current, period, capacitance = 2e-6, 100e-9, 10e-12
    time = uneven_time(stop=20 * period, count=8000)

    # Integrate +I then -I over each half period by the trapezoid rule
    drive = np.where((time % period) < period / 2, current, -current)
    charge = np.concatenate(([0.0], np.cumsum((drive[1:] + drive[:-1]) / 2 * np.diff(time))))
    voltage = 1.0 + charge / capacitance
    ripple = waveform.peak_to_peak(time, voltage, 10 * period, 20 * period)
    expected = current * period / 2 / capacitance
    print(f"  ripple {ripple * 1e3:.3f} mV, hand answer {expected * 1e3:.3f} mV")
    assert ripple == pytest.approx(expected, rel=0.02)


def test_window_mean_uneven():
    print("trapezoid mean of a ramp over uneven samples")
    time = uneven_time(stop=1.0, count=50)
    assert waveform.window_mean(time, 3 * time, 0.2, 0.7) == pytest.approx(1.35, rel=1e-9)
    with pytest.raises(waveform.WaveformError, match="outside"):
        waveform.window_mean(time, time, 0.5, 1.5)


def write(path, text):
    path.write_text(text)
    return path


COLUMNS = ["time", "v(vout)"]


def test_read_wrdata_good(tmp_path):
    print("read a wrdata file")
    path = write(tmp_path / "good.txt",
                 " time v(vout) \n 0.0e+00 0.0e+00 \n 1.0e-09 1.0e-03 \n 3.0e-09 2.5e-03 \n")
    time, vout = waveform.read_wrdata(path, COLUMNS)
    assert list(time) == [0.0, 1e-9, 3e-9]
    assert list(vout) == [0.0, 1e-3, 2.5e-3]


@pytest.mark.parametrize("name, text, message", [
    ("empty", "", "empty"),
    ("header", " time v(vin) \n 0 0 \n 1 1 \n", "header"),
    ("short", " time v(vout) \n 0 0 \n 1e-9 \n 2e-9 1 \n", "fields"),
    ("garbled", " time v(vout) \n 0 0 \n 1e-9 1.2.3 \n", "not a number"),
    ("backwards", " time v(vout) \n 0 0 \n 2e-9 1 \n 1e-9 2 \n", "does not increase"),
    ("repeated", " time v(vout) \n 0 0 \n 1e-9 1 \n 1e-9 2 \n", "does not increase"),
])
def test_read_wrdata_refused(tmp_path, name, text, message):
    print(f"refuse a wrdata file: {name}")
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read_wrdata(write(tmp_path / f"{name}.txt", text), COLUMNS)


def test_read_wrdata_missing(tmp_path):
    print("refuse a missing wrdata file")
    with pytest.raises(waveform.WaveformError, match="no such file"):
        waveform.read_wrdata(tmp_path / "absent.txt", COLUMNS)
