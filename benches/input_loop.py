#!/usr/bin/env python3
"""Open the current amplifier's input loops at their gate lines and run benches/input_loop.sp."""

import os
import re
import subprocess
import sys
from pathlib import Path

SIDES = ("gx", "gr")


def split_gate_lines(netlist):
    """Copy subcircuit camp as camp_loop, with the gates on gx and gr moved to gx_gate and gr_gate."""
    lines = netlist.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+camp\s", line, re.I)]
    if not starts:
        raise SystemExit("the netlist has no subcircuit camp")
    start = starts[0]
    ends = [i for i in range(start, len(lines)) if re.match(r"\.ends", lines[i], re.I)]
    if not ends:
        raise SystemExit("subcircuit camp has no .ends")
    end = ends[0]
    body = lines[start:end + 1]

    header = body[0].split()
    ports = header[2:] + [f"{side}_{part}" for side in SIDES for part in ("drive", "gate")]
    copied = [" ".join([".subckt", "camp_loop"] + ports)]
    moved = {side: 0 for side in SIDES}
    for line in body[1:]:
        fields = line.split()
        # MOSFETs are subcircuit calls X name d g s b model; their gate is the third field
        if fields and fields[0][0] in "xX" and len(fields) > 5 and fields[2] in SIDES:
            moved[fields[2]] += 1
            fields[2] = f"{fields[2]}_gate"
        fields = [f"{field}_drive" if field in SIDES else field for field in fields]
        copied.append(" ".join(fields))
    if not all(moved.values()):
        raise SystemExit(f"no gate found on {[side for side in SIDES if not moved[side]]}")
    return "\n".join(copied) + "\n"


def main():
    deck = Path(sys.argv[1]).resolve()
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (work / "camp_loop.spice").write_text(split_gate_lines(netlist))

    title, body = deck.read_text().split("\n", 1)
    run = work / "input_loop.sp"
    run.write_text("\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include camp_loop.spice",
        body,
    ]))
    result = subprocess.run(["ngspice", "-b", run.name], cwd=work, capture_output=True, text=True)
    (work / "input_loop.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines() if re.match(r"\w+ = \S+$", line.strip())]
    print("\n".join(line.strip() for line in figures))
    if result.returncode != 0 or not any(line.startswith("pm_deg") for line in figures):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
