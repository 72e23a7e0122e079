import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import figures  # noqa: E402
from durations import WaveformError, pulses, read_waveform, worst  # noqa: E402

PERIOD = 20e-6
RELEASE = 5e-6
FIRST_EDGE = 20e-6
STEP = 10e-9


def waveform(path, marks, dc_steps, windows=24, start_high=False, cut=None):
    """A wrdata file: marks are (window, width in s), dc_steps are (time, dC in fF)."""
    time = np.arange(0.0, FIRST_EDGE + windows * PERIOD, STEP)
    clk = np.where(((time - FIRST_EDGE) % PERIOD) < PERIOD / 2, 1.8, 0.0)
    clk[time < FIRST_EDGE - PERIOD / 2] = 0.0
    rst = np.where(time > RELEASE, 1.8, 0.0)
    pwm = np.zeros_like(time)
    if start_high:
        pwm[time < 3e-6] = 1.8
    for window, width in marks:
        opened = FIRST_EDGE + window * PERIOD + 2e-8
        pwm[(time >= opened) & (time < opened + width)] = 1.8
    dc = np.zeros_like(time)
    for when, value in dc_steps:
        dc[time >= when] = value
    rows = np.column_stack([time, clk, rst, pwm, dc])
    if cut is not None:
        rows = rows[time < cut]
    with open(path, "w") as stream:
        stream.write("time v(clk) v(rst_n) v(pwm) v(dcf)\n")
        np.savetxt(stream, rows, fmt="%.9e")
    return path


def positive(windows, width):
    return [(window, width) for window in range(1, windows, 2)]


def negative(windows, width):
    return [(window, width) for window in range(0, windows, 2)]


def values(result, name):
    return [value for key, value in result if key == name]


def test_known_widths_give_full_scale(tmp_path):
    marks = positive(12, 8e-6) + [(w + 12, 6e-6) for w, _ in negative(12, 0)]
    path = waveform(tmp_path / "w.txt", marks, [(0, 200.0), (FIRST_EDGE + 12 * PERIOD, -200.0)])
    taus = values(figures.convert(read_waveform(path)), "tau_fs_us")
    assert taus[0] == pytest.approx(8.0, abs=0.02)
    assert taus[1] == pytest.approx(6.0, abs=0.02)


def test_pulse_in_the_wrong_half_is_negative(tmp_path):
    path = waveform(tmp_path / "w.txt", negative(12, 4e-6), [(0, 200.0)], windows=12)
    found, _ = pulses(read_waveform(path))
    assert found and all(pulse.width == pytest.approx(-4e-6, abs=2e-8) for pulse in found)
    assert math.isnan(values(figures.convert(read_waveform(path)), "tau_fs_us")[0])


def test_swapped_edges_are_not_a_pulse(tmp_path):
    # pwm high at the start of the file: its fall comes before any rise
    path = waveform(tmp_path / "w.txt", positive(12, 5e-6), [(0, 100.0)], windows=12, start_high=True)
    found, _ = pulses(read_waveform(path))
    assert [pulse.window for pulse in found] == list(range(1, 12, 2))
    assert all(pulse.width == pytest.approx(5e-6, abs=2e-8) for pulse in found)


def test_truncated_waveform_drops_the_open_pulse(tmp_path):
    cut = FIRST_EDGE + 9 * PERIOD + 3e-6
    path = waveform(tmp_path / "w.txt", positive(12, 8e-6), [(0, 200.0)], windows=12, cut=cut)
    found, _ = pulses(read_waveform(path))
    assert [pulse.window for pulse in found] == [1, 3, 5, 7]


def test_over_range_pulse_is_clipped_and_marked(tmp_path):
    path = waveform(tmp_path / "w.txt", [(3, 30e-6)], [(0, 600.0)], windows=8)
    (pulse,) = pulses(read_waveform(path))[0]
    assert pulse.over_range and pulse.width == pytest.approx(PERIOD - 2e-8, abs=2e-8)


def test_worst_picks_the_far_value_in_both_orders():
    assert worst([1.0, -3.0], 0.0) == -3.0
    assert worst([-3.0, 1.0], 0.0) == -3.0
    assert worst([9.5, 4.2], 8.0) == 4.2
    assert worst([4.2, 9.5], 8.0) == 4.2


def test_linearity_of_a_known_bow(tmp_path):
    points = [-200.0, -100.0, 0.0, 100.0, 200.0]
    marks, steps = [], []
    for index, dc in enumerate(points):
        base = index * 10
        steps.append((FIRST_EDGE + base * PERIOD, dc))
        width = abs(dc) * 40e-9 + (0.2e-6 if dc == 100.0 else 0.0)
        for conversion in range(5):
            window = base + 2 * conversion + (1 if dc > 0 else 0)
            if dc:
                marks.append((window, width))
    path = waveform(tmp_path / "w.txt", marks, steps, windows=50)
    result = figures.linearity(read_waveform(path))
    # 0.2 us against an 8 us full scale
    assert values(result, "inl_pct_fs")[0] == pytest.approx(2.5, abs=0.05)
    assert values(result, "gain_ns_per_ff")[0] == pytest.approx(40.0, abs=0.2)


def test_latency_counts_periods_from_the_change(tmp_path):
    change = FIRST_EDGE + 8 * PERIOD + 5e-6
    # a wrong positive pulse at window 9, then the first negative one at window 14
    path = waveform(tmp_path / "w.txt", positive(8, 4e-6) + [(9, 2e-6), (14, 3e-6), (16, 3e-6)],
                    [(0, 100.0), (change, -100.0)], windows=20)
    result = figures.latency(read_waveform(path))
    (value,) = values(result, "latency_periods")
    assert value == pytest.approx((FIRST_EDGE + 14 * PERIOD + 2e-8 - change) / PERIOD, abs=0.01)
    assert values(result, "first_width_us") == pytest.approx([3.0], abs=0.02)


@pytest.mark.parametrize("widths, expected", [
    ((1.6e-6, 2.4e-6), (-10.0, -10.0, -10.0, 10.0)),   # a plain offset: both read 10 fF low
    ((2.4e-6, 2.4e-6), (10.0, -10.0, 10.0, 0.0)),      # error after the chopper, which the intercept hides
    ((2.4e-6, 2.2e-6), (10.0, -5.0, 10.0, -2.17)),     # unequal errors, positive one larger
    ((2.2e-6, 2.4e-6), (5.0, -10.0, -10.0, 2.17)),     # the same, negative one larger
])
def test_offset_per_polarity(tmp_path, widths, expected):
    marks = positive(10, widths[0]) + [(w + 10, widths[1]) for w, _ in negative(10, 0)]
    path = waveform(tmp_path / "w.txt", marks, [(0, 50.0), (FIRST_EDGE + 10 * PERIOD, -50.0)], windows=20)
    result = dict(figures.offset(read_waveform(path)))
    assert result["offset_positive_ff"] == pytest.approx(expected[0], abs=0.1)
    assert result["offset_negative_ff"] == pytest.approx(expected[1], abs=0.1)
    assert result["offset_ff"] == pytest.approx(expected[2], abs=0.1)
    assert result["intercept_ff"] == pytest.approx(expected[3], abs=0.1)


@pytest.mark.parametrize("name, words", [
    ("missing.txt", "no such waveform file"),
    ("garbled.txt", "not a row of numbers"),
    ("no_header.txt", "the header lacks"),
    ("short_row.txt", "values for"),
])
def test_bad_input_fails_clearly(name, words):
    with pytest.raises(WaveformError, match=words):
        read_waveform(CASES / name)


def test_command_fails_on_garbled_input():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "figures.py"), "convert", str(CASES / "garbled.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "not a row of numbers" in done.stderr and "tau_fs_us" not in done.stdout


def full_scale_wave(path, width):
    marks = positive(12, width) + [(w + 12, width) for w, _ in negative(12, 0)]
    return read_waveform(waveform(path, marks, [(0, 200.0), (FIRST_EDGE + 12 * PERIOD, -200.0)]))


@pytest.mark.parametrize("order", [(8.0e-6, 8.16e-6), (8.16e-6, 8.0e-6)])
def test_drift_spread_in_both_orders(tmp_path, order):
    waves = {temp: full_scale_wave(tmp_path / f"w{temp}.txt", width) for temp, width in zip((0.0, 70.0), order)}
    result = list(figures.drift(waves))
    # 0.16 us spread about an 8.08 us mean
    assert values(result, "fs_drift_pct") == pytest.approx([1.98, 1.98], abs=0.02)


def test_drift_file_without_temperature_fails_clearly(tmp_path):
    with pytest.raises(WaveformError, match="does not give a temperature"):
        figures.temperature(tmp_path / "pwm.txt")


def test_drift_needs_two_temperatures(tmp_path):
    with pytest.raises(WaveformError, match="two temperatures"):
        list(figures.drift({27.0: full_scale_wave(tmp_path / "w.txt", 8e-6)}))


@pytest.mark.parametrize("order", [(8.0e-6, 8.16e-6), (8.16e-6, 8.0e-6)])
def test_supply_spread_keeps_its_sign_in_both_orders(tmp_path, order):
    waves = {volts: full_scale_wave(tmp_path / f"w{volts}.txt", width) for volts, width in zip((1.62, 1.98), order)}
    result = list(figures.supply(waves))
    # 0.16 us about an 8.08 us mean over 0.36 V, signed from the low supply to the high one
    sign = 1 if order[1] > order[0] else -1
    assert values(result, "fs_supply_pct") == pytest.approx([sign * 1.98] * 2, abs=0.02)
    assert values(result, "fs_supply_pct_per_v") == pytest.approx([sign * 5.50] * 2, abs=0.05)
    assert values(result, "tau_positive_1.62v_us") == pytest.approx([order[0] * 1e6], abs=0.01)


def test_supply_file_names(tmp_path):
    assert figures.volts(tmp_path / "pwm_1.62v.txt") == 1.62
    with pytest.raises(WaveformError, match="does not give a supply"):
        figures.volts(tmp_path / "pwm_low.txt")
    with pytest.raises(WaveformError, match="two supplies"):
        list(figures.supply({1.8: full_scale_wave(tmp_path / "w.txt", 8e-6)}))


def test_listing_gives_each_pulse_with_its_sign(tmp_path):
    # a positive pulse of 3 us, then a negative one of 2 us and an over-range one
    path = waveform(tmp_path / "w.txt", [(1, 3e-6), (4, 2e-6), (7, 30e-6)], [(0, 75.0), (FIRST_EDGE + 3 * PERIOD, -40.0)],
                    windows=10)
    rows = figures.listing(read_waveform(path))
    assert len(rows) == 5 and rows[0].startswith("after the release at")
    assert float(rows[0].split()[-2]) == pytest.approx(RELEASE * 1e6, abs=0.01)
    words = [row.split() for row in rows[2:]]
    assert [(w[0], w[1], w[4], w[5]) for w in words] == [("0", "low", "no", "+75.0"), ("2", "high", "no", "-40.0"),
                                                          ("3", "low", "yes", "-40.0")]
    assert [float(w[3]) for w in words] == pytest.approx([3.0, -2.0, 20.0], abs=0.03)


def test_listing_counts_windows_again_after_each_reset(tmp_path):
    path = waveform(tmp_path / "w.txt", [(1, 3e-6), (7, 2e-6)], [(0, 75.0)], windows=12)
    wave = read_waveform(path)
    # a second reset, released in the low half of CLK before window 6 opens
    second = FIRST_EDGE + 6 * PERIOD - 5e-6
    wave["v(rst_n)"][(wave["time"] > second - 8e-6) & (wave["time"] < second)] = 0.0
    rows = figures.listing(wave)
    starts = [float(row.split()[-2]) for row in rows if row.startswith("after")]
    assert starts == pytest.approx([RELEASE * 1e6, second * 1e6], abs=0.01)
    # window 7 of the whole file is window 1 after the second release, a CK2-low one
    last = rows[-1].split()
    assert (last[0], last[1]) == ("0", "low") and float(last[3]) == pytest.approx(2.0, abs=0.03)


def test_listing_command_fails_on_garbled_input():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "figures.py"), "listing", str(CASES / "garbled.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "not a row of numbers" in done.stderr and "conversion" not in done.stdout
