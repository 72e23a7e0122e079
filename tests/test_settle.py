import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import figures  # noqa: E402
from durations import WaveformError, read_waveform  # noqa: E402

PERIOD = 20e-6
FIRST_EDGE = 20e-6
STEP = 10e-9
GAIN = 40e-9  # s per fF


def waveform(path, marks, dc_steps, windows, resets=((0.0, 5e-6),)):
    """A wrdata file: marks are (window counted from the first CLK edge, width in s),
    dc_steps (time, dC in fF), resets (low from, released at)."""
    time = np.arange(0.0, FIRST_EDGE + windows * PERIOD, STEP)
    clk = np.where(((time - FIRST_EDGE) % PERIOD) < PERIOD / 2, 1.8, 0.0)
    clk[time < FIRST_EDGE - PERIOD / 2] = 0.0
    rst = np.full_like(time, 1.8)
    for low, released in resets:
        rst[(time >= low) & (time < released)] = 0.0
    pwm = np.zeros_like(time)
    for window, width in marks:
        opened = FIRST_EDGE + window * PERIOD + 2e-8
        pwm[(time >= opened - STEP / 2) & (time < opened + abs(width) - STEP / 2)] = 1.8  # whole steps
    dc = np.zeros_like(time)
    for when, value in dc_steps:
        dc[time >= when] = value
    with open(path, "w") as stream:
        stream.write("time v(clk) v(rst_n) v(pwm) v(dcf)\n")
        np.savetxt(stream, np.column_stack([time, clk, rst, pwm, dc]), fmt="%.9e")
    return path


def run(dc, windows_from, errors_ff, count=10):
    """Pulses of one level from a window on, in its own half, with the given errors in fF
    on the first ones; positive pulses fall in odd windows, negative ones in even windows."""
    first = windows_from + ((windows_from + 1) % 2 if dc > 0 else windows_from % 2)
    widths = [abs(dc) * GAIN] * count
    for number, error in enumerate(errors_ff):
        widths[number] += error * GAIN * (1 if dc > 0 else -1)
    return [(first + 2 * k, width) for k, width in enumerate(widths)]


def values(result, name):
    return [value for key, value in result if key == name]


STEPS = {(100.0, 50.0): 1, (50.0, 100.0): 1}


def two_steps(path, errors_down, errors_up):
    down, up = FIRST_EDGE + 8 * PERIOD + 5e-6, FIRST_EDGE + 30 * PERIOD + 5e-6
    marks = run(100.0, 0, [], count=4) + run(50.0, 9, errors_down) + run(100.0, 31, errors_up)
    return waveform(path, marks, [(0, 100.0), (down, 50.0), (up, 100.0)], windows=52)


def test_step_errors_known(tmp_path):
    path = two_steps(tmp_path / "w.txt", [-10.0, 5.0, -1.0, 0.5, -0.25], [10.0, -2.5, 0.5, 0.0, 0.75])
    result = figures.settle(read_waveform(path), "step", STEPS)
    assert values(result, "gain_ns_per_ff") == pytest.approx([40.0], abs=0.15)
    assert values(result, "level_ff") == [50.0, 100.0]
    assert values(result, "first_ff") == pytest.approx([-10.0, 10.0], abs=0.15)
    assert values(result, "second_ff") == pytest.approx([5.0, -2.5], abs=0.15)
    assert values(result, "third_ff") == pytest.approx([-1.0, 0.5], abs=0.15)
    assert values(result, "fifth_ff") == pytest.approx([-0.25, 0.75], abs=0.15)
    assert values(result, "fifth_worst_ff") == pytest.approx([0.75], abs=0.15)


@pytest.mark.parametrize("down, up, expected", [
    ([0.0, 0.0, -1.25], [0.0, 0.0, 0.75], -1.25),
    ([0.0, 0.0, 0.75], [0.0, 0.0, -1.25], -1.25),
    ([0.0, 0.0, 0.5], [0.0, 0.0, 1.0], 1.0),
])
def test_worst_third_in_both_orders(tmp_path, down, up, expected):
    path = two_steps(tmp_path / "w.txt", down, up)
    result = figures.settle(read_waveform(path), "step", STEPS)
    assert values(result, "third_worst_ff") == pytest.approx([expected], abs=0.15)


def test_sign_counts_only_pulses_of_the_new_sign(tmp_path):
    change = FIRST_EDGE + 8 * PERIOD + 5e-6
    back = FIRST_EDGE + 34 * PERIOD + 5e-6
    # one more positive pulse after the change, then negative ones from window 12
    marks = run(100.0, 0, [], count=5) + run(-50.0, 12, [8.0, -3.0, 2.0]) + run(50.0, 35, [4.0, 1.0, -0.5])
    path = waveform(tmp_path / "w.txt", marks, [(0, 100.0), (change, -50.0), (back, 50.0)], windows=56)
    result = figures.settle(read_waveform(path), "sign", {(100.0, -50.0): 1, (-50.0, 50.0): 1})
    assert values(result, "gain_ns_per_ff") == pytest.approx([40.0], abs=0.15)
    # a shorter negative pulse reads as a dC above -50 fF
    assert values(result, "first_ff") == pytest.approx([8.0, 4.0], abs=0.15)
    assert values(result, "third_ff") == pytest.approx([2.0, -0.5], abs=0.15)


def test_reset_counts_windows_again_after_each_release(tmp_path):
    # the second release, 5 us before the edge of window 22, makes it window 0 again
    second = FIRST_EDGE + 22 * PERIOD - 5e-6
    marks = run(200.0, 0, [-30.0, 6.0, 0.75]) + run(-100.0, 22, [12.0, -2.0, -0.25])
    path = waveform(tmp_path / "w.txt", marks, [(0, 200.0), (second - 10e-6, -100.0)], windows=44,
                    resets=((0.0, 5e-6), (second - 15e-6, second)))
    result = figures.settle(read_waveform(path), "reset", {200.0: 1, -100.0: 1})
    assert values(result, "level_ff") == [200.0, -100.0]
    assert values(result, "first_ff") == pytest.approx([-30.0, 12.0], abs=0.15)
    assert values(result, "third_ff") == pytest.approx([0.75, -0.25], abs=0.15)


def test_missing_event_fails(tmp_path):
    path = two_steps(tmp_path / "w.txt", [], [])
    with pytest.raises(WaveformError, match="found 0 times"):
        figures.settle(read_waveform(path), "step", {(100.0, 50.0): 1, (70.0, 100.0): 1})


def test_too_few_pulses_fail(tmp_path):
    down = FIRST_EDGE + 8 * PERIOD + 5e-6
    marks = run(100.0, 0, [], count=4) + run(50.0, 9, [], count=6)
    path = waveform(tmp_path / "w.txt", marks, [(0, 100.0), (down, 50.0), (down + 15 * PERIOD, 100.0)], windows=30)
    with pytest.raises(WaveformError, match="pulses before the next event"):
        figures.settle(read_waveform(path), "step", STEPS)


def test_command_fails_without_dc(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(clk) v(rst_n) v(pwm)\n0 0 0 0\n1e-6 1.8 1.8 0\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "figures.py"), "settle_step", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "v(dcf)" in done.stderr and "third_worst_ff" not in done.stdout
