"""The six-bit trim bank as a capacitive three-terminal network.

Each bank is a fixed part and six binary-weighted parts of one unit cell. A part
that is on adds its MIM capacitance between top and bot, and the junctions of its
switches to ground at each plate; a part that is off leaves only its switch
junctions, which the fixed part (code 0) already holds. So at any code

    C(code) = C(0) + sum over the bits that are set of the part's step

for each of the three capacitances.
"""

import dataclasses

from model.conveyor import ModelError, checked

BITS = 6


@dataclasses.dataclass
class Capacitances:
    main: float    # top to bot
    top: float     # top to ground
    bottom: float  # bot to ground

    def __post_init__(self):
        checked(self, finite=("main", "top", "bottom"))

    def __add__(self, other):
        return Capacitances(self.main + other.main, self.top + other.top, self.bottom + other.bottom)


@dataclasses.dataclass
class Bank:
    fixed: Capacitances
    steps: list

    def __post_init__(self):
        if len(self.steps) != BITS:
            raise ModelError(f"a bank has {BITS} parts, not {len(self.steps)}")
        if not self.fixed.main > 0 or any(not step.main > 0 for step in self.steps):
            raise ModelError("every part of a bank must add capacitance between its plates")

    def at(self, code):
        if not 0 <= code < 2 ** BITS or code != int(code):
            raise ModelError(f"trim code {code} is outside 0 to {2 ** BITS - 1}")
        total = self.fixed
        for bit, step in enumerate(self.steps):
            if int(code) >> bit & 1:
                total = total + step
        return total
