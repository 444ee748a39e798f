"""ngspice raw files"""

import numpy as np


class RawError(Exception):
    pass


def _header(data, offset, path):
    """Header fields and variable names of the plot at offset, and where its data begins."""
    fields = {}
    names = []
    position = offset
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: plot at byte {offset} ends inside its header")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Binary:"):
            return fields, names, position
        if line.startswith("Values:"):
            raise RawError(f"{path}: plot at byte {offset} is ASCII, and binary is expected")
        if in_variables and line.startswith(("\t", " ")):
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise RawError(f"{path}: variable line '{line}' cannot be read")
            names.append(words[1])
            continue
        key, _, value = line.partition(":")
        in_variables = key == "Variables"
        fields[key.strip()] = value.strip()


def read_plots(path):
    """Every plot of a binary raw file, as (name, list of names, array of points by variables)."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"raw file {path} cannot be read: {error}") from error

    plots = []
    offset = 0
    while offset < len(data):
        fields, names, start = _header(data, offset, path)
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: plot at byte {offset} has no variable or point count") from error
        if count != len(names):
            raise RawError(f"{path}: plot '{fields.get('Plotname')}' lists {len(names)} of {count} variables")
        if "complex" in fields.get("Flags", ""):
            raise RawError(f"{path}: plot '{fields.get('Plotname')}' is complex, and real is expected")

        size = count * points * 8
        if start + size > len(data):
            raise RawError(f"{path}: plot '{fields.get('Plotname')}' is cut short")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
        plots.append((fields.get("Plotname", ""), names, values.reshape(points, count)))
        offset = start + size
    if not plots:
        raise RawError(f"raw file {path} holds no plot")
    return plots
