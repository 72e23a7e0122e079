#!/usr/bin/env python3
"""Generates the datasheet's plots in doc/plots from doc/records and a signoff run of signoff/vitra.toml."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def listing_by_corner(path):
    """name = number lines of a model record, grouped under its '# corner' markers."""
    groups, corner = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("# "):
            corner = line[2:].strip()
            groups[corner] = {}
            continue
        match = FIGURE.match(line.strip())
        if corner and match:
            groups[corner].setdefault(match.group(1), []).append(float(match.group(2)))
    missing = [corner for corner in CORNERS if not groups.get(corner)]
    if missing:
        raise SystemExit(f"{path}: no listing for {', '.join(missing)}")
    return groups


def printed(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def transfer(records, run, out):
    groups = listing_by_corner(records / "model_transfer.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True, height_ratios=[2, 1])
    for corner in CORNERS:
        dc = np.array(groups[corner]["point_ff"])
        tau = np.array(groups[corner]["tau_us"])
        top.plot(dc, tau, color=COLORS[corner], label=f"model, {corner}")
        inside = np.abs(dc) <= 200
        line = np.interp(dc[inside], [-200, 200], [np.interp(-200, dc, tau), np.interp(200, dc, tau)])
        bottom.plot(dc[inside], (tau[inside] - line) / np.max(np.abs(tau[inside])) * 100, color=COLORS[corner])
        points = run / "linearity" / corner / "post.log"
        if points.is_file():
            found = printed(points)
            measured_dc, measured = np.array(found["point_ff"]), np.array(found["mean_us"])
            top.plot(measured_dc, measured, "o", color=COLORS[corner], markerfacecolor="none",
                     label=f"transistors, {corner}")
            line = measured[0] + (measured[-1] - measured[0]) * (measured_dc - measured_dc[0]) / (measured_dc[-1] - measured_dc[0])
            bottom.plot(measured_dc, (measured - line) / np.max(np.abs(measured)) * 100, "o", color=COLORS[corner],
                        markerfacecolor="none")
    top.set_ylabel("signed pulse width (us)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7, ncol=2)
    bottom.set_xlabel("dC (fF)")
    bottom.set_ylabel("nonlinearity (%FS)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=100)


def resolution(records, out):
    groups = listing_by_corner(records / "model_codes.txt")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        code = np.array(groups[corner]["code"])
        value = np.array(groups[corner]["resolution_ff"])
        held = np.array(groups[corner]["cmfb_held"]) > 0
        if not (len(code) == len(value) == len(held)):
            raise SystemExit(f"model_codes.txt: {corner} lists {len(code)} codes, {len(value)} figures and {len(held)} flags")
        axis.plot(code[held], value[held], "o-", color=COLORS[corner], markersize=3, label=corner)
        if not held.all():
            axis.plot(code[~held], value[~held], "x", color=COLORS[corner], markersize=5,
                      label=f"{corner}, CMFB out of range")
    axis.axhline(1.0, color="gray", linestyle="--", linewidth=1)
    axis.set_xlabel("DAC code (I_D = 4 nA x code)")
    axis.set_ylabel("resolution, fF rms (estimate)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "resolution_code.png", dpi=100)


def sign_change(records, out, first=8, last=14):
    """The pin around the +300 to -200 fF change of the overrange record, from its listing."""
    rows = []
    for line in (records / "overrange_tt.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0].isdigit() and first <= int(fields[0]) <= last:
            rows.append((int(fields[0]), fields[1], float(fields[2]), float(fields[3]), float(fields[5])))
    if len(rows) < 4:
        raise SystemExit("overrange_tt.txt: the listing around the sign change is missing")
    start = rows[0][2] - 40.0
    end = rows[-1][2] + 40.0
    time = [start]
    level = [0.0]
    for _, _, at, width, _ in rows:
        time += [at, at, at + abs(width), at + abs(width)]
        level += [0.0, 1.0, 1.0, 0.0]
    time.append(end)
    level.append(0.0)
    figure, axis = plt.subplots(figsize=(7, 2.6))
    axis.plot(time, level, color="black", drawstyle="default")
    # windows alternate from the first listed one
    _, side, reference, _, _ = rows[0]
    for window in np.arange(reference - 20.0 * int((reference - start) // 20.0), end, 20.0):
        if (round((window - reference) / 20.0) % 2 == 0) == (side == "high"):
            axis.axvspan(window, window + 20.0, color="tab:blue", alpha=0.12, linewidth=0)
    for _, _, at, width, dc in rows:
        axis.text(at + abs(width) / 2, 1.08, f"{width:+.2f} us", ha="center", fontsize=7)
    change = next(at for _, _, at, _, dc in rows if dc < 0)
    axis.axvline(change - 20.0, color="tab:red", linestyle=":", linewidth=1)
    axis.text(change - 19.0, 0.45, "dC +300 to -200 fF", color="tab:red", fontsize=7)
    axis.set_ylim(-0.1, 1.3)
    axis.set_yticks([0, 1], ["0", "1"])
    axis.set_xlabel("time (us); CK2-high windows shaded")
    axis.set_ylabel("pwm")
    figure.tight_layout()
    figure.savefig(out / "sign_change.png", dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--run", default="build/signoff/vitra/spec", help="a signoff run's spec folder")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    records, run, out = Path(args.records), Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    transfer(records, run, out)
    resolution(records, out)
    sign_change(records, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
