"""Reader for ngspice raw files, binary or ascii, real or complex."""

import mmap

import numpy as np


class RawError(ValueError):
    pass


GROUND = ("0", "gnd")
CHUNK = 4096


class Plot:
    """One analysis of a raw file: its axis and its named vectors."""

    def __init__(self, title, plotname, flags, names, kinds, data):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.kinds = kinds
        self.data = data
        self._index = {name.lower(): column for column, name in enumerate(names)}

    def __len__(self):
        return self.data.shape[0]

    def __contains__(self, name):
        return self._column(name) is not None

    @property
    def complex(self):
        return np.iscomplexobj(self.data)

    @property
    def axis_name(self):
        return self.names[0]

    @property
    def axis(self):
        return np.real(self.data[:, 0])

    def _column(self, name):
        key = name.strip().lower()
        candidates = [key, f"v({key})"]
        if key.endswith("#branch"):
            candidates.append(f"i({key[:-len('#branch')]})")
        for candidate in candidates:
            if candidate in self._index:
                return self._index[candidate]
        return None

    def vector(self, name):
        column = self._column(name)
        if column is None:
            raise RawError(f"no vector '{name}' in plot '{self.plotname}' "
                           f"({len(self.names)} vectors)")
        return self.data[:, column]

    def voltage(self, node):
        """Node voltage by net name, with ground as zero."""
        if node.strip().lower() in GROUND:
            return np.zeros(len(self))
        return self.vector(node)

    def columns(self, names):
        return [self._column(name) for name in names]


def _analysis_matches(plot, analysis):
    wanted = analysis.lower()
    plotname = plot.plotname.lower()
    aliases = {
        "tran": "transient analysis",
        "ac": "ac analysis",
        "op": "operating point",
        "dc": "dc transfer characteristic",
        "noise": "noise",
    }
    return plotname.startswith(aliases.get(wanted, wanted))


def read(path, analysis=None):
    """The one plot of a file, or the one plot of the asked analysis."""
    plots = read_plots(path)
    if analysis is not None:
        plots = [plot for plot in plots if _analysis_matches(plot, analysis)]
        if not plots:
            raise RawError(f"{path}: no '{analysis}' plot")
    if len(plots) != 1:
        names = ", ".join(plot.plotname for plot in plots)
        raise RawError(f"{path}: {len(plots)} plots ({names}), name the analysis")
    return plots[0]


def read_plots(path):
    # Binary values stay in the mapped file and are read a column at a time,
    # because a whole-slice transient with every node saved runs to gigabytes.
    try:
        with open(path, "rb") as handle:
            if handle.seek(0, 2) == 0:
                raise RawError(f"{path}: empty raw file")
            content = mmap.mmap(handle.fileno(), 0, access=mmap.ACCESS_READ)
    except OSError as error:
        raise RawError(f"cannot read raw file: {error}") from error

    plots = []
    position = 0
    while position < len(content):
        if not content[position:position + 4096].strip() and not content[position:].strip():
            break
        try:
            plot, position = _read_plot(content, position)
        except RawError as error:
            raise RawError(f"{path}: {error}") from None
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot found")
    return plots


def _next_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawError("header ends early")
    try:
        line = content[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawError(f"garbled header at byte {position}") from None
    return line, end + 1


def _read_plot(content, position):
    header = {}
    names = []
    kinds = []

    # header
    while True:
        line, position = _next_line(content, position)
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"garbled header line '{line[:60]}'")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _count(header, "no. variables")
            for expected in range(count):
                line, position = _next_line(content, position)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(expected):
                    raise RawError(f"garbled variable line '{line[:60]}'")
                names.append(fields[1])
                kinds.append(fields[2])
            continue
        header[key] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawError(f"header lacks '{required}'")
    variables = _count(header, "no. variables")
    points = _count(header, "no. points")
    if variables < 1 or len(names) != variables:
        raise RawError("variable list does not match 'No. Variables'")

    flags = header["flags"].lower().split()
    unknown = set(flags) - {"real", "complex", "padded", "unpadded"}
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawError(f"unsupported flags '{header['flags']}'")
    is_complex = "complex" in flags

    # values
    if key == "binary":
        data, position = _binary_values(content, position, points, variables, is_complex)
    else:
        data, position = _ascii_values(content, position, points, variables, is_complex)

    for first in range(0, points, CHUNK):
        if not np.all(np.isfinite(data[first:first + CHUNK])):
            raise RawError(f"non-finite values in plot '{header['plotname']}'")
    axis = np.real(data[:, 0])
    if points > 1 and kinds[0] in ("time", "frequency") and np.any(np.diff(axis) < 0):
        raise RawError(f"{kinds[0]} axis is not monotonic in plot '{header['plotname']}'")

    plot = Plot(header.get("title", ""), header["plotname"], header["flags"],
                names, kinds, data)
    return plot, position


def _count(header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"bad or missing '{key}'") from None


def _binary_values(content, position, points, variables, is_complex):
    width = 16 if is_complex else 8
    size = points * variables * width
    if position + size > len(content):
        raise RawError(f"binary data truncated: {len(content) - position} of {size} bytes")
    values = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    data = values.reshape(points, variables)
    return data, position + size


def _ascii_values(content, position, points, variables, is_complex):
    data = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        tokens = []
        while len(tokens) < variables + 1:
            if position >= len(content):
                raise RawError(f"ascii data truncated at point {point} of {points}")
            line, position = _next_line_or_end(content, position)
            tokens.extend(line.split())
        if len(tokens) != variables + 1 or tokens[0] != str(point):
            raise RawError(f"garbled ascii data at point {point}")
        try:
            data[point] = [_ascii_number(token, is_complex) for token in tokens[1:]]
        except ValueError:
            raise RawError(f"garbled ascii number at point {point}") from None
    return data, position


def _next_line_or_end(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    try:
        line = content[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"garbled ascii data at byte {position}") from None
    return line, end + 1


def _ascii_number(token, is_complex):
    if is_complex:
        real, comma, imaginary = token.partition(",")
        if not comma:
            raise ValueError(token)
        return complex(float(real), float(imaginary))
    return float(token)
