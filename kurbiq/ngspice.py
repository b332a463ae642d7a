"""One interactive ngspice session, driven through its pipe mode, for benches that search."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

# A stopped analysis, a missing vector or a bad deck line. 'Warning: singular matrix' alone is not here,
# because gmin or source stepping often recovers from it, and an analysis that then stops says so itself.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|doAnalyses: |is not available or has zero length|"
                   r"no such vector", re.M)


ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.M)
TRANSIENT_ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\d+)\s*$", re.M)
END = re.compile(r"^\.end\s*$", re.M | re.I)

# commands that set the circuit's state, which a fresh copy of the circuit must see again
STATE = re.compile(r"^\s*(alter|alterparam|altermod|option|reset)\b", re.I)
ANALYSIS = re.compile(r"^\s*(op|ac|dc|noise|tran)\b", re.I)

# every stepping method failed, and ngspice took the end of a pseudo-transient as the operating point
PSEUDO_TRANSIENT = re.compile(r"^Note: Transient op started", re.M)

# gmin stepping from zero, which KLU fails where Sparse succeeds
ZERO_START = "option sparse"


class SimulationError(RuntimeError):
    pass


def signoff_environment():
    """The header, cell netlist and run folder that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


class Session:
    """ngspice -p on one deck; each command batch ends at an echoed marker, and any error line raises."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.deck = self.folder / "search.sp"
        self.deck.write_text(deck)
        self.log = open(self.folder / "search.log", "w")
        self.count = 0
        self.state = []
        self.started = None
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1", f"source {self.deck.name}")

    def command(self, *lines):
        """Runs a batch of commands. In a started session, an analysis whose operating point only the
        pseudo-transient found is run again on the circuit without its start, from zero.

        The plots of earlier analyses are destroyed before a batch that holds an analysis, because each ac
        plot of the extracted filter keeps every node (about 20 MB), and a search of 60 runs beside seven
        others reached ngspice's limit on its data."""
        analysis = any(map(ANALYSIS.match, lines))
        if analysis:
            self.send("destroy all")
        text = self.send(*lines)
        if analysis and self.started is not None and PSEUDO_TRANSIENT.search(text):
            text = self.from_zero(lines)
        self.state += [line for line in lines if STATE.match(line)]
        return text

    def from_zero(self, lines):
        self.send("remcirc", f"source {self.deck.name}", *self.state, ZERO_START)
        text = self.send(*lines)
        if PSEUDO_TRANSIENT.search(text):
            raise SimulationError(f"only a pseudo-transient found the operating point, from the start and from "
                                  f"zero (after {'; '.join(lines)})")
        self.send("remcirc", f"source {self.started.name}", *self.state, *filter(STATE.match, lines))
        return text

    def send(self, *lines):
        self.count += 1
        marker = f"end-of-batch-{self.count}"
        for line in lines + (f"echo {marker}",):
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SimulationError(f"ngspice ended during: {'; '.join(lines)}")
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        found = ERROR.search(text)
        if found:
            raise SimulationError(f"ngspice: {text[found.start():].splitlines()[0].strip()} (after {'; '.join(lines)})")
        return text

    def table(self, name, *vectors):
        """wrdata the vectors of the current plot; returns the columns as arrays (complex for AC)."""
        path = self.folder / f"{name}.txt"
        if path.exists():
            path.unlink()
        self.command(f"wrdata {path.name} {' '.join(vectors)}")
        if not path.exists():
            raise SimulationError(f"ngspice wrote no {path.name}")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[0] < 2 or not np.all(np.isfinite(data)):
            raise SimulationError(f"{path.name} is empty or holds a value that is not finite")
        return data

    def ac(self, name, vector, points="dec 40 10k 20meg"):
        self.command(f"ac {points}")
        data = self.table(name, vector)
        return data[:, 0], data[:, 1] + 1j * data[:, 2]

    def values(self, *expressions):
        """Numbers of the current plot, printed one per line."""
        text = self.command(*[f"print {expression}" for expression in expressions])
        found = re.findall(r"=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(found) != len(expressions):
            raise SimulationError(f"could not read {expressions} from: {text.strip()[:200]}")
        return [float(value) for value in found]

    def iterations(self):
        """Newton iterations of the circuit's operating points so far, those of transient time points left out."""
        text = self.command("rusage totiter traniter")
        total, transient = ITERATIONS.findall(text), TRANSIENT_ITERATIONS.findall(text)
        if len(total) != 1 or len(transient) != 1:
            raise SimulationError("rusage printed no iteration count")
        return int(total[0]) - int(transient[0])

    def start(self, loose=None):
        """Solves the first operating point from zero and returns its Newton iterations.

        Every analysis that the front end starts sets the circuit up again from a zero solution, and from
        there only dynamic gmin stepping finds the filter's point. So the deck is then sourced once more
        with every node's voltage as a .nodeset, and each later analysis starts from this point. Nodes that
        match loose are left free, because a nodeset far from their new value (a capacitor section that a
        code change has just switched off) sends the iteration back to gmin stepping."""
        if PSEUDO_TRANSIENT.search(self.command(ZERO_START, "op")):
            raise SimulationError("only a pseudo-transient found the first operating point")
        count = self.iterations()
        values = self.folder / "start.txt"
        if values.exists():
            values.unlink()
        self.command("set wr_vecnames", "set wr_singlescale", f"wrdata {values.name} all",
                     "unset wr_vecnames", "unset wr_singlescale")
        if not values.exists():
            raise SimulationError(f"ngspice wrote no {values.name}")
        lines = values.read_text().splitlines()
        if len(lines) != 2:
            raise SimulationError(f"{values.name} holds {len(lines)} lines, not the names and one point")
        nodesets = nodeset_lines(lines[0].split(), lines[1].split(), loose)
        (self.folder / "start_nodeset.sp").write_text("\n".join(nodesets) + "\n")

        text = self.deck.read_text()
        ends = list(END.finditer(text))
        if not ends:
            raise SimulationError(f"{self.deck.name} has no .end line")
        warm = self.folder / "search_started.sp"
        warm.write_text(text[:ends[-1].start()] + ".include start_nodeset.sp\n" + text[ends[-1].start():])
        self.command("remcirc", f"source {warm.name}")
        self.state, self.started = [], warm
        return count

    def alter(self, **parameters):
        self.command(*[f"alterparam {name}={value:.9g}" for name, value in parameters.items()], "reset")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


def nodeset_lines(names, numbers, loose=None):
    """.nodeset lines for the circuit's own nodes; device-internal nodes and branch currents hold a '#'."""
    if len(names) != len(numbers) or not names:
        raise SimulationError(f"{len(names)} names against {len(numbers)} values in the operating point")
    lines = []
    for name, number in zip(names, numbers):
        value = float(number)
        if not np.isfinite(value):
            raise SimulationError(f"node {name} is not finite at the operating point")
        if "#" in name or (loose is not None and loose.search(name)):
            continue
        lines.append(f".nodeset v({name})={value:.10g}")
    if not lines:
        raise SimulationError("the operating point holds no node to start from")
    return lines
