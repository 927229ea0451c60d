"""The lane's sampled words through rx_gearbox and rx_prbs_check in Icarus."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "lane_words.sv"
SOURCES = [ROOT / "rtl" / "rx_gearbox.sv", ROOT / "rtl" / "rx_prbs_check.sv"]
WORD_BITS = 8
CORE_BITS = 16
LINE = re.compile(r"^core ([01xz]{16}) ([01xz]{16}) ([01xz]) (\d+|x) (\d+|x)$", re.M)

# Line k of the bench holds bits 16 k - 24 to 16 k - 9 of the words played, from the reset and
# the gearbox's two stages. A word on data_word is judged at the next clk_core edge and counted
# at the one after, so the checker's counts include the word of line k from line k + 2 on.
OFFSET = -24
COUNT_DELAY = 2


class CheckerError(RuntimeError):
    pass


@dataclass
class Checked:
    errors: int
    bits: int
    locked: bool
    drops: int
    words: int

    @property
    def clean(self):
        return self.locked and self.drops == 0 and self.errors == 0


def word_lines(data, errors):
    """One line for each word, dout then eout in binary, bit 7 first; an unknown level is x."""
    data, errors = np.asarray(data, int), np.asarray(errors, int)
    if data.ndim != 2 or data.shape[1] != WORD_BITS or data.shape != errors.shape or data.shape[0] == 0:
        raise CheckerError(f"words must be rows of {WORD_BITS} bits, as many for eout as for dout")
    if not np.all(np.isin(data, (-1, 0, 1))) or not np.all(np.isin(errors, (-1, 0, 1))):
        raise CheckerError("a sampled bit is not 0, 1 or -1 for an unknown level")

    def text(bits):
        return "".join("x" if bit < 0 else str(bit) for bit in bits[::-1])

    return "".join(f"{text(d)} {text(e)}\n" for d, e in zip(data, errors))


def bits_of(word):
    """The bits of a printed word, bit 0 first, -1 for unknown."""
    return np.array([int(char) if char in "01" else -1 for char in word[::-1]], dtype=int)


def read_lines(text):
    """The gearbox words and the checker's state at each clk_core cycle."""
    found = LINE.findall(text)
    words = re.findall(r"^words = (\d+)$", text, re.M)
    if not found or len(words) != 1:
        raise CheckerError("the Icarus bench printed no clk_core cycles or no word count")
    data = np.array([bits_of(row[0]) for row in found])
    errors = np.array([bits_of(row[1]) for row in found])
    lock = np.array([int(row[2]) if row[2] in "01" else -1 for row in found])
    error_count = np.array([int(row[3]) if row[3] != "x" else -1 for row in found])
    bit_count = np.array([int(row[4]) if row[4] != "x" else -1 for row in found])
    return {"data": data, "errors": errors, "lock": lock, "error_count": error_count, "bit_count": bit_count,
            "words": int(words[0])}


def judge(lines, data_stream, error_stream):
    """The checker's errors, bits and lock once every word played has been counted.

    Each gearbox word that lies wholly inside the sampled streams must hold their 16 bits, or the
    gearbox has lost or reordered bits.
    """
    data_stream, error_stream = np.asarray(data_stream, int), np.asarray(error_stream, int)
    count = lines["data"].shape[0]
    starts = OFFSET + CORE_BITS * np.arange(count)
    inside = np.nonzero((starts >= 0) & (starts + CORE_BITS <= data_stream.size))[0]
    if inside.size < max(1, data_stream.size // CORE_BITS - 2):
        raise CheckerError("the Icarus bench printed too few clk_core cycles for the words played")
    for k in inside:
        if not (np.array_equal(lines["data"][k], data_stream[starts[k]:starts[k] + CORE_BITS])
                and np.array_equal(lines["errors"][k], error_stream[starts[k]:starts[k] + CORE_BITS])):
            raise CheckerError("the gearbox words do not hold the sampled dout and eout in order")
    last = inside[-1]
    end = last + COUNT_DELAY
    if end >= count:
        raise CheckerError("the Icarus bench stopped before the checker counted the last word")
    lock = lines["lock"][:end + 1]
    if np.any(lock < 0) or lines["error_count"][end] < 0 or lines["bit_count"][end] < 0:
        return Checked(-1, 0, False, 0, lines["words"])
    first = np.argmax(lock == 1) if np.any(lock == 1) else lock.size
    drops = int(np.count_nonzero((lock[first:-1] == 1) & (lock[first + 1:] == 0)))
    return Checked(int(lines["error_count"][end]), int(lines["bit_count"][end]), bool(lock[-1] == 1), drops,
                   lines["words"])


def run(folder, data, errors):
    """Compile the gearbox, the checker and the bench, play the words and return the printed text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    words = folder / "words.txt"
    words.write_text(word_lines(data, errors))
    executable = folder / "lane_words.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(executable), str(BENCH),
                               *(str(path) for path in SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise CheckerError(f"iverilog could not compile the gearbox bench: {compiled.stderr.strip()[-1000:]}")
    done = subprocess.run(["vvp", "-n", str(executable), f"+words={words}"], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / "lane_words.log").write_text(text)
    if done.returncode != 0:
        raise CheckerError(f"the gearbox bench failed: {text.strip()[-1000:]}")
    return text


def check(folder, data, errors):
    """The words through the RTL, judged against the same words as one stream."""
    lines = read_lines(run(folder, data, errors))
    data, errors = np.asarray(data, int), np.asarray(errors, int)
    return judge(lines, data.reshape(-1), errors.reshape(-1))
