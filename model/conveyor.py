"""The CCII- with its errors, as the filter sees it at its three ports.

    Vx = beta(s) Vy - Zx(s) Ix               Ix flows out of X into Rx1
    Iz = -alpha(s) (Ix + (gx + s Cx) Vx) - Yz(s) Vz    Iz flows out of Z into the filter

with beta(s) = beta / (1 + s/wb), alpha(s) = alpha / (1 + s/wa), Zx = rx + s lx
and Yz = 1/rzo + s Cz. With no current out of X, the X pair still carries
(gx + s Cx) Vx: Cx is the EA's gate at X and the wiring, and gx is the pair's own
output conductance, which the copies do not see and the loop cancels at the gates.
The mirror copies that current to Z.
"""

import dataclasses
import math

import numpy as np


class ModelError(ValueError):
    pass


def checked(instance, positive=(), finite=()):
    """Raise ModelError unless every named field is a finite number, and the positive ones above zero."""
    for name in (*positive, *finite):
        value = getattr(instance, name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
            raise ModelError(f"{type(instance).__name__}.{name} is {value!r}, not a number")
        if name in positive and not value > 0:
            raise ModelError(f"{type(instance).__name__}.{name} is {value!r}, but must be above zero")
        if name in finite and not math.isfinite(value):
            raise ModelError(f"{type(instance).__name__}.{name} is {value!r}, but must be finite")


@dataclasses.dataclass
class Conveyor:
    beta: float = 1.0
    beta_pole_hz: float = math.inf
    alpha: float = 1.0
    alpha_pole_hz: float = math.inf
    rx: float = 0.0
    lx: float = 0.0
    gx: float = 0.0
    cx: float = 0.0
    rzo: float = math.inf
    cz: float = 0.0

    def __post_init__(self):
        checked(self, positive=("beta", "beta_pole_hz", "alpha", "alpha_pole_hz", "rzo"), finite=("beta", "alpha", "rx", "lx", "gx", "cx", "cz"))
        if self.cx < 0 or self.cz < 0:
            raise ModelError(f"Cx {self.cx:g} F and Cz {self.cz:g} F must not be negative")

    def beta_of(self, s):
        return self.beta / (1 + s / (2 * math.pi * self.beta_pole_hz))

    def alpha_of(self, s):
        return self.alpha / (1 + s / (2 * math.pi * self.alpha_pole_hz))

    def zx_of(self, s):
        return self.rx + s * self.lx

    def yz_of(self, s):
        return 1 / self.rzo + s * self.cz


@dataclasses.dataclass
class Flicker:
    """A noise density with a 1/f corner: S(f) = white (1 + corner_hz / f), in V^2/Hz or A^2/Hz."""

    white: float = 0.0
    corner_hz: float = 0.0

    def __post_init__(self):
        checked(self, finite=("white", "corner_hz"))
        if self.white < 0 or self.corner_hz < 0:
            raise ModelError(f"a noise density of {self.white:g} with a corner at {self.corner_hz:g} Hz is negative")

    def density(self, freqs):
        return self.white * (1 + self.corner_hz / np.asarray(freqs, dtype=float))


@dataclasses.dataclass
class ConveyorNoise:
    """The core's own noise: input-referred at Y (the EA, X stage and bias), and the current out of Z into a short."""

    ea: Flicker = dataclasses.field(default_factory=Flicker)
    z: Flicker = dataclasses.field(default_factory=Flicker)
