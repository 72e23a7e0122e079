"""Signed pulse widths of the converter, read from a PWM waveform.

The first CLK rising edge after rst_n is released opens a window with CK2 high,
and every rising edge opens the next window, so windows alternate CK2 high and
low and a conversion is one pair of them. A pulse in a CK2-low window is
positive (POL = 0, dC > 0) and one in a CK2-high window is negative. Only clk,
rst_n and pwm are used, as a microcontroller would see them.
"""

import dataclasses
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(clk)", "v(rst_n)", "v(pwm)")


class WaveformError(Exception):
    """The waveform is missing, garbled or too short to measure."""


@dataclasses.dataclass
class Pulse:
    window: int          # index of the window after reset, 0 is the first CK2-high one
    start: float         # s
    width: float         # s, signed by the window's half
    over_range: bool     # still high when its window ended

    @property
    def conversion(self):
        return self.window // 2


def read_waveform(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise WaveformError(f"{path}: the header lacks {', '.join(missing)} (found: {' '.join(names) or 'nothing'})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != len(names):
            raise WaveformError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[found], time[found + 1], value[found], value[found + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(wave):
    """Every pulse that starts and ends inside a whole window after reset."""
    time = wave["time"]
    level = 0.5 * float(np.max(wave["v(clk)"]))
    if level <= 0.1:
        raise WaveformError("clk never rises")
    released = crossings(time, wave["v(rst_n)"], level, True)
    if len(released) == 0:
        raise WaveformError("rst_n is never released")
    edges = crossings(time, wave["v(clk)"], level, True)
    edges = edges[edges > released[-1]]
    if len(edges) < 2:
        raise WaveformError("fewer than two CLK rising edges after reset")
    starts = crossings(time, wave["v(pwm)"], level, True)
    ends = crossings(time, wave["v(pwm)"], level, False)
    period = float(np.median(np.diff(edges)))

    found = []
    for window, (opened, closed) in enumerate(zip(edges[:-1], edges[1:])):
        start = starts[(starts > opened - 0.05 * period) & (starts < closed - 0.05 * period)]
        if len(start) == 0:
            continue
        start = start[0]
        end = ends[ends > start]
        if len(end) == 0:
            break  # the file ends inside the pulse
        end = end[0]
        over = end >= closed - 0.01 * period
        sign = -1.0 if window % 2 == 0 else 1.0
        found.append(Pulse(window, start, sign * (min(end, closed) - start), over))
    return found, edges


def steady(wave, found, edges, skip=3):
    """(dC in fF, signed width in s) of every whole conversion that, with the `skip`
    conversions before it, saw one dC. A conversion without a pulse counts as 0."""
    time, dc = wave["time"], wave.get("v(dcf)")
    if dc is None:
        raise WaveformError("the waveform has no v(dcf) column, so dC is unknown")
    widths = {}
    for pulse in found:
        widths[pulse.conversion] = widths.get(pulse.conversion, 0.0) + pulse.width
    rows = []
    for conversion in range(skip, (len(edges) - 1) // 2):
        seen = dc[(time >= edges[2 * (conversion - skip)]) & (time <= edges[2 * conversion + 2])]
        if len(seen) and np.ptp(seen) < 0.01:
            rows.append((round(float(seen[0]), 3), widths.get(conversion, 0.0)))
    return rows


def worst(values, target):
    """The value farthest from target, so that ties and order cannot hide a miss."""
    if len(values) == 0:
        raise WaveformError("no value to judge")
    return max(values, key=lambda value: (abs(value - target), value))
