from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points")
OPTIONAL_FIELDS = ("date", "command", "option", "dimensions")


def read(path: str | Path) -> dict[str, np.ndarray]:
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error.strerror}") from None
    if not data.strip():
        raise RawError(f"raw file {path} is empty")

    # Only the last plot is returned. Earlier plots are parsed to find where it begins.
    position = 0
    plot = None
    while position < len(data):
        plot, position = _plot(data, position, path)
    return plot


def _line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"raw file {path} is truncated inside its header")
    try:
        text = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"raw file {path} has a garbled header line at byte {position}") from None
    return text.rstrip("\r"), end + 1


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except ValueError:
        raise RawError(f"raw file {path} has a garbled '{key}' line: {fields[key]!r}") from None
    if value < 1:
        raise RawError(f"raw file {path} has {value} in its '{key}' line, so the plot is empty")
    return value


def _plot(data, position, path):
    # HEADER
    fields = {}
    while True:
        text, position = _line(data, position, path)
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"raw file {path} has a garbled header line: {text!r}")
        if not fields and key != "title":
            raise RawError(f"raw file {path} has no 'Title' line at the start of a plot")
        if key == "variables":
            break
        if key in REQUIRED_FIELDS:
            if key in fields:
                raise RawError(f"raw file {path} repeats the '{key}' line in one plot")
            fields[key] = value.strip()
        elif key not in OPTIONAL_FIELDS:
            raise RawError(f"raw file {path} has an unknown header line: {text!r}")
    for key in REQUIRED_FIELDS:
        if key not in fields:
            raise RawError(f"raw file {path} has no '{key}' line")

    flags = fields["flags"].lower().split()
    if not flags or flags[0] not in ("real", "complex") or "unpadded" in flags:
        raise RawError(f"raw file {path} has unsupported flags: {fields['flags']!r}")
    is_complex = flags[0] == "complex"
    variable_count = _count(fields, "no. variables", path)
    point_count = _count(fields, "no. points", path)

    # VARIABLES
    names = []
    for index in range(variable_count):
        text, position = _line(data, position, path)
        words = text.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"raw file {path} has a garbled variable line: {text!r}")
        name = words[1].lower()
        if name in names:
            raise RawError(f"raw file {path} holds vector {name} twice")
        names.append(name)

    # VALUES
    text, position = _line(data, position, path)
    section = text.strip().lower()
    if section == "binary:":
        values, position = _binary(data, position, point_count, variable_count, is_complex, path)
    elif section == "values:":
        values, position = _ascii(data, position, point_count, variable_count, is_complex, path)
    else:
        raise RawError(f"raw file {path} has {text!r} where 'Binary:' or 'Values:' belongs")

    if not np.all(np.isfinite(values)):
        bad = names[int(np.nonzero(~np.isfinite(values))[1][0])]
        raise RawError(f"raw file {path} holds a non-finite value in {bad}")
    return {name: values[:, column].copy() for column, name in enumerate(names)}, position


def _binary(data, position, point_count, variable_count, is_complex, path):
    width = 16 if is_complex else 8
    size = point_count * variable_count * width
    if position + size > len(data):
        raise RawError(
            f"raw file {path} is truncated: {point_count} points need {size} bytes, "
            f"{len(data) - position} remain")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    values = values.reshape(point_count, variable_count, 2 if is_complex else 1)
    if is_complex:
        values = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        values = values[:, :, 0]
    position += size
    if position < len(data) and not data.startswith(b"Title:", position):
        raise RawError(f"raw file {path} holds more data than its {point_count} points")
    return values, position


def _ascii(data, position, point_count, variable_count, is_complex, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    if end == len(data) and not data.endswith(b"\n"):
        raise RawError(f"raw file {path} is truncated inside its last line")
    try:
        words = data[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError(f"raw file {path} has garbled values") from None

    stride = variable_count + 1
    if len(words) != point_count * stride:
        raise RawError(
            f"raw file {path} holds {len(words) / stride:g} points of data, "
            f"its header says {point_count}")
    rows = [words[start:start + stride] for start in range(0, len(words), stride)]
    values = np.empty((point_count, variable_count), dtype=complex if is_complex else float)
    for index, row in enumerate(rows):
        if row[0] != str(index):
            raise RawError(f"raw file {path} has point {row[0]!r} where point {index} belongs")
        for column, word in enumerate(row[1:]):
            values[index, column] = _number(word, is_complex, path)
    return values, end


def _number(word, is_complex, path):
    try:
        if is_complex:
            real, comma, imaginary = word.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawError(f"raw file {path} has a garbled value: {word!r}") from None
