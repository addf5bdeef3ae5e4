"""Model of the held sync tip: what the keyed loop leaves on D when the key opens, and how the
line shows it.

Every voltage is on D = OUTP - OUTN in volts, every charge in coulombs, every capacitance in
farads and every time in seconds. The parameters come from block runs at one corner
(clamp.model_bench).
"""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23


@dataclass
class Parameters:
    target: float             # VTP - VTN at the reference sources
    gain: float               # OTA's differential gain at the held level
    offset: float             # OTA's input offset on D
    reference_shift: float    # target at the pins less the target at the sources
    start: float              # distance from lock when the key closes
    window: float             # key window
    tau: float                # time constant of the keyed loop's settling tail
    charge_p: float           # charge into OUTP as the key opens
    charge_n: float
    cap_p: float              # capacitance of OUTP with the key open
    cap_n: float
    leak_p: float             # current into OUTP with the key open, held line
    leak_n: float
    leak_white_p: float       # the same on a white line
    leak_white_n: float
    coupling_sync: float      # D's gain from CVBS between the tip and the porch
    coupling_flat: float      # and between the porch and the flat
    sync_amplitude: float     # CVBS from the porch down to the tip
    hold: float               # effective hold of the tip as the line shows it
    noise: float              # rms noise on D as the key opens, from .noise
    temperature: float        # kelvin
    az_ratio: float           # main pairs' gm over the auxiliary pairs' gm
    az_step_p: float          # step of the P hold capacitor as AZ falls
    az_step_n: float
    az_shift: float           # OAP - OAN in the sample phase less OAP - OAN after it

    def __post_init__(self):
        for name in ("gain", "tau", "window", "cap_p", "cap_n", "temperature", "az_ratio"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")


def unzeroed_error(p):
    """Settled D against the target with no correction stored: offset and reference shift, and
    the finite gain's share of the distance from the OTA's quiescent D (zero, by symmetry) to
    the target."""
    quiescent = 0.0
    return p.gain / (1 + p.gain) * (p.offset + p.reference_shift) + (quiescent - p.target) / (1 + p.gain)


def autozero_residual(p):
    """What the sample phase leaves on D. It stores the level that nulls the output current of
    every device, the auxiliary pairs' own offset included, so what remains is the hold
    capacitors' steps as AZ falls, through the auxiliary pairs, and the output's shift between
    the sample phase and the key over the gain."""
    return -(p.az_step_p - p.az_step_n) / p.az_ratio + p.az_shift / p.gain


def static_error(p):
    """Settled D against the target after a sample phase: the reference shift, which the sample
    phase takes as the target, and the auto-zero residual."""
    return p.gain / (1 + p.gain) * p.reference_shift + autozero_residual(p)


def settling(p):
    return p.start * math.exp(-p.window / p.tau)


def injection(p):
    return p.charge_p / p.cap_p - p.charge_n / p.cap_n


def drift(p, leak_p, leak_n):
    """Rate of change of the held D from the nodes' leakage, V/s."""
    return leak_p / p.cap_p - leak_n / p.cap_n


def held_error(p):
    return static_error(p) + settling(p) + injection(p)


def coupling(p):
    """The tip as the line shows it is the porch less the flat's coupling gain times the sync
    amplitude, so the gain's change with level moves it."""
    return (p.coupling_sync - p.coupling_flat) * p.sync_amplitude


def leakage(p):
    return drift(p, p.leak_p, p.leak_n) * p.hold


def tip_error(p):
    return held_error(p) + coupling(p) + leakage(p)


def droop(p, hold=60e-6):
    return abs(drift(p, p.leak_white_p, p.leak_white_n)) * hold


def ktc_noise(p):
    """Sampled thermal noise of the two held nodes, on D."""
    return math.sqrt(BOLTZMANN * p.temperature * (1 / p.cap_p + 1 / p.cap_n))


def effective_hold(key_end, porch, flat, sync_amplitude, flat_step):
    """Hold that drift acts over in the tip as the line shows it.

    The porch and the flat are the middles of the two windows that the tip is referred from,
    all three times after the sync's leading edge. Drift raises the porch by r * (porch - key_end)
    and the coupling gain read from porch to flat by r * (flat - porch) / flat_step.
    """
    before_porch = porch - key_end
    if before_porch <= 0 or flat <= porch or flat_step <= 0:
        raise ValueError("the porch must follow the key and the flat the porch")
    return before_porch - (flat - porch) * sync_amplitude / flat_step
