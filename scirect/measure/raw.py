# ngspice raw file reader
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KNOWN_FLAGS = {"real", "complex", "padded"}
HEADER_LINE = re.compile(r"([A-Za-z. ]+):\s*(.*)")
PLOT_START = re.compile(rb"^Title:", re.M)
BLANK = re.compile(rb"[ \t\r\n]*")


class RawError(ValueError):
    pass


@dataclass(frozen=True)
class Variable:
    index: int
    name: str
    kind: str


@dataclass(frozen=True)
class Plot:
    path: Path
    title: str
    date: str
    plotname: str
    flags: tuple
    points: int
    dimensions: tuple
    variables: tuple
    data: dict

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def names(self):
        return [variable.name for variable in self.variables]

    @property
    def scale(self):
        return self.data[self.variables[0].name.lower()]

    def vector(self, name):
        """The vector of that name, matched without regard to case, such as v(out), i(vrf) or time."""
        key = name.lower()
        if key not in self.data:
            raise RawError(
                f"{self.path}: no vector {name!r} in plot {self.plotname!r}, which has {', '.join(self.names)}"
            )
        return self.data[key]

    def kind(self, name):
        self.vector(name)
        return next(variable.kind for variable in self.variables if variable.name.lower() == name.lower())


def read(path):
    """Every plot of an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read the raw file ({error.strerror})") from None
    position = BLANK.match(content).end()
    if position == len(content):
        raise RawError(f"{path}: empty raw file")

    plots = []
    while position < len(content):
        plot, position = read_plot_at(path, content, position, len(plots) + 1)
        plots.append(plot)
    return plots


def read_plot(path, plotname=None):
    """The one plot of a file, or the one whose plotname matches, such as 'Transient Analysis'."""
    plots = read(path)
    names = ", ".join(repr(plot.plotname) for plot in plots)
    if plotname is None:
        if len(plots) != 1:
            raise RawError(f"{path}: {len(plots)} plots ({names}), name the one to read")
        return plots[0]
    matches = [plot for plot in plots if plot.plotname.lower() == plotname.lower()]
    if len(matches) != 1:
        raise RawError(f"{path}: {len(matches)} plots named {plotname!r}, the file holds {names}")
    return matches[0]


def next_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    return content[position:end].decode("utf-8", errors="replace").rstrip("\r"), end + 1


def parse_count(path, number, key, text, least):
    try:
        value = int(text.strip())
    except ValueError:
        raise RawError(f"{path}: plot {number}: {key} {text.strip()!r} is not a whole number") from None
    if value < least:
        raise RawError(f"{path}: plot {number}: {key} is {value}, expected at least {least}")
    return value


def parse_flags(path, number, text):
    flags = tuple(text.lower().split())
    if "unpadded" in flags:
        raise RawError(f"{path}: plot {number}: unpadded plots are not read, their vectors can be short")
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if unknown:
        raise RawError(f"{path}: plot {number}: unknown flag {unknown[0]!r} in Flags: {text}")
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"{path}: plot {number}: Flags must hold exactly one of real and complex, not {text!r}")
    return flags


def parse_dimensions(path, number, text, points):
    try:
        dimensions = tuple(int(word) for word in text.replace(",", " ").split())
    except ValueError:
        raise RawError(f"{path}: plot {number}: Dimensions {text!r} are not whole numbers") from None
    if not dimensions or int(np.prod(dimensions)) != points:
        raise RawError(f"{path}: plot {number}: Dimensions {text!r} do not multiply to No. Points {points}")
    return dimensions


def parse_variable(path, number, index, line):
    words = line.split()
    if len(words) < 3 or any("=" not in word for word in words[3:]):
        raise RawError(f"{path}: plot {number}: garbled variable line {line!r}")
    if words[0] != str(index):
        raise RawError(f"{path}: plot {number}: variable index {words[0]!r} where {index} was expected, in {line!r}")
    return Variable(index, words[1], words[2])


def read_header(path, content, position, number):
    fields = {}
    variables = []
    first = True
    while True:
        if position >= len(content):
            raise RawError(f"{path}: plot {number}: file ends inside the header")
        line, position = next_line(content, position)
        match = HEADER_LINE.fullmatch(line.strip())
        if match is None:
            raise RawError(f"{path}: plot {number}: garbled header line {line!r}")
        key, value = match.group(1).strip().lower(), match.group(2).strip()
        if first and key != "title":
            raise RawError(f"{path}: plot {number}: header begins with {line!r}, not Title:")
        first = False

        # Keep the plain fields
        if key in ("title", "date", "plotname"):
            fields[key] = value
        elif key in ("command", "option"):
            continue
        elif key == "flags":
            fields[key] = parse_flags(path, number, value)
        elif key == "no. variables":
            fields[key] = parse_count(path, number, "No. Variables", value, 1)
        elif key == "no. points":
            fields[key] = parse_count(path, number, "No. Points", value, 0)
        elif key == "dimensions":
            fields[key] = value

        # Read one line per variable
        elif key == "variables":
            for required in ("plotname", "flags", "no. variables", "no. points"):
                if required not in fields:
                    raise RawError(f"{path}: plot {number}: no {required.title()}: line before Variables:")
            if value:
                raise RawError(f"{path}: plot {number}: text after Variables: {value!r}")
            for index in range(fields["no. variables"]):
                if position >= len(content):
                    raise RawError(f"{path}: plot {number}: file ends inside the variable list")
                line, position = next_line(content, position)
                variables.append(parse_variable(path, number, index, line))
        elif key in ("binary", "values"):
            if not variables:
                raise RawError(f"{path}: plot {number}: no Variables: section before {line.strip()}")
            if value:
                raise RawError(f"{path}: plot {number}: text after {line.strip()!r}")
            fields["format"] = key
            break
        else:
            raise RawError(f"{path}: plot {number}: unknown header line {line!r}")

    if "dimensions" in fields:
        fields["dimensions"] = parse_dimensions(path, number, fields["dimensions"], fields["no. points"])
    return fields, tuple(variables), position


def read_binary(path, content, position, number, points, variables, width):
    size = points * len(variables) * width * 8
    available = len(content) - position
    if available < size:
        whole = available // (len(variables) * width * 8)
        raise RawError(
            f"{path}: plot {number}: truncated, binary data holds {whole} of the {points} points of No. Points"
        )
    values = np.frombuffer(content, dtype="<f8", count=points * len(variables) * width, offset=position)
    return values.reshape(points, len(variables), width), position + size


def ascii_value(path, number, point, token, complex_plot):
    text = token.decode("utf-8", errors="replace")
    parts = text.split(",")
    try:
        if complex_plot and len(parts) == 2:
            return [float(parts[0]), float(parts[1])]
        if not complex_plot and len(parts) == 1:
            return [float(parts[0])]
    except ValueError:
        pass
    kind = "complex" if complex_plot else "real"
    raise RawError(f"{path}: plot {number}: value {text!r} in point {point} is not a {kind} number")


def read_ascii(path, content, position, number, points, variables, width):
    match = PLOT_START.search(content, position)
    end = match.start() if match else len(content)
    region = content[position:end]
    tokens = region.split()

    # Refuse a last value without its line end, since a cut inside a number can leave a shorter valid number
    if tokens and not region.rstrip(b" \t\r").endswith(b"\n"):
        raise RawError(f"{path}: plot {number}: truncated, the last ASCII value has no line end")

    # Check the point indices first, since a lost line shifts every later token
    row = len(variables) + 1
    for point in range(min(points, -(-len(tokens) // row))):
        index = tokens[point * row].decode("utf-8", errors="replace")
        if index != str(point):
            raise RawError(f"{path}: plot {number}: point index {index!r} where {point} was expected")

    # Count whole points, one index and one value per variable
    if len(tokens) < points * row:
        raise RawError(
            f"{path}: plot {number}: truncated, ASCII data holds {len(tokens) // row} of the {points} points "
            f"of No. Points"
        )
    if len(tokens) > points * row:
        raise RawError(
            f"{path}: plot {number}: wrong point count, ASCII data holds more than the {points} points "
            f"of No. Points"
        )

    values = np.empty((points, len(variables), width))
    for point in range(points):
        for column in range(len(variables)):
            token = tokens[point * row + 1 + column]
            values[point, column] = ascii_value(path, number, point, token, width == 2)
    return values, end


def read_plot_at(path, content, position, number):
    fields, variables, position = read_header(path, content, position, number)
    points = fields["no. points"]
    complex_plot = "complex" in fields["flags"]
    width = 2 if complex_plot else 1

    # Read the values
    reader = read_binary if fields["format"] == "binary" else read_ascii
    values, position = reader(path, content, position, number, points, variables, width)
    position = BLANK.match(content, position).end()
    if position < len(content) and not content.startswith(b"Title:", position):
        raise RawError(
            f"{path}: plot {number}: wrong point count, more data follows the {points} points of No. Points "
            f"(an interrupted run leaves No. Points short)"
        )
    if points == 0:
        raise RawError(f"{path}: plot {number}: No. Points is 0, the plot holds no data")

    # Store real plots as float64 and complex plots as complex128
    data = {}
    for column, variable in enumerate(variables):
        if not complex_plot:
            vector = values[:, column, 0].copy()

        # Keep the real part of a complex plot's scale, because ngspice's batch output leaves its imaginary
        # part uninitialised
        elif column == 0 and variable.kind in ("frequency", "time"):
            vector = values[:, column, 0].copy()
        else:
            vector = values[:, column, 0] + 1j * values[:, column, 1]

        # Accept a repeated name only with the same values, as ngspice writes an operating point's first vector
        # twice when it is named in write
        key = variable.name.lower()
        if key in data and not np.array_equal(data[key], vector):
            raise RawError(f"{path}: plot {number}: vector {variable.name!r} appears twice with different values")
        data[key] = vector

    plot = Plot(
        path=path,
        title=fields.get("title", ""),
        date=fields.get("date", ""),
        plotname=fields["plotname"],
        flags=fields["flags"],
        points=points,
        dimensions=fields.get("dimensions", (points,)),
        variables=variables,
        data=data,
    )
    return plot, position
