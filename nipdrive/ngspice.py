"""ngspice runs"""

import itertools
import os
import re
import subprocess
import time
from pathlib import Path

# An operating point that only the transient fallback found hides a floating or shorted node
OP_FALLBACK = re.compile(r"source stepping failed|Transient op started", re.I)

# Lines that make a run worthless
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|unknown subckt|no such vector|doAnalyses: |"
    + OP_FALLBACK.pattern,
    re.I | re.M,
)

CLOCK_TICKS = os.sysconf("SC_CLK_TCK")


class SimulationError(RuntimeError):
    """ngspice failed, stopped or wrote something that voids the run."""


def errors(text):
    return [line.strip()[:200] for line in text.split("\n") if ERROR.search(line)]


def run_batch(deck, folder, environment=None, timeout=1800):
    """Run a deck with ngspice -b in folder. Returns the log text; any error raises."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout)
    text = log.read_text(errors="replace")
    if found := errors(text):
        raise SimulationError(f"ngspice failed on {deck}: {found[0]} (see {log})")
    if done.returncode:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck} (see {log})")
    return text


class Session:
    """One ngspice process in pipe mode, so that every analysis of a mismatch sample sees one netlist.

    The deck is read once. Sources are changed with alter between analyses,
    which leaves the drawn mismatch as it was.
    """

    def __init__(self, deck, folder, environment=None, log_name=None):
        self.folder = Path(folder)
        self.log_path = self.folder / (log_name or Path(deck).stem + ".log")
        self.log = open(self.log_path, "w")
        self.counter = itertools.count()
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=self.folder, env=environment, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        try:
            self.command("echo deck loaded")
        except SimulationError:
            self.close()
            raise

    def command(self, line):
        """Send one command, wait until it is done, and return what ngspice printed."""
        marker = f"@@done{next(self.counter)}"
        try:
            self.process.stdin.write(f"{line}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice had stopped before {line!r} (see {self.log_path})") from None
        lines = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.log.flush()
                raise SimulationError(f"ngspice stopped during {line!r} (see {self.log_path})")
            self.log.write(text)
            if text.strip() == marker:
                break
            lines.append(text)
        self.log.flush()
        output = "".join(lines)
        if found := errors(output):
            raise SimulationError(f"ngspice failed on {line!r}: {found[0]} (see {self.log_path})")
        return output

    def cpu_seconds(self):
        """CPU time of the ngspice process so far, from /proc."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rpartition(")")[2].split()
        return (int(fields[11]) + int(fields[12])) / CLOCK_TICKS

    def timed(self, line):
        """Run a command and return (output, CPU seconds, wall seconds)."""
        cpu, wall = self.cpu_seconds(), time.monotonic()
        output = self.command(line)
        return output, self.cpu_seconds() - cpu, time.monotonic() - wall

    def close(self):
        if self.log.closed:
            return
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.write(self.process.stdout.read() if self.process.stdout else "")
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
