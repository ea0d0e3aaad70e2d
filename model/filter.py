"""The single-CCII- low-pass biquad around the conveyor model, and its output noise.

Nodes x, lp and z, and the X current, solved at each frequency:

    X port     Vx + Zx Ix = beta Vy
    X current  Ix = g1 (Vx - Vlp) + s Cx1 Vx
    lp         g1 (Vx - Vlp) = s Clp Vlp + s C1z (Vlp - Vz)
    z          -alpha (Ix + (gx + s Cx) Vx) - Yz Vz + s C1z (Vlp - Vz) = Vz (gz + s Cnz)

Clp holds the C1 bank with its bottom plate's shunt (C1 faces its top plate to
vss), the C1z bank's top shunt, Rx1's far end, the wire and the load. Cnz holds the C1z bank's bottom shunt, Rz's near end, the wire with Z's
balance capacitor, and bp's load, since Z is the band-pass output bp.
Each resistor string is a pi section: half its poly capacitance at each end, and
between them g = 1/(R + sL). For a uniform line L is R^2 C/6, which moves f0 by
about 0.7 % through Rz and must not be left out.
"""

import dataclasses
import math

import numpy as np

from model.bank import Bank
from model.conveyor import Conveyor, ConveyorNoise, Flicker, ModelError, checked

BOLTZMANN = 1.380649e-23
NOISE_BAND_HZ = (100.0, 8000.0)
FULL_SCALE_VPP = 0.4
OUTPUTS = {"lp": 2, "bp": 3}


def output_index(output):
    if output not in OUTPUTS:
        raise ModelError(f"no output {output!r}: the filter has {', '.join(OUTPUTS)}")
    return OUTPUTS[output]


@dataclasses.dataclass
class Passives:
    rx1: float
    rz: float
    rx1_l: float = 0.0     # series inductance of the distributed line
    rz_l: float = 0.0
    rx1_end: float = 0.0   # poly capacitance at each end
    rz_end: float = 0.0
    lp_wire: float = 0.0
    z_wire: float = 0.0
    load: float = 1e-12
    bp_load: float = 0.0
    source: float = 10e3   # the bench's source resistance, for its noise only

    def __post_init__(self):
        checked(self, positive=("rx1", "rz"), finite=("rx1", "rz", "rx1_l", "rz_l", "rx1_end", "rz_end", "lp_wire", "z_wire", "load", "bp_load", "source"))
        if min(self.rx1_l, self.rz_l, self.rx1_end, self.rz_end, self.lp_wire, self.z_wire, self.load, self.bp_load, self.source) < 0:
            raise ModelError("an inductance, a capacitance or the source resistance is negative")


@dataclasses.dataclass
class Filter:
    conveyor: Conveyor
    bank: Bank
    passives: Passives
    noise: ConveyorNoise = dataclasses.field(default_factory=ConveyorNoise)
    vcm_noise: Flicker = dataclasses.field(default_factory=Flicker)
    temp: float = 27.0
    code: int = 27

    def _system(self, freqs):
        """The nodal matrix over (Vx, Ix, Vlp, Vz), one for each frequency."""
        freqs = np.asarray(freqs, dtype=float)
        if freqs.ndim != 1 or len(freqs) == 0 or np.any(~np.isfinite(freqs)) or np.any(freqs <= 0):
            raise ModelError("frequencies must be positive and finite")
        s = 2j * math.pi * freqs
        conveyor, parts = self.conveyor, self.passives
        bank = self.bank.at(self.code)
        c1 = bank.main + bank.bottom
        c_lp = c1 + bank.top + parts.rx1_end + parts.lp_wire + parts.load
        c_nz = bank.bottom + parts.rz_end + parts.z_wire + parts.bp_load
        alpha, zx, yz = conveyor.alpha_of(s), conveyor.zx_of(s), conveyor.yz_of(s)
        g1, gz = 1 / (parts.rx1 + s * parts.rx1_l), 1 / (parts.rz + s * parts.rz_l)

        matrix = np.zeros((len(s), 4, 4), dtype=complex)
        # X port
        matrix[:, 0, 0] = 1
        matrix[:, 0, 1] = zx
        # X current
        matrix[:, 1, 0] = -g1 - s * parts.rx1_end
        matrix[:, 1, 1] = 1
        matrix[:, 1, 2] = g1
        # lp
        matrix[:, 2, 0] = g1
        matrix[:, 2, 2] = -g1 - s * c_lp - s * bank.main
        matrix[:, 2, 3] = s * bank.main
        # z
        matrix[:, 3, 0] = -alpha * (conveyor.gx + s * conveyor.cx)
        matrix[:, 3, 1] = -alpha
        matrix[:, 3, 2] = s * bank.main
        matrix[:, 3, 3] = -yz - s * bank.main - gz - s * c_nz
        return s, matrix

    def response(self, freqs, output="lp"):
        """lp / vin, or bp / vin with the input and Rz's far end referred to vcm."""
        s, matrix = self._system(freqs)
        drive = np.zeros((len(s), 4), dtype=complex)
        drive[:, 0] = self.conveyor.beta_of(s)
        return np.linalg.solve(matrix, drive[..., None])[:, output_index(output), 0]

    def noise_density(self, freqs, output="lp"):
        """Output noise density at lp or bp in V/rtHz, in all and from each source, with the sources uncorrelated."""
        s, matrix = self._system(freqs)
        freqs = np.asarray(freqs, dtype=float)
        parts = self.passives
        g1 = 1 / (parts.rx1 + s * parts.rx1_l)
        kt4 = 4 * BOLTZMANN * (self.temp + 273.15)
        beta = self.conveyor.beta_of(s)

        # each source as a unit drive and its density
        sources = {}
        unit = np.zeros((len(s), 4), dtype=complex)
        unit[:, 0] = beta
        sources["ea"] = (unit, self.noise.ea.density(freqs))
        sources["source"] = (unit, np.full(len(s), kt4 * parts.source))
        unit = np.zeros((len(s), 4), dtype=complex)
        unit[:, 1], unit[:, 2] = -g1, g1
        sources["rx1"] = (unit, np.full(len(s), kt4 * parts.rx1))
        unit = np.zeros((len(s), 4), dtype=complex)
        unit[:, 3] = -1
        sources["rz"] = (unit, np.full(len(s), kt4 / parts.rz))
        sources["z"] = (unit, self.noise.z.density(freqs))
        # vcm moves the input, which the bench refers to it, and the far end of Rz together
        unit = np.zeros((len(s), 4), dtype=complex)
        unit[:, 0], unit[:, 3] = beta, -1 / parts.rz
        sources["vcm"] = (unit, self.vcm_noise.density(freqs))

        names = list(sources)
        drives = np.stack([sources[name][0] for name in names], axis=2)
        gains = np.abs(np.linalg.solve(matrix, drives)[:, output_index(output), :])
        each = {name: gains[:, k] * np.sqrt(sources[name][1]) for k, name in enumerate(names)}
        total = np.sqrt(sum(value ** 2 for value in each.values()))
        return total, each

    def noise_vrms(self, band=NOISE_BAND_HZ, points=400, output="lp"):
        """Output noise integrated over the band, in Vrms."""
        return self.noise_shares(band, points, output)["total"]

    def noise_shares(self, band=NOISE_BAND_HZ, points=400, output="lp"):
        """Output noise of each source and in all, integrated over the band, in Vrms."""
        freqs = np.geomspace(band[0], band[1], points)
        total, each = self.noise_density(freqs, output)

        def integrated(density):
            power = density ** 2
            return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freqs))))

        return {**{name: integrated(density) for name, density in each.items()}, "total": integrated(total)}

    def dynamic_range_db(self):
        """A full-scale sine of 400 mVpp over the integrated output noise."""
        return 20 * math.log10(FULL_SCALE_VPP / (2 * math.sqrt(2)) / self.noise_vrms())

    def at_code(self, code):
        return dataclasses.replace(self, code=code)
