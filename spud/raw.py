import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Waveform:
    path: str
    columns: dict  # lower-case name to index
    data: np.ndarray

    # Take a bare node name too, as wrdata writes it for "wrdata FILE x1.g".
    def column(self, net):
        for name in (f"v({net})", net):
            if name in self.columns:
                return self.data[:, self.columns[name]]
        return None


# WAVEFORMS

def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_rows(name, numbered_lines, header):
    rows = []
    for number, line in numbered_lines:
        words = line.split()
        if not words:
            continue

        # Skip a header that repeats exactly: ngspice writes one per run when appendwrite is set.
        if [word.lower() for word in words] == header:
            continue
        if words[0].lower() == "time":
            raise RawError(f"{name}: line {number} starts a second header that differs from the first")
        if len(words) != len(header):
            raise RawError(f"{name}: line {number} has {len(words)} values, the header names {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RawError(f"{name}: line {number} does not parse as numbers") from None
    if not rows:
        raise RawError(f"{name}: waveform file has a header but no samples")
    return np.array(rows)


def read_text(name):
    lines = Path(name).read_text().splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise RawError(f"{name}: waveform file is empty")

    header = lines[first].lower().split()
    if header[0] != "time":
        if all(is_number(word) for word in header):
            raise RawError(f"{name}: first line holds numbers, not column names (set wr_vecnames in the bench)")
        raise RawError(f"{name}: header does not start with a time column")
    if "time" in header[1:]:
        raise RawError(f"{name}: time column repeats (set wr_singlescale in the bench)")
    columns = {}
    for index, column in enumerate(header):
        columns.setdefault(column, index)

    # Read with numpy first. Fall back to reading line by line, which is slower but names the bad line.
    body = lines[first + 1:]
    data = None
    if any(line.strip() for line in body):
        try:
            data = np.loadtxt(body, comments=None, ndmin=2)
        except ValueError:
            pass
    if data is None or data.shape[1] != len(header):
        data = read_rows(name, enumerate(body, start=first + 2), header)

    check_finite(name, header, data)
    return Waveform(name, columns, data)


# Check in blocks of rows, so that a memory-mapped raw file is never copied whole.
def check_finite(name, names, data):
    block = max(1, 2 ** 22 // data.shape[1])
    for start in range(0, len(data), block):
        bad = ~np.isfinite(data[start:start + block])
        if bad.any():
            row, index = np.argwhere(bad)[0]
            row += start
            raise RawError(f"{name}: {names[index]} is {data[row, index]} at time {data[row, 0]:.6g} s")


def read_waveform(name):
    if not Path(name).is_file():
        raise RawError(f"{name}: waveform file missing")
    if str(name).lower().endswith(".raw"):
        return read_raw(name)
    return read_text(name)


# RAW FILES

RAW_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")
RAW_EXTRA_KEYS = ("command",)  # the ngspice version line, not needed here


def read_raw_header(name, stream):
    header = {}
    names = []
    while True:
        raw_line = stream.readline()
        if not raw_line:
            raise RawError(f"{name}: raw file ends before its Binary: or Values: line")
        line = raw_line.decode("latin-1").rstrip("\r\n")
        key, colon, value = line.partition(":")
        key = key.strip().lower()

        if "variables" in header and key not in ("binary", "values"):
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise RawError(f"{name}: variable line {line!r} is not INDEX NAME TYPE")
            names.append(words[1].lower())
            continue
        if not colon:
            raise RawError(f"{name}: header line {line!r} does not parse")
        if key in ("binary", "values"):
            if value.strip():
                raise RawError(f"{name}: header line {line!r} does not parse")
            header["data"] = key
            break
        if key in RAW_KEYS or key == "variables":
            if key in header:
                raise RawError(f"{name}: header repeats {key.title()}: before its data")
            header[key] = value.strip()
        elif key not in RAW_EXTRA_KEYS:
            raise RawError(f"{name}: header line {line!r} does not parse")

    for key in (*RAW_KEYS, "variables"):
        if key not in header:
            raise RawError(f"{name}: raw header has no {key.title()}: line")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise RawError(f"{name}: plot {header['plotname']!r} is complex, only real data is read")
    if flags != ["real"]:
        raise RawError(f"{name}: raw flags {header['flags']!r} are not understood, only real is read")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawError(f"{name}: variable or point count in the raw header is not a whole number") from None
    if len(names) != count:
        raise RawError(f"{name}: raw header lists {len(names)} variables, No. Variables says {count}")
    if "time" not in names:
        raise RawError(f"{name}: raw file has no time variable")
    if names[0] != "time":
        raise RawError(f"{name}: time is not the first variable of the raw file")
    if points < 1:
        raise RawError(f"{name}: raw file holds no samples")
    return header["data"], names, points


def read_raw(name):
    with Path(name).open("rb") as stream:
        kind, names, points = read_raw_header(name, stream)
        offset = stream.tell()
        if kind == "binary":
            data = read_raw_binary(name, stream, offset, len(names), points)
        else:
            data = read_raw_values(name, stream.read(), len(names), points)

    check_finite(name, names, data)
    columns = {}
    for index, column in enumerate(names):
        columns.setdefault(column, index)
    return Waveform(str(name), columns, data)


def read_raw_binary(name, stream, offset, count, points):
    width = 8 * count
    size = stream.seek(0, os.SEEK_END) - offset
    held = size // width
    if size < points * width:
        if size % width:
            raise RawError(f"{name}: binary block is truncated inside point {held + 1} of {points}")
        raise RawError(f"{name}: binary block holds {held} points, the header says {points}")
    if size > points * width:
        stream.seek(offset + points * width)
        if stream.read(6) == b"Title:":
            raise RawError(f"{name}: raw file holds more than one plot, write one plot per file")
        raise RawError(f"{name}: binary block holds more than the {points} points of the header")
    return np.memmap(stream, dtype=np.float64, mode="r", offset=offset, shape=(points, count))


def read_raw_values(name, block, count, points):
    text = block.decode("latin-1")
    if re.search(r"^Title:", text, re.MULTILINE):
        raise RawError(f"{name}: raw file holds more than one plot, write one plot per file")
    words = text.split()
    width = count + 1  # point number, then one value per variable
    held = len(words) // width

    # A block cut inside its last number still splits into whole words, so the missing line end tells.
    if len(words) % width or not text.endswith("\n"):
        point = held + 1 if len(words) % width else held
        raise RawError(f"{name}: Values: block is truncated inside point {point} of {points}")
    if held != points:
        raise RawError(f"{name}: Values: block holds {held} points, the header says {points}")

    table = np.array(words, dtype=object).reshape(points, width)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        raise RawError(f"{name}: point numbers in the Values: block are out of sequence")
    try:
        return table[:, 1:].astype(np.float64)
    except ValueError:
        raise RawError(f"{name}: Values: block does not parse as real numbers") from None
