"""Reader for ngspice raw files, binary or ASCII."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name: numpy array} of the first plot in a raw file."""
    data = open(path, "rb").read()
    if not data:
        raise RawError(f"{path}: empty raw file")
    header = {}
    names = []
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key in ("binary", "values"):
                header["format"] = key
                break
            header[key] = value.strip()
            if key == "variables":
                count = int(header.get("no. variables", "0"))
                for _ in range(count):
                    end = data.find(b"\n", offset)
                    fields = data[offset:end].decode("latin-1").split()
                    offset = end + 1
                    if len(fields) < 2:
                        raise RawError(f"{path}: garbled variable line")
                    names.append(fields[1].lower())
    try:
        nvars = int(header["no. variables"])
        npoints = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks counts") from error
    if nvars != len(names) or nvars == 0:
        raise RawError(f"{path}: variable list does not match its count")
    complex_data = "complex" in header.get("flags", "").lower()
    if header["format"] == "binary":
        dtype = np.complex128 if complex_data else np.float64
        width = np.dtype(dtype).itemsize * nvars
        body = data[offset:offset + width * npoints]
        if len(body) < width * npoints:
            raise RawError(f"{path}: {len(body) // width} of {npoints} points present")
        table = np.frombuffer(body, dtype=dtype).reshape(npoints, nvars)
    else:
        tokens = data[offset:].decode("latin-1").split()
        table = np.empty((npoints, nvars))
        position = 0
        try:
            for point in range(npoints):
                position += 1  # point index
                for column in range(nvars):
                    table[point, column] = float(tokens[position].split(",")[0])
                    position += 1
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: ASCII body garbled at point {point}") from error
    if not complex_data:
        table = table.real if np.iscomplexobj(table) else table
    return {name: table[:, index].copy() for index, name in enumerate(names)}
