"""Block simulations that give the model its parameters, run at the corner that signoff sets.

Each deck in model/decks is run with the corner's header and cell netlists in front of it, in
its own folder under $SIGNOFF_DIR, and what it wrote is read back here.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from parameters import Parameters

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"

# the noise deck's instance of each cell
BLOCK_INSTANCES = {"xbias": "bias_beta", "xcamp": "camp", "xinteg": "integ", "xidac": "idac", "xcmp": "cmp"}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    """A block run failed, or left a file that can't be read."""


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    return header, netlist, folder


def compose(deck, header, netlist, extra=(), params=None):
    """The deck's title, the corner, the cells and the deck's own lines, in that order."""
    title, body = deck.read_text().split("\n", 1)
    # the deck's own includes are replaced by the files that signoff hands over
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    if not re.search(r"^\.control", body, re.M | re.I):
        raise SimulationError(f"{deck.name} has no .control section")
    # parameters after the deck's own values, which the last definition overrides, and one
    # thread a run, as every bench of the project
    settings = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    body = re.sub(r"^(\.control)$", lambda match: f"{settings}{match.group(1)}\nset num_threads=1", body,
                  count=1, flags=re.M | re.I)
    lines.append(body)
    return "\n".join(lines) + "\n"


def run(name, text, folder, minutes=20):
    """Run one deck in folder/name and return what ngspice printed."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: no result within {minutes} minutes") from None
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    failed = result.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M)
    if failed:
        raise SimulationError(f"{name}: ngspice failed, see {work / (name + '.log')}")
    return work, log


def printed(log, names):
    """The figures a deck echoed, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise SimulationError(f"{match.group(1)}: not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: fewer than two rows")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: a row is not all numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: rows do not match the {len(header)} columns, or hold a value that is not finite")
    return {name: rows[:, header.index(name)] for name in names}


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SimulationError(f"{path}: not an ngspice ASCII raw file") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise SimulationError(f"{path}: a complex plot; the model reads real ones")
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise SimulationError(f"{path}: not a number: {line.strip()[:60]!r}") from None
    if len(names) != count or len(numbers) != count * points:
        raise SimulationError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


# Noise generators as ngspice names them: MOS sources after a dot, resistor sources after an underscore
MOS_SOURCES = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
RESISTOR_SOURCES = ("thermal", "1overf")


def noise_sources(vectors):
    """Squared output noise density of each device, keyed by its instance path, from a noise1 plot.

    Every generator must belong to a device whose total is also in the plot, and the devices
    must add up to onoise_spectrum, so a name that the parse misses fails here.
    """
    if "onoise_spectrum" not in vectors:
        raise SimulationError("the noise plot has no onoise_spectrum")
    devices = {}
    totals = set()
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        body = name[len("onoise"):].lstrip("._")
        head, _, tail = body.rpartition(".")
        if body.startswith("m.") and tail in MOS_SOURCES:
            device = head[2:]
        elif "_" in body and body.rsplit("_", 1)[1] in RESISTOR_SOURCES:
            device = body.rsplit("_", 1)[0].removeprefix("r.")
        else:
            totals.add(body.removeprefix("m.").removeprefix("r."))
            continue
        devices[device] = devices.get(device, 0.0) + values
    if not devices:
        raise SimulationError("the noise plot names no noise generator; was pts_per_summary given?")
    unmatched = sorted(set(devices) ^ totals)
    if unmatched:
        raise SimulationError(f"noise vectors without a device or a total: {', '.join(unmatched[:5])}")
    total = sum(devices.values())
    spectrum = vectors["onoise_spectrum"]
    if np.max(np.abs(total - spectrum) / np.maximum(spectrum, 1e-300)) > 0.01:
        raise SimulationError("the devices' noise does not add up to onoise_spectrum")
    return devices


def subcircuit_nets(netlist_text, name):
    """Instance name (lower case) to the nets of each device line in one subcircuit."""
    lines = netlist_text.replace("\n+", " ").splitlines()
    inside = False
    nets = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            return nets
        elif inside and keyword[0] in "xmrc":
            nets[keyword] = [field.lower() for field in fields[1:] if "=" not in field]
    raise SimulationError(f"the netlist has no complete subcircuit {name}")


# runs

def edge_steps(header, netlist, folder):
    """V_d step of one edge at each dC of camp_edge.sp."""
    work, _ = run("camp_edge", compose(DECKS / "camp_edge.sp", header, netlist), folder)
    wave = read_columns(work / "camp_edge.txt", ("time", "v(outp)", "v(outn)", "v(dcf)"))
    return steps_per_edge(wave["time"], wave["v(outp)"] - wave["v(outn)"], wave["v(dcf)"])


def steps_per_edge(time, vd, dcf, points=5, first=20e-6, length=40e-6):
    """dC and V_d step of one edge for each dC that camp_edge.sp holds for two CLK periods.

    Each dC lands three edges after reset, on chop low, high and low. The chopped DC current
    adds to the halves with opposite signs, so (d1 + 2 d2 + d3) / 4 keeps the edge alone.
    """
    end = first + points * length
    if time[0] > first or time[-1] < end - 0.2e-6:
        raise SimulationError(f"the edge run covers {time[0] * 1e6:.1f} to {time[-1] * 1e6:.1f} us, not to {end * 1e6:.1f} us")
    dc, steps = [], []
    for index in range(points):
        start = first + index * length
        samples = np.interp(start + np.array([9.95, 19.95, 29.95, 39.9]) * 1e-6, time, vd)
        before, middle, after = np.diff(samples)
        dc.append(float(np.interp(start + 30e-6, time, dcf)))
        steps.append((before + 2 * middle + after) / 4)
    return np.array(dc), np.array(steps)


def dac_currents(header, netlist, folder, code):
    work, _ = run("idac_sweep", compose(DECKS / "idac_sweep.sp", header, netlist, params={"code": code}), folder)
    direct = read_columns(work / "idac_d.txt", ("v-sweep", "i_d"))
    balance = read_columns(work / "idac_b.txt", ("v-sweep", "di_b"))
    if not np.array_equal(direct["v-sweep"], balance["v-sweep"]):
        raise SimulationError("the two DAC sweeps cover different voltages")
    return direct["v-sweep"], direct["i_d"], balance["di_b"]


def steering_charge(swaps, code=10):
    """Charge a conversion that the DAC's steering adds beyond its ideal currents (C), one run
    for each {tau, v0, v10, v20, v30} of V_d at the swaps."""
    header, netlist, folder = environment()
    charges = []
    for number, values in enumerate(swaps):
        params = {"code": code, **{name: f"{value:.6g}" for name, value in values.items()}}
        _, log = run(f"idac_steer_{code}_{number}", compose(DECKS / "idac_steer.sp", header, netlist, params=params),
                     folder)
        found = printed(log, ("charge_p", "charge_n", "current_d"))
        # one conversion, against the ideal arrays' -2 I_D tau
        moved = found["charge_p"][0] - found["charge_n"][0]
        charges.append(moved + 2 * found["current_d"][0] * values["tau"])
    return charges


def comparator_delay(header, netlist, folder):
    """Worse of the rising and falling delays of benches/cmp_delay.sp, in s."""
    _, log = run("cmp_delay", compose(ROOT / "benches" / "cmp_delay.sp", header, netlist), folder)
    delays = printed(log, ("delay_ns",))["delay_ns"]
    if len(delays) != 2:
        raise SimulationError(f"cmp_delay printed {len(delays)} delays, not 2")
    return max(delays) * 1e-9


def output_noise(header, netlist, folder, code):
    """Capacitance of each side and the one-side noise current of every block into it.

    A current Iin across the nodes moves V_d by 2 Iin / (j w C), and one that a block steers
    into one side moves it by I / (j w C), so each device's share of onoise over |V_d / Iin|^2
    is four times its one-side density. Devices of camp on outp or outn (the output cascodes
    and the CMFB's sensing pair) lie behind SA1. The rest of camp, and the bias that feeds
    it, lie ahead of it.
    """
    work, log = run("noise_out", compose(DECKS / "noise_out.sp", header, netlist, params={"code": code}), folder)
    values = printed(log, ("vcm", "zt_1khz"))
    capacitance = 2 / (2 * math.pi * 1e3 * values["zt_1khz"][0])
    vectors = read_raw(work / "noise_out.raw")
    frequency = vectors["frequency"]
    transimpedance = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]

    cells = Path(netlist).read_text()
    behind = {name for name, nets in subcircuit_nets(cells, "camp").items()
              if {"outp", "outn"} & set(nets[:3])}
    if not behind:
        raise SimulationError("no device of camp touches outp or outn")
    sources = noise_sources(vectors)
    resistors = silent_resistors(cells, sources, frequency)
    chopped, direct = {}, {}
    for device, density in sources.items():
        block, _, rest = device.partition(".")
        current = 4 * density / transimpedance
        if block == "xcamp" and rest.split(".")[0] in behind:
            group, name = direct, "camp_behind_sa1"
        elif block in ("xcamp", "xbias"):
            group, name = chopped, block[1:]
        elif block in ("xidac", "xinteg", "xcmp"):
            group, name = direct, block[1:]
        else:
            group, name = direct, "bench"
        group[name] = group.get(name, 0.0) + current
    return capacitance, values["vcm"][0], frequency, chopped, direct, resistors


def silent_resistors(cells, sources, frequency, instances=BLOCK_INSTANCES):
    """Number of the kit's poly resistors in the noise run, each checked to make noise at 1 kHz.

    A resistor model that drops its noise would leave the bias's share out of the estimate. A
    dummy piece with both ends on one net carries no current and makes no noise, so it is not
    counted.
    """
    checked = 0
    for instance, cell in instances.items():
        for name, nets in subcircuit_nets(cells, cell).items():
            if not any("__res_" in net for net in nets) or nets[0] == nets[1]:
                continue
            parts = [density for device, density in sources.items() if device.startswith(f"{instance}.{name}.")]
            if not parts or not all(np.interp(1e3, frequency, density) > 0 for density in parts):
                raise SimulationError(f"resistor {instance}.{name} makes no noise in the noise run")
            checked += 1
    return checked


def comparator_noise(header, netlist, folder):
    """Input-referred noise density of the comparator, its output noise over the gain at 1 kHz."""
    work, log = run("noise_cmp", compose(DECKS / "noise_cmp.sp", header, netlist), folder)
    gain = printed(log, ("gain_1khz",))["gain_1khz"][0]
    vectors = read_raw(work / "noise_cmp.raw")
    return vectors["frequency"], vectors["onoise_spectrum"] / gain ** 2


def characterise(code=10, shared=None):
    """Parameters at the corner that signoff set. shared holds the runs that the code does not move."""
    header, netlist, folder = environment()
    if shared is None:
        shared = {}
    if not shared:
        shared["edge"] = edge_steps(header, netlist, folder)
        shared["delay"] = comparator_delay(header, netlist, folder)
        shared["cmp"] = comparator_noise(header, netlist, folder)
    voltage, i_d, di_b = dac_currents(header, netlist, folder, code)
    capacitance, common_mode, frequency, chopped, direct, resistors = output_noise(header, netlist, folder, code)
    return Parameters(
        corner=os.environ.get("SIGNOFF_CORNER", "unknown"),
        capacitance=capacitance,
        edge_dc_ff=shared["edge"][0],
        edge_step=shared["edge"][1],
        node_voltage=voltage,
        i_d=i_d,
        di_b=di_b,
        common_mode=common_mode,
        cmp_delay=shared["delay"],
        frequency=frequency,
        noise_chopped=chopped,
        noise_direct=direct,
        cmp_frequency=shared["cmp"][0],
        cmp_noise=shared["cmp"][1],
        noisy_resistors=resistors,
    )


def transistor_gain():
    """ns/fF of the whole converter from benches/convert.sp, (tau(+200) + |tau(-200)|) / 400 fF."""
    sys.path.insert(0, str(ROOT / "scripts"))
    from durations import WaveformError, read_waveform
    from figures import convert

    header, netlist, folder = environment()
    top = (ROOT / "cells" / "vitra_duty.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "vitra_duty.spice").write_text(top)
    text = compose(ROOT / "benches" / "convert.sp", header, netlist,
                   extra=[folder / "vitra_duty.spice", ROOT / "benches" / "rig.inc"])
    work, _ = run("convert", text, folder, minutes=30)
    try:
        widths = [value for name, value in convert(read_waveform(work / "pwm.txt")) if name == "tau_fs_us"]
    except WaveformError as error:
        raise SimulationError(f"convert: {error}") from None
    if len(widths) != 2 or not all(math.isfinite(width) for width in widths):
        raise SimulationError(f"convert gave full-scale widths {widths}")
    return sum(widths) / (2 * 200.0) * 1e3
