#!/usr/bin/env python3
"""Model of vitra-duty: transfer, offset, nonlinearity and resolution from block simulations.

Run by signoff as a command bench at each corner. `bench` prints the model's figures and its
gain error against a two-point run of the transistor converter; `transfer` and `codes` print
the long records. Resolution is an estimate from .noise, because ngspice has no periodic noise
analysis.
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

from blocks import SimulationError, characterise, steering_charge, transistor_gain

V_EXCITE = 0.8            # V, step of E
T_CLOCK = 20e-6           # s, CLK period; one window
T_CONVERSION = 40e-6      # s, CK2 period; one conversion of four edges
F_CHOP = 1 / T_CLOCK      # SA1 runs at CLK
EDGES = 4
F_LOW = 1.0               # Hz, lower end of the noise integral
FOLD_HARMONICS = 199      # odd harmonics of the chopper kept in the fold
FULL_SCALE_FF = 200.0
STEER_POINTS = np.array([0.125, 0.25, 0.5, 0.75, 1.0])   # of the span, for the steering runs


class Model:
    def __init__(self, parameters, span_ff=FULL_SCALE_FF):
        self.p = parameters
        self.span = span_ff
        # charge of one edge against dC, a cubic through the runs
        self.edge_fit = np.polyfit(parameters.edge_dc_ff, parameters.capacitance * parameters.edge_step, 3)

    # transfer

    def edge_charge(self, dc_ff):
        """Q_edge = K (2 dC) V_E, as the amplifier delivers it, C of each side."""
        return np.polyval(self.edge_fit, dc_ff)

    def charge_gain(self):
        """K, the amplifier's ratio of delivered charge to the differential input charge."""
        slope = np.polyval(np.polyder(self.edge_fit), 0.0)     # C per fF
        return slope / (2 * 1e-15 * V_EXCITE)

    def dac(self, voltage):
        return (float(np.interp(voltage, self.p.node_voltage, self.p.i_d)),
                float(np.interp(voltage, self.p.node_voltage, self.p.di_b)))

    def ramp(self):
        """Slope of V_d during the pulse, (I_D + dI_B) / C, in V/s."""
        i_d, di_b = self.dac(self.p.common_mode)
        return (i_d + di_b) / self.p.capacitance

    def steering(self, dc_ff):
        """Charge that the DAC's steering adds to a conversion beyond the ideal currents' (C).

        The runs give it for dC > 0, and the arrays are taken as symmetric, so it is odd in dC.
        """
        if len(self.p.steer_dc_ff) == 0:
            return 0.0
        points = np.concatenate(([0.0], self.p.steer_dc_ff))
        charges = np.concatenate(([0.0], self.p.steer_charge))
        charge = float(np.interp(abs(dc_ff), points, charges))
        return charge if dc_ff >= 0 else -charge

    def pulse(self, dc_ff):
        """Mean signed pulse width by charge balance over one conversion.

        tau = (Q_CA + Q_steer) / (2 I_D) with Q_CA = 4 Q_edge. The DAC feeds the lower node
        during the pulse, which climbs from V_cm - |V_d|/2 to V_cm, so I_D is taken at
        V_cm - |V_d|/4. Past half a window (10 us) the pulse takes its window's second edge,
        I_D leaves a fixed T_clk I_D, and the rest is balanced by dI_B.
        """
        charge = EDGES * self.edge_charge(dc_ff) + self.steering(dc_ff)
        tau = abs(charge) / (2 * self.dac(self.p.common_mode)[0])
        ramp = self.ramp()
        for _ in range(20):
            start = ramp * tau
            i_d, di_b = self.dac(self.p.common_mode - start / 4)
            tau = abs(charge) / (2 * i_d)
        if tau > T_CLOCK / 2:
            tau = (abs(charge) - T_CLOCK * (i_d - di_b)) / (2 * di_b)
        return math.copysign(min(tau, T_CLOCK), charge)

    def swaps(self, dc_ff):
        """tau and V_d at the steering swaps of a settled conversion at dC > 0, POL = 0.

        The pulse ends with V_d at zero, 20 us + tau into the conversion. Each CLK edge swaps the
        arrays before its charge s arrives, and between edges I_D - dI_B moves V_d by delta a
        half window, down in the first half of each window and up in the second.
        """
        tau = abs(self.pulse(dc_ff))
        i_d, di_b = self.dac(self.p.common_mode)
        step = abs(self.edge_charge(abs(dc_ff))) / self.p.capacitance
        delta = (i_d - di_b) * (T_CLOCK / 2) / self.p.capacitance
        at_30 = delta * (T_CLOCK / 2 - tau) / (T_CLOCK / 2)
        at_0 = at_30 + step - delta
        at_10 = at_0 + step - delta
        at_20 = at_10 + step + delta
        return {"tau": tau, "v0": at_0, "v10": at_10, "v20": at_20, "v30": at_30}

    def steer_ff(self):
        """The steering charge at full scale, in fF of dC."""
        per_ff = EDGES * np.polyval(np.polyder(self.edge_fit), 0.0)
        return self.steering(self.span) / per_ff

    def gain(self):
        """ns/fF, from the pulses at +-200 fF (the span) as the converter's own two-point run takes it."""
        return (self.pulse(self.span) - self.pulse(-self.span)) / (2 * self.span) * 1e9

    def offset(self):
        """dC in fF at which the amplifier delivers no charge."""
        roots = [root.real for root in np.roots(self.edge_fit) if abs(root.imag) < 1e-9 and abs(root.real) < FULL_SCALE_FF]
        if not roots:
            raise ValueError("the edge charge does not cross zero within +-200 fF")
        return min(roots, key=abs)

    def nonlinearity(self, points=9):
        """End-point nonlinearity of tau over +-200 fF, % of the full-scale width."""
        dc = np.linspace(-FULL_SCALE_FF, FULL_SCALE_FF, points)
        tau = np.array([self.pulse(value) for value in dc])
        line = tau[0] + (tau[-1] - tau[0]) * (dc - dc[0]) / (dc[-1] - dc[0])
        return float(np.max(np.abs(tau - line)) / np.max(np.abs(tau)) * 100)

    def sign_margin(self, dc_ff=10.0):
        """V_d left on POL's side at the inactive window's start, in V.

        One edge s dC, less the overshoot of the comparator's delay (I_D + dI_B) t_d / C and
        the arrays' memory (I_D - dI_B) tau / C of the last pulse.
        """
        i_d, di_b = self.dac(self.p.common_mode)
        edge = self.edge_charge(dc_ff) / self.p.capacitance
        overshoot = self.ramp() * self.p.cmp_delay
        memory = (i_d - di_b) * abs(self.pulse(dc_ff)) / self.p.capacitance
        return edge - overshoot - memory

    # noise

    def fold(self, density):
        """Chopper folding, S'(f) = sum over odd k of (2/(pi k))^2 [S(k f_ch - f) + S(k f_ch + f)].

        The square wave's weights add up to 1, so white noise keeps its level, and the
        amplifier's flicker moves to the odd harmonics of CLK.
        """
        frequency = self.p.frequency
        band = self.band()
        folded = np.zeros_like(band)
        weight = 0.0
        for k in range(1, FOLD_HARMONICS + 1, 2):
            coefficient = (2 / (math.pi * k)) ** 2
            for image in (k * F_CHOP - band, k * F_CHOP + band):
                folded += coefficient * loglog(image, frequency, density)
            weight += 2 * coefficient
        # harmonics past the last one, at the top of the run's band
        folded += (1 - weight) * density[-1]
        return folded

    def band(self):
        """1 Hz to half the conversion rate, where one conversion's charge noise lies."""
        return np.logspace(np.log10(F_LOW), np.log10(1 / (2 * T_CONVERSION)), 400)

    def charge_noise(self, density, chopped):
        """<q_n^2> = T^2 times the integral of S from 1 Hz to 1/(2T), one-sided S."""
        band = self.band()
        spectrum = self.fold(density) if chopped else loglog(band, self.p.frequency, density)
        return T_CONVERSION ** 2 * np.trapezoid(spectrum, band)

    def jitter(self):
        """Pulse-width jitter of each block, s rms.

        Charge noise gives tau_n = q_n / (2 I_D). The comparator's noise moves the level at
        which each pulse ends, and the next pulse starts from that level, so its sampled
        difference 4 sin^2(pi f T) acts, divided by the ramp's slope.
        """
        i_d = self.dac(self.p.common_mode)[0]
        parts = {}
        for block, density in self.p.noise_chopped.items():
            parts[block] = math.sqrt(self.charge_noise(density, True)) / (2 * i_d)
        for block, density in self.p.noise_direct.items():
            parts[block] = math.sqrt(self.charge_noise(density, False)) / (2 * i_d)
        parts["cmp"] = math.sqrt(sampled_difference(self.p.cmp_frequency, self.p.cmp_noise)) / self.ramp()
        return parts

    def resolution(self):
        """fF rms of one conversion, every block's jitter added in power and divided by the gain."""
        parts = {block: value * 1e9 / self.gain() for block, value in self.jitter().items()}
        return math.sqrt(sum(value ** 2 for value in parts.values())), parts


def loglog(x, xp, fp):
    """Interpolation of a density on log-log axes, held at its ends."""
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, 1e-300))))


def sampled_difference(frequency, density, period=T_CONVERSION):
    """Variance of v(t) - v(t - T), the integral of S(f) 4 sin^2(pi f T) from 1 Hz.

    The weight swings every 1/T, far finer than a .noise run's points, so it is taken exactly
    up to 100/T on a fine grid and by its mean of 2 above.
    """
    corner = 100 / period
    low = np.linspace(F_LOW, corner, 200001)
    high = np.logspace(np.log10(corner), np.log10(frequency[-1]), 2001)
    if frequency[-1] <= corner:
        raise ValueError(f"the noise run stops at {frequency[-1]:.3g} Hz, below {corner:.3g} Hz")
    weighted = np.trapezoid(loglog(low, frequency, density) * 4 * np.sin(math.pi * low * period) ** 2, low)
    return weighted + np.trapezoid(2 * loglog(high, frequency, density), high)


def gain_error(model_gain, transistor_gain):
    """|model - transistors| / transistors, in %."""
    if not transistor_gain > 0 or not math.isfinite(model_gain):
        raise ValueError(f"gains {model_gain} and {transistor_gain} can't be compared")
    return abs(model_gain - transistor_gain) / transistor_gain * 100


def cmfb_held(capacitance, reference, tolerance=0.05):
    """Whether the CMFB still holds the nodes at a code, from the node capacitance of its noise run.

    The DAC's I_D + dI_B always flows into the nodes, and the CMFB must take it. Past its range
    the common mode runs towards vdd, devices on the nodes leave saturation, and the capacitance
    seen at 1 kHz grows far beyond the integrator's (15.6 pF against 9.1 pF at ss_cold, code 27).
    """
    if not (capacitance > 0 and reference > 0):
        raise ValueError(f"node capacitances {capacitance} and {reference} can't be compared")
    return abs(capacitance / reference - 1) <= tolerance


def steered(parameters, span_ff=FULL_SCALE_FF, code=10):
    """The parameters with the DAC's steering charge, from DAC runs that follow the V_d that the
    model without it gives at five points of the span."""
    plain = Model(parameters, span_ff)
    points = span_ff * STEER_POINTS
    charges = steering_charge([plain.swaps(dc) for dc in points], code)
    return dataclasses.replace(parameters, steer_dc_ff=points, steer_charge=np.array(charges))


def figures(model):
    resolution, parts = model.resolution()
    i_d, di_b = model.dac(model.p.common_mode)
    rows = [
        ("charge_gain", model.charge_gain()),
        ("capacitance_pf", model.p.capacitance * 1e12),
        ("i_d_na", i_d * 1e9),
        ("di_b_na", di_b * 1e9),
        ("ramp_mv_per_us", model.ramp() * 1e-3),
        ("tau_fs_us", model.pulse(FULL_SCALE_FF) * 1e6),
        ("gain_ns_per_ff", model.gain()),
        ("offset_ff", model.offset()),
        ("inl_pct_fs", model.nonlinearity()),
        ("sign_margin_mv", model.sign_margin() * 1e3),
        ("steer_fs_ff", model.steer_ff()),
    ]
    rows += [(f"noise_{block}_ff", value) for block, value in sorted(parts.items())]
    rows.append(("noisy_resistors", model.p.noisy_resistors))
    rows.append(("resolution_ff", resolution))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", choices=("bench", "transfer", "codes"))
    args = parser.parse_args(argv)
    try:
        if args.run == "bench":
            model = Model(steered(characterise()))
            rows = figures(model)
            measured = transistor_gain()
            rows += [("transistor_gain_ns_per_ff", measured), ("gain_error_pct", gain_error(model.gain(), measured))]
        elif args.run == "transfer":
            model = Model(steered(characterise()))
            rows = []
            for dc in np.linspace(-250, 250, 41):
                rows += [("point_ff", dc), ("tau_us", model.pulse(dc) * 1e6)]
        else:
            rows = []
            shared = {}
            reference = None
            for code in range(1, 32):
                parameters = characterise(code=code, shared=shared)
                reference = reference or parameters.capacitance
                # the span whose full-scale pulse is 8 us, as at code 10 and 200 fF
                span = min(FULL_SCALE_FF, 20.0 * code)
                model = Model(steered(parameters, span, code), span_ff=span)
                rows += [("code", code), ("common_mode_v", parameters.common_mode),
                         ("cmfb_held", int(cmfb_held(parameters.capacitance, reference))),
                         ("gain_ns_per_ff", model.gain()), ("resolution_ff", model.resolution()[0])]
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
