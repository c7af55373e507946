"""Reader for ngspice raw files, ascii or binary."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# variable types whose imaginary part ngspice leaves uninitialised in complex plots
REAL_SCALE_TYPES = ("frequency", "time")

SHORT_NAMES = {
    "op": "operating point",
    "ac": "ac analysis",
    "dc": "dc transfer characteristic",
    "tran": "transient analysis",
    "noise": "noise spectral density curves",
    "noise_total": "integrated noise",
}


class RawFileError(Exception):
    """A raw file that cannot be read completely and honestly."""


@dataclass
class Plot:
    """One plot of a raw file.

    `variables` lists the names in file order (lower case as ngspice writes
    them, e.g. `frequency`, `v(outp)`, `inoise_spectrum`) and `data` maps each
    name to a 1-D numpy array. The first variable is the scale. Values are
    complex only for non-scale variables of a complex plot (`.ac`).
    """

    title: str
    name: str
    flags: str
    variables: list
    types: dict
    data: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags.split()

    @property
    def scale(self):
        return self.data[self.variables[0]]

    def __getitem__(self, name):
        try:
            return self.data[name.lower()]
        except KeyError:
            raise KeyError(f"plot '{self.name}' has no variable '{name}'; "
                           f"it has {', '.join(self.variables)}") from None

    def __contains__(self, name):
        return name.lower() in self.data

    def __len__(self):
        return len(self.scale)


def read(path, repeated_names=False):
    """Read every plot of an ngspice raw file and return them as a list.

    The plots come in file order. ngspice's batch mode (`-r`) writes one plot
    for each analysis (`.noise` gives two: the spectra and the integrated
    noise), and `read_plot` picks one by name. A missing file, a header that
    does not parse, a point count that does not match the data, a value that
    is not finite or a plot without points raises RawFileError, so a caller
    never gets part of a file.
    """
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not content.strip():
        raise RawFileError(f"{path}: file is empty")

    plots = []
    position = 0
    while position < len(content):
        plot, position = _read_plot(content, position, path, repeated_names)
        plots.append(plot)
        while position < len(content) and content[position:position + 1] in b" \t\r\n":
            position += 1
    return plots


def read_plot(path, name, repeated_names=False):
    """Read one plot, chosen by its plot name (case-insensitive).

    `name` is either the full name (`AC Analysis`, `Noise Spectral Density
    Curves`) or one of the short forms `op`, `ac`, `dc`, `tran`, `noise` (the
    spectra) and `noise_total` (the integrated noise). Exactly one plot must
    match.
    """
    wanted = SHORT_NAMES.get(name.lower(), name.lower())
    plots = read(path, repeated_names)
    found = [plot for plot in plots if plot.name.lower() == wanted]
    if len(found) != 1:
        names = ", ".join(f"'{plot.name}'" for plot in plots)
        raise RawFileError(f"{path}: {len(found)} plots named '{name}' (file has {names})")
    return found[0]


# header

def _next_line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: file ends inside a line at byte {position} (truncated?)")
    try:
        line = content[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: line at byte {position} is not text") from None
    return line, end + 1


def _header_int(header, key, path):
    text = header.get(key)
    if text is None:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        return int(text)
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is '{text}', not an integer") from None


def _read_plot(content, position, path, repeated_names=False):
    header = {}
    while True:
        line, position = _next_line(content, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: header line '{line[:60]}' has no 'key: value' form")
        key = key.strip()
        if key == "Variables":
            break
        if key in ("Values", "Binary"):
            raise RawFileError(f"{path}: data starts before the 'Variables:' list")
        header[key] = value.strip()

    for key in ("Plotname", "Flags"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    plot_name = header["Plotname"]
    flags = header["Flags"].lower()
    where = f"{path}, plot '{plot_name}'"
    if "unpadded" in flags.split():
        raise RawFileError(f"{where}: unpadded plots are not supported")
    complex_plot = "complex" in flags.split()
    count = _header_int(header, "No. Variables", where)
    points = _header_int(header, "No. Points", where)
    if count < 1:
        raise RawFileError(f"{where}: plot has no variables")
    if points < 1:
        raise RawFileError(f"{where}: plot has no points")

    # variable list
    variables = []
    types = {}
    for index in range(count):
        line, position = _next_line(content, position, where)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{where}: variable line {index} reads '{line.strip()}'")
        name = fields[1].lower()
        if name in types:
            if not repeated_names:
                raise RawFileError(f"{where}: variable '{name}' appears twice")
            repeat = 2
            while f"{name}#{repeat}" in types:
                repeat += 1
            name = f"{name}#{repeat}"
        variables.append(name)
        types[name] = fields[2].lower()

    line, position = _next_line(content, position, where)
    marker = line.strip()
    if marker == "Values:":
        table, position = _ascii_values(content, position, count, points, complex_plot, where)
    elif marker == "Binary:":
        table, position = _binary_values(content, position, count, points, complex_plot, where)
    else:
        raise RawFileError(f"{where}: expected 'Values:' or 'Binary:' after {count} variables, "
                           f"found '{marker[:60]}'")

    # columns
    data = {}
    for index, name in enumerate(variables):
        column = table[:, index]
        if complex_plot and (index == 0 or types[name] in REAL_SCALE_TYPES):
            column = column.real.copy()
        if not np.all(np.isfinite(column)):
            bad = int(np.flatnonzero(~np.isfinite(column))[0])
            raise RawFileError(f"{where}: '{name}' is not finite at point {bad} ({column[bad]})")
        data[name] = column

    plot = Plot(title=header.get("Title", ""), name=plot_name, flags=flags,
                variables=variables, types=types, data=data)
    return plot, position


# data

def _ascii_values(content, position, count, points, complex_plot, where):
    dtype = complex if complex_plot else float
    table = np.empty((points, count), dtype=dtype)
    for point in range(points):
        for index in range(count):
            if position >= len(content):
                raise RawFileError(f"{where}: file ends at point {point} of {points} "
                                   f"(truncated, or 'No. Points' is wrong)")
            line, position = _next_line(content, position, where)

            # the control-mode write puts a blank line after every point
            while not line.strip() and position < len(content):
                line, position = _next_line(content, position, where)
            if not line.strip():
                raise RawFileError(f"{where}: file ends at point {point} of {points} "
                                   f"(truncated, or 'No. Points' is wrong)")
            fields = line.split()
            if index == 0:
                if line.startswith(("Title:", "Plotname:")):
                    raise RawFileError(f"{where}: data ends after {point} of {points} points "
                                       f"(truncated, or 'No. Points' is wrong)")
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{where}: expected point {point} of {points}, "
                                       f"found '{line.strip()[:60]}'")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{where}: point {point}, variable {index} "
                                       f"reads '{line.strip()[:60]}'")
                text = fields[0]
            table[point, index] = _ascii_number(text, complex_plot, where, point)
    _check_next_plot(content, position, where)
    return table, position


def _ascii_number(text, complex_plot, where, point):
    try:
        if complex_plot:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{where}: point {point} has the value '{text}', not a number") from None


def _binary_values(content, position, count, points, complex_plot, where):
    width = 16 if complex_plot else 8
    size = points * count * width
    available = len(content) - position
    if available < size:
        raise RawFileError(f"{where}: {available} bytes of data for {points} points of "
                           f"{count} variables, which need {size} (truncated, or "
                           f"'No. Points' is wrong)")
    dtype = "<c16" if complex_plot else "<f8"
    flat = np.frombuffer(content, dtype=dtype, count=points * count, offset=position)
    table = flat.reshape(points, count).copy()
    position += size
    _check_next_plot(content, position, where)
    return table, position


def _check_next_plot(content, position, where):
    rest = content[position:position + 64].lstrip(b" \t\r\n")
    if rest and not (rest.startswith(b"Title:") or rest.startswith(b"Plotname:")):
        raise RawFileError(f"{where}: data is followed by {len(content) - position} bytes "
                           f"that are not a plot header ('No. Points' too small?)")
