import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="lane", minutes=30):
    """Run one ngspice deck in batch mode, one thread, and return its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    problems = re.findall(r"(?im)^(?:error|fatal)\b.*$|^.*(?:timestep too small|singular matrix|could not find a valid modelname).*$", text)
    if done.returncode != 0 or problems:
        raise SimulationError(f"ngspice failed on {path}: {problems[0] if problems else 'exit ' + str(done.returncode)}")
    return text


PROBLEMS = re.compile(r"(?im)^.*(?:\berror\b|\bfatal\b|timestep too small|singular matrix|could not find a valid modelname"
                      r"|simulation\(s\) aborted|no such vector|not available or has zero length|failed!).*$")
MARKER = "@@ready"


def checked(output, command):
    """Raise on any line of ngspice's output that reports an error or a failed measure."""
    if problem := PROBLEMS.search(output):
        raise SimulationError(f"ngspice: {problem.group(0).strip()} (after: {command.splitlines()[0]})")


def printed_values(output, count):
    """The values that one print command of count expressions wrote, in order."""
    found = re.findall(r"(?m)^\S.*? = (\S+)\s*$", output)
    if len(found) != count:
        raise SimulationError(f"ngspice printed {len(found)} values for {count} expressions")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise SimulationError(f"ngspice printed a value that is not a number: {found}") from None
    if not all(np.isfinite(values)):
        raise SimulationError(f"ngspice printed a value that is not finite: {found}")
    return values


def measured_value(output, name):
    """The value that a meas statement named name wrote."""
    found = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not found:
        raise SimulationError(f"meas {name} printed no value")
    try:
        value = float(found.group(1))
    except ValueError:
        raise SimulationError(f"meas {name} printed {found.group(1)!r}, not a number") from None
    if not np.isfinite(value):
        raise SimulationError(f"meas {name} printed {value}")
    return value


class Session:
    """One ngspice process in pipe mode, driven command by command.

    A search that changes a source between clock edges pauses the transient with a breakpoint,
    alters the source and resumes, so one deck is parsed once and runs as one transient. Every
    command and every line that ngspice prints is kept in NAME.commands and NAME.log in the
    folder, so that a run can be replayed by hand.
    """

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        (self.folder / f"{name}.sp").write_text(deck)
        self.commands = (self.folder / f"{name}.commands").open("w")
        self.log = (self.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.started = False
        self.command("set num_threads=1")

    def command(self, text):
        """Run one or more lines and return what ngspice printed; any error line raises."""
        self.commands.write(text + "\n")
        self.commands.flush()
        try:
            self.process.stdin.write(f"{text}\necho {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped before: {text}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice stopped while running: {text}")
            if line.strip() == MARKER:
                break
            lines.append(line.rstrip("\n"))
        output = "\n".join(lines)
        self.log.write(output + "\n")
        self.log.flush()
        checked(output, text)
        return output

    def values(self, *expressions):
        """The values of ngspice expressions, in order."""
        return printed_values(self.command("print " + " ".join(expressions)), len(expressions))

    def measure(self, statement):
        """One meas statement, such as 'tran t when v(a)=0.9 rise=1 td=1n'; returns its value."""
        name = statement.split()[1]
        return measured_value(self.command(f"meas {statement}"), name)

    def advance(self, until, tran):
        """Run the transient to the time until, starting it with the tran line the first time."""
        self.command(f"delete all\nstop when time > {until:.6e}")
        output = self.command("resume" if self.started else tran)
        if "condition met" not in output:
            raise SimulationError(f"the transient ended before {until:.4g} s")
        self.started = True

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.commands.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def read_wrdata(path, names):
    """The columns that wrdata wrote, as {name: (time, value)}; every vector must be there in full."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if not rows:
        raise SimulationError(f"{path} holds no data")
    width = len(rows[0])
    if width != 2 * len(names) or any(len(row) != width for row in rows):
        raise SimulationError(f"{path}: expected {2 * len(names)} columns for {len(names)} vectors in every row")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: time runs backwards or a value is not finite")
    return {name: (time, table[:, 2 * index + 1]) for index, name in enumerate(names)}
