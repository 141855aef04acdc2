"""Waveform tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file or a vector in it cannot be used."""


class Waveform:
    """Named columns of one wrdata file. The first column is the scale (time or sweep)."""

    def __init__(self, names, data, source="<memory>"):
        names = tuple(names)
        data = np.asarray(data, dtype=float)
        if data.ndim != 2 or data.shape[1] != len(names):
            raise WaveformError(f"{source}: {len(names)} names for data of shape {data.shape}")
        self.names = names
        self.source = str(source)
        self._columns = {name: data[:, index] for index, name in enumerate(names)}

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self._columns[self.names[0]]

    @property
    def time(self):
        return self.scale

    @property
    def vectors(self):
        return self.names[1:]

    def __len__(self):
        return len(self.scale)

    def __contains__(self, name):
        return name in self._columns

    def __getitem__(self, name):
        try:
            return self._columns[name]
        except KeyError:
            raise WaveformError(
                f"{self.source}: no vector {name!r}; it holds {', '.join(self.names)}") from None


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read(path, vectors=()):
    """Read a wrdata file into a Waveform, checking that every name in vectors is present."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None
    return parse(text, path, vectors)


def parse(text, path="<memory>", vectors=()):
    """A Waveform from the text of a wrdata file; path names it in errors."""
    header, _, body = text.lstrip().partition("\n")
    names = header.split()
    if not names:
        raise WaveformError(f"{path}: empty waveform file")
    header_line = text[:len(text) - len(text.lstrip())].count("\n") + 1

    # header
    if all(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(names) < 2:
        raise WaveformError(f"{path}: header names no vector besides the scale")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        # wrdata repeats the scale before every vector unless wr_singlescale is set
        raise WaveformError(f"{path}: header repeats {', '.join(repeated)} (set wr_singlescale)")
    if not body.strip():
        raise WaveformError(f"{path}: header but no data rows")

    # rows, in one pass where every row is whole and numeric, else row by row for the error
    fields = body.split()
    data = None
    if len(fields) % len(names) == 0:
        try:
            data = np.array(fields, dtype=float).reshape(-1, len(names))
        except ValueError:
            data = None
    if data is None or not np.all(np.isfinite(data)) or len(data) != _row_count(body):
        _refuse_rows(path, names, body, header_line)
        raise WaveformError(f"{path}: rows cannot be read")

    # wrdata prints 8 digits by default, which can merge close time steps, so decks set numdgt=15
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        number = header_line + _row_lines(body)[index][0]
        raise WaveformError(
            f"{path}:{number}: {names[0]} does not increase strictly "
            f"({scale[index - 1]!r} then {scale[index]!r})")

    waveform = Waveform(names, data, path)
    for name in vectors:
        waveform[name]
    return waveform


def _row_lines(body):
    """Non-blank lines of the rows, with their offset from the header line."""
    return [(offset, line.split()) for offset, line in enumerate(body.splitlines(), start=1) if line.strip()]


def _row_count(body):
    return sum(1 for line in body.splitlines() if line.strip())


def _refuse_rows(path, names, body, header_line):
    """Raise on the first row that is short, long, not a number or not finite."""
    for offset, fields in _row_lines(body):
        number = header_line + offset
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns under a header of {len(names)} names")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}:{number}: {name} is not a number ({field!r})") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {name} is not finite ({field!r})")
