from pathlib import Path

import numpy as np

FORMAT = "mesorx_model"
VERSION = 2
CODES = 16
SECTIONS = 3
TAP_CODES = 32

# Every record in the order the model reads it, with its length. A length given as a string is
# the name of a rule below, because it follows from records read before it.
RECORDS = [
    ("unit_interval", 1),
    ("samples_per_ui", 1),
    ("clock_period", 1),
    ("temperature", 1),
    ("supply", 1),
    ("bank_rs", CODES),
    ("bank_cs", CODES),
    ("bank_rd", CODES),
    ("bank_peak", CODES),
    ("pulse_start_ui", 1),
    ("pulse_length_ui", 1),
    ("pulse", "pulse"),
    ("sections_even", CODES * SECTIONS * 5),
    ("sections_odd", CODES * SECTIONS * 5),
    ("compression", CODES),
    ("tap_positive", TAP_CODES),
    ("tap_negative", TAP_CODES),
    ("dac_points", 1),
    ("dac_codes", "dac"),
    ("dac_de", "dac"),
    ("dac_do", "dac"),
    ("dac_ee", "dac"),
    ("dac_eo", "dac"),
    ("noise_even", CODES),
    ("noise_odd", CODES),
    ("jitter", 1),
    ("clock_delay_even", 1),
    ("clock_delay_odd", 1),
    ("slicer_delay", 1),
    ("sampling_instant", 1),
    ("word_edges", 1),
    ("word_rise_delay", 1),
    ("word_fall_delay", 1),
    ("turn_on", 1),
    ("data_delay", CODES),
]

INTEGERS = {"samples_per_ui", "bank_rs", "bank_cs", "bank_rd", "bank_peak", "pulse_start_ui", "pulse_length_ui", "dac_points",
            "dac_codes", "word_edges"}


class ParameterError(ValueError):
    pass


def _length(rule, values):
    if isinstance(rule, int):
        return rule
    if rule == "pulse":
        return CODES * int(np.ravel(values["pulse_length_ui"])[0]) * int(np.ravel(values["samples_per_ui"])[0])
    return int(np.ravel(values["dac_points"])[0])


def write(path, values, comments=()):
    """Write every record of RECORDS from values, a dict of sequences, in the model's order, after
    comment lines that start with #."""
    lines = [f"# {line}" for line in comments] + [f"{FORMAT} {VERSION}"]
    for name, rule in RECORDS:
        if name not in values:
            raise ParameterError(f"no value for {name}")
        data = np.atleast_1d(np.asarray(values[name], float)).ravel()
        if data.size != _length(rule, values):
            raise ParameterError(f"{name} holds {data.size} values, not {_length(rule, values)}")
        if not np.all(np.isfinite(data)):
            raise ParameterError(f"{name} holds a value that is not finite")
        if name in INTEGERS:
            if np.any(data != np.rint(data)):
                raise ParameterError(f"{name} must hold whole numbers")
            text = " ".join(str(int(value)) for value in data)
        else:
            text = " ".join(f"{value:.9e}" for value in data)
        lines.append(f"{name} {data.size} {text}")
    lines.append("end 0")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The records of a parameter file, refusing one that is missing, cut short or out of order."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    lines = path.read_text().splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    words = "\n".join(lines).split()
    if words[:2] != [FORMAT, str(VERSION)]:
        raise ParameterError(f"{path} does not start with '{FORMAT} {VERSION}'")
    position = 2
    values = {}
    for name, rule in RECORDS + [("end", 0)]:
        if position + 2 > len(words):
            raise ParameterError(f"{path} ends before {name}")
        if words[position] != name:
            raise ParameterError(f"{path}: expected {name}, found {words[position]!r}")
        try:
            count = int(words[position + 1])
        except ValueError:
            raise ParameterError(f"{path}: {name} has no count") from None
        if count != _length(rule, values):
            raise ParameterError(f"{path}: {name} holds {count} values, not {_length(rule, values)}")
        try:
            data = np.array([float(word) for word in words[position + 2:position + 2 + count]])
        except ValueError:
            raise ParameterError(f"{path}: {name} holds a word that is not a number") from None
        if data.size != count or not np.all(np.isfinite(data)):
            raise ParameterError(f"{path}: {name} is cut short or not finite")
        values[name] = data
        position += 2 + count
    if position != len(words):
        raise ParameterError(f"{path} runs on after its end")
    return values

