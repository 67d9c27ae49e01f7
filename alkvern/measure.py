"""Measurements on converter transients: codes read at a strobe, frame edges, currents, trim words."""

import math

import numpy as np

LSB_V = 1.0 / 1024
FLOOR_V = 0.2
CODES = 1024
GAIN_ONE = 8192


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with 'time' first.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {len(names)} vectors")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    y0, y1 = signal[index], signal[index + 1]
    return time[index] + (level - y0) / (y1 - y0) * (time[index + 1] - time[index])


def pulses(time, strobe, level):
    """(rise, fall) pairs of every whole high pulse."""
    rises, falls = crossings(time, strobe, level, True), crossings(time, strobe, level, False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pairs.append((rise, later[0]))
    return pairs


def level_at(time, signal, when):
    return float(np.interp(when, time, signal))


def word_at(time, bits, when, vdd):
    """The unsigned word on bits (LSB first) at a time; a bit between 10% and 90% of vdd is unknown."""
    word = 0
    for index, bit in enumerate(bits):
        volts = level_at(time, bit, when)
        if 0.1 * vdd < volts < 0.9 * vdd:
            raise MeasureError(f"bit {index} reads {volts:.3f} V at {when * 1e9:.2f} ns, neither 0 nor 1")
        word |= int(volts >= 0.5 * vdd) << index
    return word


def words_at_strobe(table, strobe, bits, vdd):
    """The word on bits at the middle of every pulse of the strobe."""
    time = table["time"]
    found = []
    for rise, fall in pulses(time, table[strobe], 0.5 * vdd):
        found.append(word_at(time, [table[name] for name in bits], 0.5 * (rise + fall), vdd))
    return found


def mean_current(time, current, start, stop):
    """Mean of a current over [start, stop], by the trapezoid rule on the simulator's own points."""
    if not stop > start:
        raise MeasureError(f"the window {start} to {stop} is empty")
    time, current = np.asarray(time, float), np.asarray(current, float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start} to {stop} lies outside the run {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def code_centre(fraction):
    """The output code nearest a fraction of the span, and the input at its centre."""
    code = int(round(fraction * CODES))
    return code, FLOOR_V + (code + 0.5) * LSB_V


def trim_words(raw_low, raw_high, code_low, code_high):
    """Offset (raw units) and gain (1.13) that map two raw codes onto their output codes."""
    if not raw_high > raw_low:
        raise MeasureError(f"the raw code of the upper point ({raw_high}) is not above the lower one ({raw_low})")
    gain = round(GAIN_ONE * (code_high - code_low) / (raw_high - raw_low))
    if not 0 < gain < 2 ** 14:
        raise MeasureError(f"gain word {gain} does not fit 14 bits")
    offset = round(raw_low - code_low * GAIN_ONE / gain)
    if not 0 <= offset < 2 ** 12:
        raise MeasureError(f"offset word {offset} does not fit 12 bits")
    return offset, gain


def code_error(data, code):
    """Absolute error of an output code, in LSB."""
    if not 0 <= data < CODES:
        raise MeasureError(f"output code {data} outside 0 to {CODES - 1}")
    return abs(data - code)


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value
