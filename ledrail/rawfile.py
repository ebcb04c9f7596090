import mmap
import os
import re

import numpy as np

from ledrail import LedrailError

REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points")


class Waveform:
    def __init__(self, path, header, names, types, data):
        self.path = path
        self.title = header.get("title", "")
        self.plotname = header.get("plotname", "")
        self.names = names
        self.types = types
        self.data = data
        self.index = {name.lower(): column for column, name in enumerate(names)}

    def __len__(self):
        return self.data.shape[0]

    @property
    def time(self):
        return self.vector("time")

    def lookup(self, name):
        key = name.strip().lower()
        candidates = [key]
        wrapped = re.fullmatch(r"v\((.+)\)", key)
        if wrapped:
            candidates.append(wrapped.group(1))
        else:
            candidates.append(f"v({key})")
        current = re.fullmatch(r"i\((.+)\)", key)
        if current:
            candidates.append(f"{current.group(1)}#branch")
        elif key.endswith("#branch"):
            candidates.append(f"i({key[:-len('#branch')]})")
        for candidate in candidates:
            if candidate in self.index:
                return self.index[candidate]
        return None

    def has(self, name):
        return self.lookup(name) is not None

    def vector(self, name):
        column = self.lookup(name)
        if column is None:
            shown = ", ".join(self.names[:8])
            more = f" and {len(self.names) - 8} more" if len(self.names) > 8 else ""
            raise LedrailError(f"{self.path}: no vector {name!r} (it holds {shown}{more})")
        return self.data[:, column]


def read(path):
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            if os.fstat(handle.fileno()).st_size == 0:
                raise LedrailError(f"{path}: raw file is empty")
            # map the file rather than read it, because a long run with many saved nets is gigabytes
            content = mmap.mmap(handle.fileno(), 0, access=mmap.ACCESS_READ)
    except OSError as error:
        raise LedrailError(f"{path}: cannot read raw file ({error.strerror})") from None

    plots = []
    position = 0
    while True:
        while position < len(content) and content[position] in b" \t\r\n":
            position += 1
        if position == len(content):
            break
        plot, position = read_plot(path, content, position)
        plots.append(plot)
    if not plots:
        raise LedrailError(f"{path}: raw file holds no plot")

    # a file written by several runs holds one plot each, and the last is the latest
    return plots[-1]


def read_plot(path, content, position):
    header = {}
    names = []
    types = []
    expected = None
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise LedrailError(f"{path}: header ends before its Binary: or Values: line (truncated run?)")
        raw_line = content[position:end]
        position = end + 1
        try:
            line = raw_line.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise LedrailError(f"{path}: garbled header line (not text) at byte {position - len(raw_line) - 1}") from None

        # variable lines
        if expected is not None and len(names) < expected:
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise LedrailError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1])
            types.append(fields[2])
            continue

        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not header and (not colon or key != "title"):
            raise LedrailError(f"{path}: not an ngspice raw file (no Title: line where a plot should start, found {line[:40]!r})")
        if not colon:
            raise LedrailError(f"{path}: garbled header line {line!r}")

        if key == "variables":
            missing = [field for field in REQUIRED_FIELDS if field not in header]
            if missing:
                raise LedrailError(f"{path}: header field {missing[0]!r} missing")
            expected = count(path, header, "no. variables")
            header["variables"] = ""
            # old writers put the first variable on the Variables: line itself
            if value:
                fields = value.split()
                if len(fields) < 3 or fields[0] != "0":
                    raise LedrailError(f"{path}: garbled variable line {value!r}")
                names.append(fields[1])
                types.append(fields[2])
            continue

        if key in ("binary", "values"):
            if "variables" not in header:
                missing = [field for field in REQUIRED_FIELDS if field not in header] + ["variables"]
                raise LedrailError(f"{path}: header field {missing[0]!r} missing")
            break
        header[key] = value

    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise LedrailError(f"{path}: complex data (Flags: {header['flags']}), only real data is read")
    if "real" not in flags:
        raise LedrailError(f"{path}: unknown Flags: {header['flags']!r}")
    points = count(path, header, "no. points")
    width = len(names)
    if points == 0 or width == 0:
        raise LedrailError(f"{path}: plot holds no data ({points} points, {width} variables)")

    if key == "binary":
        size = points * width * 8
        if len(content) - position < size:
            have = (len(content) - position) // (8 * width)
            raise LedrailError(
                f"{path}: truncated, header says {points} points but the file holds {have} (run cut short?)"
            )
        data = np.frombuffer(content, dtype="<f8", count=points * width, offset=position).reshape(points, width)
        position += size
    else:
        data, position = read_values(path, content, position, points, width)

    if not np.all(np.isfinite(data)):
        raise LedrailError(f"{path}: garbled data (non-finite values)")
    return Waveform(path, header, names, types, data), position


def read_values(path, content, position, points, width):
    data = np.empty((points, width))
    tokens = []
    start = position
    # the ASCII block ends at the next plot's Title: line or at the end of file
    following = re.compile(rb"^Title:", re.MULTILINE).search(content, position)
    stop = following.start() if following else len(content)
    try:
        tokens = content[start:stop].decode("ascii").split()
    except UnicodeDecodeError:
        raise LedrailError(f"{path}: garbled Values: section (not text)") from None

    needed = points * (width + 1)
    if len(tokens) < needed:
        have = len(tokens) // (width + 1)
        raise LedrailError(f"{path}: truncated, header says {points} points but the file holds {have} (run cut short?)")
    if len(tokens) > needed:
        raise LedrailError(f"{path}: garbled Values: section ({len(tokens) - needed} values more than the header says)")
    for point in range(points):
        row = tokens[point * (width + 1):(point + 1) * (width + 1)]
        if row[0] != str(point):
            raise LedrailError(f"{path}: garbled Values: section, point {point} is numbered {row[0]!r}")
        try:
            data[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise LedrailError(f"{path}: garbled value in point {point} ({' '.join(row[1:])})") from None
    return data, stop


def count(path, header, field):
    try:
        value = int(header[field])
    except ValueError:
        raise LedrailError(f"{path}: garbled header field {field!r}: {header[field]!r}") from None
    if value < 0:
        raise LedrailError(f"{path}: garbled header field {field!r}: {header[field]!r}")
    return value
