"""Reader for ngspice raw files (ascii or binary, real transient or operating-point data).

Strict on purpose: an empty, truncated or garbled file raises RawError rather than giving fewer points.
"""

import re

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """{vector name in lower case: numpy array} of the first plot in the file."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: can't read it: {error.strerror}") from None
    if not data:
        raise RawError(f"{path}: the file is empty")
    header = {}
    names = []
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: the header ends before its data")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: the header gives no variables")
            for _ in range(count):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: the list of variables is cut off")
                words = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawError(f"{path}: a variable line reads {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if not key:
            continue
        header[key] = value.strip()
    for need in ("no. variables", "no. points", "flags"):
        if need not in header:
            raise RawError(f"{path}: the header has no '{need}'")
    count, points = len(names), int(header["no. points"])
    if points < 1:
        raise RawError(f"{path}: the file holds no points")
    complex_data = "complex" in header["flags"].lower()
    if key == "binary":
        width = 16 if complex_data else 8
        need = count * points * width
        body = data[pos:pos + need]
        if len(body) < need:
            raise RawError(f"{path}: truncated: {len(body)} of {need} bytes of data")
        values = np.frombuffer(body, dtype="<f8")
        if complex_data:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
    else:
        words = data[pos:].decode("latin-1").split()
        table = np.empty((points, count), complex if complex_data else float)
        index = 0
        try:
            for point in range(points):
                if words[index] != str(point):
                    raise RawError(f"{path}: point {point} reads {words[index]!r}")
                index += 1
                for var in range(count):
                    word = words[index]
                    index += 1
                    if complex_data:
                        real, imag = word.split(",")
                        table[point, var] = complex(float(real), float(imag))
                    else:
                        table[point, var] = float(word)
        except IndexError:
            raise RawError(f"{path}: truncated at point {point} of {points}") from None
        except ValueError as error:
            raise RawError(f"{path}: garbled value at point {point}: {error}") from None
    if not complex_data and not np.all(np.isfinite(table)):
        raise RawError(f"{path}: the data hold a value that is not a finite number")
    return {name: table[:, i] for i, name in enumerate(names)}


def vector(table, name):
    """One vector, by its ngspice name (v(outp) or outp), or RawError naming what there is."""
    key = name.lower()
    for candidate in (key, f"v({key})", re.sub(r"^v\((.*)\)$", r"\1", key)):
        if candidate in table:
            return table[candidate]
    raise RawError(f"no vector {name} among {', '.join(sorted(table))}")
