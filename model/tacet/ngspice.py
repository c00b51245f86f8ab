"""ngspice for the model bench: decks run in batch, or driven one command at a time."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    """A simulation failed, or printed something that cannot be read."""


# Settings of every run, the same as signoff's own: without hsa the kit's models read
# some multi-finger devices far off.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Output that voids a run wherever it appears
FAILURE = re.compile(r"error|failed|abort|too small|singular|not found|no such|cannot|undefined", re.IGNORECASE)

VALUE = re.compile(r"^\s*([A-Za-z_][\w.()#]*)\s*=\s*(\S+)")

MARK = "tacet-command-done"


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not installed")
    return path


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def failures(lines):
    """Lines that report a failure. A printed figure is none, whatever its name (mid_error_lsb)."""
    return [line.strip() for line in lines if FAILURE.search(line) and not is_figure(line)]


def is_figure(line):
    match = VALUE.match(line)
    if not match:
        return False
    try:
        float(match[2])
    except ValueError:
        return False
    return True


def values(lines):
    """Every 'name = number' line, later lines winning; a garbled number raises."""
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"cannot read a number in: {line.strip()}") from None
        found[name.lower()] = value
    return found


def pick(found, name, source="the simulation"):
    if name not in found:
        raise SimulationError(f"{source} printed no {name}")
    value = found[name]
    if not math.isfinite(value):
        raise SimulationError(f"{source} printed {name} = {value}")
    return value


def run_batch(deck, log):
    """Run a deck with ngspice -b in its own folder and return its printed figures."""
    return Batch(deck, log).wait()


class Batch:
    """A deck running with ngspice -b in its own folder while the caller goes on.

    Its output goes straight to the log, because a pipe that nobody reads would stall a
    long run once it fills.
    """

    def __init__(self, deck, log):
        deck = Path(deck)
        self.name = deck.name
        self.log = Path(log)
        with open(self.log, "w") as output:
            self.process = subprocess.Popen([executable(), "-b", deck.name], cwd=deck.parent, text=True,
                                            stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)

    def wait(self):
        """The printed figures, once the run has ended; raises if it failed.

        The run's own CPU time is kept in cpu_seconds, so that a bench can print it.
        """
        _, status, usage = os.wait4(self.process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        self.process.returncode = code
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        lines = self.log.read_text().splitlines()
        wrong = failures(lines)
        if code != 0 or wrong:
            raise SimulationError(f"{self.name} exited with {code}: " + "; ".join(wrong[:5]))
        return values(lines)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


class Session:
    """One ngspice in pipe mode on a loaded deck, so that a search can choose its next run."""

    def __init__(self, deck, log):
        deck = Path(deck)
        self.name = deck.name
        self.log = open(log, "w")
        self.process = subprocess.Popen([executable(), "-p", deck.name], cwd=deck.parent, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        try:
            self.command("")
        except SimulationError:
            self.close()
            raise

    def command(self, text):
        """Send lines of commands; returns what they printed, or raises on any failure."""
        try:
            self.process.stdin.write(f"{text}\necho {MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice has stopped") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.process.wait()
                raise SimulationError(f"{self.name}: ngspice stopped with {self.process.returncode} "
                                      f"during: {text.strip()[:200]}")
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        wrong = failures(line for line in lines if not line.lstrip().startswith(("ngspice ", "echo ")))
        if wrong:
            raise SimulationError(f"{self.name}: {'; '.join(wrong[:5])}")
        return lines

    def read(self, *names):
        lines = self.command("\n".join(f"print {name}" for name in names))
        found = values(lines)
        return [pick(found, name.lower(), self.name) for name in names]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
