#!/usr/bin/env python3
"""Bench figures from the PWM waveform that a converter deck writes (name = number lines)."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from durations import WaveformError, crossings, pulses, read_waveform, steady, worst  # noqa: E402


def by_dc(rows):
    groups = {}
    for dc, width in rows:
        groups.setdefault(dc, []).append(width)
    return groups


def convert(wave):
    """Full-scale pulse width at +dC and -dC, each printed once."""
    found, edges = pulses(wave)
    groups = by_dc(steady(wave, found, edges))
    full = max((abs(dc) for dc in groups), default=0.0)
    if full == 0.0:
        raise WaveformError("no steady conversion at a non-zero dC")
    figures = []
    for dc in (full, -full):
        widths = groups.get(dc, [])
        right = [abs(width) for width in widths if width * dc > 0]
        # a conversion with no pulse or a pulse of the wrong sign leaves the figure undefined
        value = float(np.mean(right)) * 1e6 if widths and len(right) == len(widths) else math.nan
        figures.append(("tau_fs_us", value))
        figures.append(("conversions", len(widths)))
    return figures


def linearity(wave):
    """End-point nonlinearity of the mean signed width, in % of the full-scale width."""
    found, edges = pulses(wave)
    groups = by_dc(steady(wave, found, edges))
    points = sorted(groups)
    if len(points) < 3:
        raise WaveformError(f"{len(points)} steady dC points; linearity needs at least 3")
    means = np.array([np.mean(groups[dc]) for dc in points])
    low, high = points[0], points[-1]
    slope = (means[-1] - means[0]) / (high - low)
    line = means[0] + slope * (np.array(points) - low)
    full = max(abs(means[0]), abs(means[-1]))
    errors = (means - line) / full * 100
    figures = [("point_ff", dc) for dc in points] + [("mean_us", mean * 1e6) for mean in means]
    figures.append(("gain_ns_per_ff", slope * 1e9))
    figures.append(("inl_pct_fs", abs(worst(list(errors), 0.0))))
    return figures


def latency(wave):
    """CLK periods from each sign change of dC to the first pulse of the new sign."""
    found, edges = pulses(wave)
    time, dc = wave["time"], wave["v(dcf)"]
    period = float(np.median(np.diff(edges)))
    changes = []
    for index in np.nonzero(np.sign(dc[1:]) * np.sign(dc[:-1]) < 0)[0]:
        changes.append((float(time[index + 1]), float(np.sign(dc[index + 1]))))
    if not changes:
        raise WaveformError("dC never changes sign")
    figures = []
    for number, (changed, sign) in enumerate(changes):
        until = changes[number + 1][0] if number + 1 < len(changes) else float(time[-1])
        right = [pulse for pulse in found if changed < pulse.start < until and pulse.width * sign > 0]
        figures.append(("latency_periods", (right[0].start - changed) / period if right else math.nan))
        # an analog companion, so that mismatch samples differ even where the count does not
        figures.append(("first_width_us", abs(right[0].width) * 1e6 if right else math.nan))
    return figures


def offset(wave, nominal_gain_ns=40.0):
    """Zero-dC offset in fF, from each polarity's own pulses at the nominal gain.

    An error current that enters after the chopper lengthens the pulses of both
    polarities alike, so the intercept of the two points cancels it. We divide each
    polarity's pulse by the nominal gain (2 V_E / I_D) instead and report the error
    of larger magnitude.
    """
    found, edges = pulses(wave)
    groups = by_dc(steady(wave, found, edges))
    if len(groups) != 2 or min(groups) >= 0 or max(groups) <= 0:
        raise WaveformError(f"the offset needs one positive and one negative dC, found {sorted(groups)}")
    low, high = min(groups), max(groups)
    means = {dc: float(np.mean(widths)) for dc, widths in groups.items()}
    errors = [means[dc] / (nominal_gain_ns * 1e-9) - dc for dc in (high, low)]
    slope = (means[high] - means[low]) / (high - low)
    intercept = low - means[low] / slope if slope > 0 else math.nan
    return [("offset_positive_ff", errors[0]), ("offset_negative_ff", errors[1]),
            ("intercept_ff", float(intercept)), ("offset_ff", worst(errors, 0.0))]


def drift(waves):
    """Spread of each full-scale width over temperature, in % of its mean ({temp: wave})."""
    if len(waves) < 2:
        raise WaveformError(f"drift needs runs at two temperatures or more, found {len(waves)}")
    widths = {}
    for temp, wave in sorted(waves.items()):
        for side, (_, value) in zip(("positive", "negative"), [pair for pair in convert(wave) if pair[0] == "tau_fs_us"]):
            widths.setdefault(side, []).append(value)
            yield (f"tau_{side}_{temp:g}c_us", value)
    for values in widths.values():
        yield ("fs_drift_pct", (max(values) - min(values)) / np.mean(values) * 100)


def supply(waves):
    """Full-scale width at each supply and its spread over the supply range, in % of its mean
    and per volt ({volts: wave})."""
    if len(waves) < 2:
        raise WaveformError(f"supply needs runs at two supplies or more, found {len(waves)}")
    widths = {}
    for volts, wave in sorted(waves.items()):
        for side, (_, value) in zip(("positive", "negative"), [pair for pair in convert(wave) if pair[0] == "tau_fs_us"]):
            widths.setdefault(side, []).append(value)
            yield (f"tau_{side}_{volts:g}v_us", value)
    span = max(waves) - min(waves)
    for values in widths.values():
        spread = (values[-1] - values[0]) / np.mean(values) * 100
        yield ("fs_supply_pct", spread)
        yield ("fs_supply_pct_per_v", spread / span)


def volts(path):
    """The supply in a file name pwm_<volts>v.txt."""
    try:
        return float(path.stem.split("_", 1)[1].removesuffix("v"))
    except (IndexError, ValueError):
        raise WaveformError(f"{path}: the name does not give a supply as pwm_<volts>v.txt") from None


def temperature(path):
    """The Celsius temperature in a file name pwm_<celsius>.txt."""
    try:
        return float(path.stem.split("_", 1)[1])
    except (IndexError, ValueError):
        raise WaveformError(f"{path}: the name does not give a temperature as pwm_<celsius>.txt") from None


def by_release(wave):
    """(release time, waveform from it to the next release, its pulses) for each release of
    rst_n, so that windows are counted again from each release."""
    time = wave["time"]
    level = 0.5 * float(np.max(wave["v(clk)"]))
    released = crossings(time, wave["v(rst_n)"], level, True)
    if len(released) == 0:
        raise WaveformError("rst_n is never released")
    stretches = []
    for number, release in enumerate(released):
        until = released[number + 1] - 1e-6 if number + 1 < len(released) else np.inf
        stretch = {name: column[(time >= release - 1e-6) & (time < until)] for name, column in wave.items()}
        stretches.append((float(release), stretch, pulses(stretch)[0]))
    return stretches


def listing(wave):
    """One row a pulse, conversion by conversion, for the records (not name = number figures).
    Each release of rst_n starts a stretch of its own, counted from its first window."""
    rows = []
    for release, stretch, found in by_release(wave):
        rows.append(f"after the release at {release * 1e6:.2f} us")
        rows.append("conversion  window  start_us  width_us  over_range  dc_ff")
        dc = stretch.get("v(dcf)")
        for pulse in found:
            at = dc[np.searchsorted(stretch["time"], pulse.start)] if dc is not None else math.nan
            rows.append(f"{pulse.conversion:10d}  {'high' if pulse.window % 2 == 0 else 'low':>6}  {pulse.start * 1e6:8.2f}"
                        f"  {pulse.width * 1e6:+8.3f}  {'yes' if pulse.over_range else 'no':>10}  {at:+6.1f}")
    return rows


# The settling rows: which changes each deck makes and measures, and how often. A change
# that is not listed (a setup step to the next starting level) is not measured.
SETTLE_EVENTS = {
    "settle_step": ("step", {(70.0, 100.0): 2, (100.0, 70.0): 2, (200.0, 50.0): 2, (-10.0, -40.0): 2}),
    "settle_sign": ("sign", {(200.0, -50.0): 1, (-30.0, 30.0): 1}),
    "settle_reset": ("reset", {200.0: 1, -100.0: 1}),
}
SETTLED = slice(5, 8)  # pulses six to eight after the event give the settled width


def changes(wave):
    """(time, dC before, dC after) of every step of dC; a step's ramp counts once."""
    time, dc = wave["time"], wave.get("v(dcf)")
    if dc is None:
        raise WaveformError("the waveform has no v(dcf) column, so dC is unknown")
    moving = np.abs(np.diff(dc)) > 0.01
    found = []
    index = 0
    while index < len(moving):
        if moving[index]:
            end = index
            while end + 1 < len(moving) and moving[end + 1]:
                end += 1
            found.append((float(time[index]), round(float(dc[index]), 3), round(float(dc[end + 1]), 3)))
            index = end + 1
        else:
            index += 1
    return found


def settle(wave, mode, expected):
    """Error in fF of the first five pulses after each expected event against the mean of
    pulses six to eight, at the gain fitted through those means (the bench's own gain).
    mode "step" and "sign" take events from the steps of dC, keyed (old, new), and "reset"
    from the releases of rst_n, keyed by dC; "sign" counts only pulses of the new sign."""
    time = wave["time"]
    steps = changes(wave)
    stretches = by_release(wave)
    releases = [release for release, _, _ in stretches]
    if mode == "reset":
        dc = wave["v(dcf)"]
        events = [(release, round(float(dc[np.searchsorted(time, release)]), 3)) for release in releases]
        keys = [new for _, new in events]
    else:
        events = [(when, new) for when, old, new in steps if (old, new) in expected]
        keys = [(old, new) for _, old, new in steps if (old, new) in expected]
    for key, count in expected.items():
        if keys.count(key) != count:
            raise WaveformError(f"event {key}: found {keys.count(key)} times, the deck should make it {count}")
    if len(keys) != sum(expected.values()):
        raise WaveformError(f"found events {keys}, expected {sorted(expected)}")

    # every step of dC and every release ends the stretch of the event before it
    bounds = [when for when, _, _ in steps] + releases
    measured = []
    for (when, new), key in zip(events, keys):
        until = min([bound for bound in bounds if bound > when] + [float(time[-1])])
        # the pulses of the last release at or before the event
        found = [found for release, _, found in stretches if release <= when][-1]
        widths = [p.width for p in found if when < p.start < until and (mode != "sign" or p.width * new > 0)]
        if len(widths) < SETTLED.stop:
            raise WaveformError(f"event {key} at {when * 1e6:.2f} us: {len(widths)} pulses before the next event, "
                                f"{SETTLED.stop} needed")
        measured.append((new, widths))
    levels = np.array([new for new, _ in measured])
    settled = np.array([np.mean(widths[SETTLED]) for _, widths in measured])
    if len(set(levels.tolist())) < 2:
        raise WaveformError("the gain needs settled widths at two levels of dC or more")
    gain = float(np.polyfit(levels, settled, 1)[0])
    if not gain > 0:
        raise WaveformError(f"the settled widths give a gain of {gain * 1e9:.4g} ns/fF, not positive")
    figures = [("gain_ns_per_ff", gain * 1e9)]
    errors = {"first": [], "second": [], "third": [], "fourth": [], "fifth": []}
    for (new, widths), reference in zip(measured, settled):
        figures.append(("level_ff", new))
        for number, name in enumerate(errors):
            error = (widths[number] - reference) / gain
            errors[name].append(error)
            figures.append((f"{name}_ff", error))
    for name, values in errors.items():
        figures.append((f"{name}_worst_ff", worst(values, 0.0)))
    return figures


FIGURES = {"convert": convert, "linearity": linearity, "sign": latency, "offset": offset}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted([*FIGURES, *SETTLE_EVENTS, "drift", "supply", "listing"]))
    parser.add_argument("waveform", nargs="?", help="wrdata file; default: pwm.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.bench == "drift":
            # one file a temperature, pwm_<celsius>.txt
            paths = [Path(args.waveform)] if args.waveform else sorted(folder.glob("pwm_*.txt"))
            figures = list(drift({temperature(path): read_waveform(path) for path in paths}))
        elif args.bench == "supply":
            # one file a supply, pwm_<volts>v.txt
            paths = [Path(args.waveform)] if args.waveform else sorted(folder.glob("pwm_*v.txt"))
            figures = list(supply({volts(path): read_waveform(path) for path in paths}))
        elif args.bench == "listing":
            print("\n".join(listing(read_waveform(args.waveform or folder / "pwm.txt"))))
            return 0
        elif args.bench in SETTLE_EVENTS:
            figures = settle(read_waveform(args.waveform or folder / "pwm.txt"), *SETTLE_EVENTS[args.bench])
        else:
            figures = FIGURES[args.bench](read_waveform(args.waveform or folder / "pwm.txt"))
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
