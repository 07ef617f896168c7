import mmap
from pathlib import Path
from typing import NamedTuple

import numpy as np

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points",
               "dimensions", "option", "offset")


class RawFileError(ValueError):
    """A raw file that cannot be read: truncated, garbled or of an unknown format."""


class RawPlot(dict):
    """One plot of a raw file, mapping lower-case vector names to numpy arrays.

    A node can also be looked up by its bare name ("out" for "v(out)"), and a
    source current by ngspice's branch name ("v1#branch" for "i(v1)").
    """

    def __init__(self, vectors, title="", plotname="", flags=""):
        super().__init__(vectors)
        self.title = title
        self.plotname = plotname
        self.flags = flags

    @property
    def names(self):
        return list(self.keys())

    @property
    def scale(self):
        """The independent vector (time, frequency, or the first vector of an operating point)."""
        return next(iter(self.values()))

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __getitem__(self, name):
        return dict.__getitem__(self, _resolve(name, self.keys()))

    def __contains__(self, name):
        return dict.__contains__(self, _resolve(name, self.keys()))

    def get(self, name, default=None):
        return dict.get(self, _resolve(name, self.keys()), default)

    def __missing__(self, name):
        raise KeyError(_missing_message(name, self.plotname, self.keys()))


class _PlotLayout(NamedTuple):
    title: str
    plotname: str
    flags: str
    names: list
    points: int
    encoding: str
    start: int
    end: int


def read_plots(path, vectors=None):
    """Read every plot of an ngspice raw file, in file order.

    vectors optionally names the vectors to keep in each plot (the scale is
    always kept), which saves memory on a large file.
    """
    with _open(path) as data:
        return [_extract(data, layout, vectors, path) for layout in _scan(data, path)]


def read(path, plot=None, vectors=None):
    """Read one plot of an ngspice raw file.

    plot selects it by index or by a case-insensitive part of its plot name
    ("transient"). Without it, a file of one plot gives that plot, and a file
    of several gives its only transient analysis. vectors optionally names the
    vectors to keep (the scale is always kept).
    """
    with _open(path) as data:
        layouts = _scan(data, path)
        return _extract(data, _choose(layouts, plot, path), vectors, path)


# NAMES

def _canonical(name):
    name = name.lower()
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    return name


def _resolve(name, names):
    if not isinstance(name, str):
        return name
    key = _canonical(name.strip())
    if key not in names and f"v({key})" in names:
        return f"v({key})"
    return key


def _missing_message(name, plotname, names):
    available = ", ".join(names) or "none"
    return f"vector '{name}' is not in plot '{plotname}'; available: {available}"


def _choose(layouts, plot, path):
    names = [layout.plotname for layout in layouts]
    if plot is None:
        if len(layouts) == 1:
            return layouts[0]
        transient = [layout for layout in layouts if "transient" in layout.plotname.lower()]
        if len(transient) == 1:
            return transient[0]
        raise RawFileError(f"{path}: holds {len(layouts)} plots {names}; choose one with plot=")
    if isinstance(plot, int):
        if not -len(layouts) <= plot < len(layouts):
            raise RawFileError(f"{path}: plot index {plot} out of range for plots {names}")
        return layouts[plot]
    matches = [layout for layout in layouts if plot.lower() in layout.plotname.lower()]
    if len(matches) != 1:
        raise RawFileError(f"{path}: plot '{plot}' matches {len(matches)} of the plots {names}")
    return matches[0]


# HEADER

class _open:
    def __init__(self, path):
        self.path = Path(path)

    def __enter__(self):
        if not self.path.is_file():
            raise FileNotFoundError(f"raw file not found: {self.path}")
        if self.path.stat().st_size == 0:
            raise RawFileError(f"{self.path}: file is empty")
        self.file = open(self.path, "rb")
        self.data = mmap.mmap(self.file.fileno(), 0, access=mmap.ACCESS_READ)
        return self.data

    def __exit__(self, *exception):
        self.data.close()
        self.file.close()


def _scan(data, path):
    layouts = []
    position = 0
    while position < len(data):
        layout = _read_header(data, position, path)
        layouts.append(layout)
        position = layout.end
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
    return layouts


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: truncated header or not an ngspice raw file "
                           f"(no end of line after byte {position})")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_header(data, position, path):
    header = {}
    while True:
        line, position = _read_line(data, position, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values") and not value.strip():
            encoding = key
            break
        if key == "variables" and not value.strip():
            header["variables"] = []
            continue
        if "variables" in header and line[:1].isspace() and line.strip():
            header["variables"].append(line.split())
            continue
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: not an ngspice raw file or unknown format "
                               f"(unexpected header line {line[:60]!r})")
        header[key] = value.strip()

    for required in ("no. variables", "no. points", "variables"):
        if required not in header:
            raise RawFileError(f"{path}: header lacks '{required}'")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError as error:
        raise RawFileError(f"{path}: garbled variable or point count ({error})") from None
    if points < 1 or count < 1:
        raise RawFileError(f"{path}: plot '{header.get('plotname', '')}' holds {points} points of "
                           f"{count} variables; the run may have stopped before writing its data")
    names = []
    for fields in header["variables"]:
        if len(fields) < 2 or not fields[0].isdigit():
            raise RawFileError(f"{path}: garbled variable line {' '.join(fields)!r}")
        names.append(_canonical(fields[1]))
    if len(names) != count:
        raise RawFileError(f"{path}: header declares {count} variables but lists {len(names)}")

    flags = header.get("flags", "real").lower()
    if "complex" not in flags and "real" not in flags:
        raise RawFileError(f"{path}: unknown data flags '{flags}'")

    if encoding == "binary":
        end = _binary_end(data, position, count, points, "complex" in flags, path)
    else:
        following = data.find(b"\nTitle:", position)
        end = following + 1 if following >= 0 else len(data)
    return _PlotLayout(header.get("title", ""), header.get("plotname", ""), flags, names,
                       points, encoding, position, end)


def _binary_end(data, position, count, points, is_complex, path):
    size = points * count * (16 if is_complex else 8)
    available = len(data) - position
    if available < size:
        raise RawFileError(f"{path}: truncated binary data, header declares {points} points of "
                           f"{count} variables ({size} bytes) but only {available} bytes follow")
    end = position + size
    following = data[end:end + 64].lstrip()
    if following and following[:6].lower() != b"title:":
        raise RawFileError(f"{path}: {available - size} unexpected bytes after {points} points; "
                           "the header point count may not match the data")
    return end


# DATA

def _extract(data, layout, vectors, path):
    if vectors is None:
        keep = list(range(len(layout.names)))
    else:
        if isinstance(vectors, str):
            vectors = [vectors]
        keep = [0]
        for name in vectors:
            key = _resolve(name, layout.names)
            if key not in layout.names:
                raise KeyError(_missing_message(name, layout.plotname, layout.names))
            if layout.names.index(key) not in keep:
                keep.append(layout.names.index(key))

    is_complex = "complex" in layout.flags
    if layout.encoding == "binary":
        columns = _binary_columns(data, layout, keep, is_complex)
    else:
        columns = _ascii_columns(data, layout, keep, is_complex, path)

    # The scale of an AC plot is stored as complex with a zero imaginary part
    if is_complex:
        columns[0] = columns[0].real.copy()
    vectors = {layout.names[index]: column for index, column in zip(keep, columns)}
    return RawPlot(vectors, layout.title, layout.plotname, layout.flags)


def _binary_columns(data, layout, keep, is_complex):
    count = len(layout.names)
    width = 2 if is_complex else 1
    table = np.frombuffer(data, dtype="<f8", count=layout.points * count * width,
                          offset=layout.start).reshape(layout.points, count * width)
    if is_complex:
        columns = [table[:, width * k] + 1j * table[:, width * k + 1] for k in keep]
    else:
        columns = [table[:, k].copy() for k in keep]
    # Release the view so that the memory map can close
    del table
    return columns


def _ascii_columns(data, layout, keep, is_complex, path):
    count = len(layout.names)
    points = layout.points
    tokens = data[layout.start:layout.end].split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawFileError(f"{path}: truncated ASCII data, header declares {points} points of "
                           f"{count} variables but only {len(tokens)} of {expected} fields follow")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: {len(tokens) - expected} unexpected fields "
                           f"after {points} points")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    try:
        index = table[:, 0].astype(int)
    except ValueError:
        raise RawFileError(f"{path}: garbled point index in ASCII data") from None
    if not np.array_equal(index, np.arange(points)):
        raise RawFileError(f"{path}: ASCII point indices are out of sequence")

    columns = []
    try:
        for k in keep:
            fields = table[:, k + 1]
            if is_complex:
                pairs = [field.split(b",") for field in fields]
                if any(len(pair) != 2 for pair in pairs):
                    raise ValueError("complex value without two parts")
                parts = np.array(pairs, dtype=float).reshape(points, 2)
                columns.append(parts[:, 0] + 1j * parts[:, 1])
            else:
                columns.append(fields.astype(float))
    except ValueError as error:
        raise RawFileError(f"{path}: garbled ASCII value ({error})") from None
    return columns
