"""What the block runs give the model at one corner: the model's parameters, in one place."""

import dataclasses

import numpy as np


@dataclasses.dataclass
class Parameters:
    """What the block runs give at one corner. Currents and charges are per integrator side."""

    corner: str
    capacitance: float                 # F on each integrator node, every load in place
    edge_dc_ff: np.ndarray             # dC of the edge runs
    edge_step: np.ndarray              # V of V_d per excitation edge at each dC
    node_voltage: np.ndarray           # V, the DAC sweep
    i_d: np.ndarray                    # A of I_D at each node voltage
    di_b: np.ndarray                   # A of dI_B at each node voltage
    common_mode: float                 # V, the integrator's common mode
    cmp_delay: float                   # s on the 10 mV/us ramp, worse direction
    frequency: np.ndarray              # Hz of the noise runs
    noise_chopped: dict                # A^2/Hz into one side, from blocks ahead of SA1
    noise_direct: dict                 # A^2/Hz into one side, from blocks behind SA1
    cmp_frequency: np.ndarray          # Hz of the comparator's noise run
    cmp_noise: np.ndarray              # V^2/Hz at the comparator's input
    noisy_resistors: int = 0           # poly resistors found making noise in the noise run
    steer_dc_ff: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))  # dC > 0 of the steering runs
    steer_charge: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))  # C a conversion beyond the ideal DAC's
