"""ngspice sessions driven through a pipe: any deck, and the macro in its bench fixture."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model.trim import BITS

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"is not available|Undefined parameter|Unable to open|could not find|singular matrix", re.I)


class SimulationError(RuntimeError):
    pass


def bits(code):
    if not 0 <= code < 2 ** BITS or code != int(code):
        raise ValueError(f"trim code {code} is outside 0 to {2 ** BITS - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def magnitude_db(value):
    """Gain in dB of one complex transfer value."""
    magnitude = abs(complex(value))
    if not np.isfinite(magnitude) or magnitude == 0:
        raise SimulationError(f"no gain can be read from {value!r}")
    return 20 * np.log10(magnitude)


class Session:
    """ngspice in pipe mode. Every command batch ends with a marker, and any error line raises."""

    def __init__(self, folder, header, netlist, includes, lines, log_name="session.log", title="fixture"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{title}.sp"
        deck.write_text("\n".join([
            f"* {title}",
            f'.include "{header}"',
            f'.include "{netlist}"',
            *[f'.include "{ROOT / name}"' for name in includes],
            *lines,
            ".end", ""]))
        self.log = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.command("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", f"source {deck.name}")

    def command(self, *lines):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise SimulationError(f"ngspice ended during: {'; '.join(lines)}")
        self.log.flush()
        # the echo command itself is printed back after the prompt
        found = [line.strip() for line in output if ERROR.search(line) and not line.lstrip().startswith("ngspice")]
        if found:
            raise SimulationError(f"ngspice: {found[0]} (during: {'; '.join(lines)[:200]})")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def value(self, name, *lines):
        """A scalar printed by 'print name' after the lines."""
        for line in self.command(*lines, f"print {name}"):
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line, re.I)
            if match:
                return float(match[1])
        raise SimulationError(f"ngspice printed no value for {name}")

    def table(self, expression, *lines):
        """Columns of 'wrdata' for one vector: scale and value, or scale, real and imaginary."""
        path = self.folder / f"table{self.count + 1}.txt"
        self.command(*lines, f"wrdata {path.name} {expression}")
        data = np.loadtxt(path, ndmin=2)
        if data.size == 0 or not np.all(np.isfinite(data)):
            raise SimulationError(f"wrdata of {expression} is empty or not finite")
        return data


class Fixture(Session):
    """The macro with its source, load and trim pins, whose supply, temperature and code can be changed."""

    def __init__(self, folder, header=None, netlist=None, extra=(), log_name="session.log"):
        header = header or os.environ["SIGNOFF_HEADER"]
        netlist = netlist or os.environ["SIGNOFF_NETLIST"]
        lines = ["vdd vdd 0 {vdd}", *[f".param b{bit}=0" for bit in range(BITS)], *extra]
        if "SIGNOFF_CLOAD" in os.environ:
            lines.append(f".param cload={os.environ['SIGNOFF_CLOAD']}")
        super().__init__(folder, header, netlist, ["spice/biquad_lp.spice", "benches/fixture.spice"], lines, log_name)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", 1.3))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", 27))
        self.code = None

    def set(self, vdd=None, temp=None, code=None):
        self.vdd = self.vdd if vdd is None else vdd
        self.temp = self.temp if temp is None else temp
        self.code = self.code if code is None else code
        levels = bits(self.code) if self.code is not None else [0] * BITS
        self.command(f"alter vdd dc={self.vdd}", f"option temp={self.temp}",
                     *[f"alter etrim{bit} gain={level}" for bit, level in enumerate(levels)])

    def response(self, start=2400.0, stop=24000.0, per_decade=14):
        """Frequencies and lp / vin over 0.3 f0 to 3 f0, from one AC sweep."""
        data = self.table("v(lp)/v(vin)", f"ac dec {per_decade} {start} {stop}")
        return data[:, 0], data[:, 1] + 1j * data[:, 2]

    def gain_db(self, frequency, output="lp"):
        """Gain from vin to lp or bp at one frequency; bp is inverting, so only the magnitude counts."""
        if output not in ("lp", "bp"):
            raise ValueError(f"no output {output!r}: the macro has lp and bp")
        data = self.table(f"v({output})/v(vin)", f"ac lin 1 {frequency} {frequency}")
        if data.shape != (1, 3):
            raise SimulationError(f"{output}/vin at {frequency} Hz: expected one complex point, got shape {data.shape}")
        return magnitude_db(complex(data[0, 1], data[0, 2]))
