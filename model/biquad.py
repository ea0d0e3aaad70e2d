"""Small-signal equations of the single-CCII- biquad with the conveyor's errors."""

import dataclasses
import math

import numpy as np


@dataclasses.dataclass
class Biquad:
    rx1: float = 703e3
    rz: float = 1.407e6
    c1: float = 20e-12
    c1z: float = 20e-12
    alpha: float = 1.0      # Iz / -Ix
    beta: float = 1.0       # Vx / Vy at DC
    follower_hz: float = math.inf   # lag of Vx behind Vy
    rx: float = 0.0         # resistive part of Zx
    lx: float = 0.0         # inductive part of Zx
    rzo: float = math.inf   # Z output resistance
    cz: float = 0.0         # Z to ground
    cx: float = 0.0         # X to ground, copied to Z by the mirror

    def response(self, freqs):
        """lp / vin at the given frequencies.

        Z node:  vz (s (C1z + Cz) + G) = s C1z v1 - alpha (u + s Cx Vx)
        lp node: u = (Vx - v1) / (Rx1 + Zx) = s (C1 + C1z) v1 - s C1z vz
        with G = 1/Rz + 1/rzo and Vx = beta Vy / (1 + s/p).
        """
        s = 2j * math.pi * np.asarray(freqs, dtype=float)
        rx1 = self.rx1 + self.rx + s * self.lx
        conductance = 1 / self.rz + 1 / self.rzo
        numerator = conductance + s * (self.c1z + self.cz - self.alpha * self.c1z) - self.alpha * rx1 * self.cx * self.c1z * s ** 2
        denominator = (conductance + s * (self.c1z + self.cz - self.alpha * self.c1z + rx1 * (self.c1 + self.c1z) * conductance)
                       + s ** 2 * rx1 * ((self.c1 + self.c1z) * (self.c1z + self.cz) - self.c1z ** 2))
        follower = self.beta / (1 + s / (2 * math.pi * self.follower_hz))
        return follower * numerator / denominator

    def pole_pair(self):
        """f0 (Hz) and Q of the denominator's pole pair, for a real Zx (lx = 0)."""
        rx1 = self.rx1 + self.rx
        conductance = 1 / self.rz + 1 / self.rzo
        a0 = conductance
        a1 = self.c1z + self.cz - self.alpha * self.c1z + rx1 * (self.c1 + self.c1z) * conductance
        a2 = rx1 * ((self.c1 + self.c1z) * (self.c1z + self.cz) - self.c1z ** 2)
        w0 = math.sqrt(a0 / a2)
        return w0 / 2 / math.pi, w0 * a2 / a1
