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
