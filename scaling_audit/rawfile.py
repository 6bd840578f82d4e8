# ---------------------------------------------------------------------------
# rawfile.py    ngspice raw file reader
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    names: list[str]
    data: dict[str, np.ndarray] = field(repr=False)

    @property
    def is_complex(self) -> bool:
        return any(np.iscomplexobj(values) for values in self.data.values())

    def __getitem__(self, name: str) -> np.ndarray:
        return self.data[name]


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

# Header lines that carry nothing the audit uses
IGNORED = ("date:", "command:", "option:")

# Double precision, as ngspice writes it on little-endian hosts
SAMPLE = np.dtype("<f8")


@dataclass
class _Header:
    title: str | None = None
    plotname: str | None = None
    complex: bool | None = None
    variables: int | None = None
    points: int | None = None
    names: list[str] = field(default_factory=list)


class _Reader:
    def __init__(self, path: Path, content: bytes):
        self.path = path
        self.content = content
        self.position = 0
        self.line_number = 0

    def fail(self, message: str) -> RawFileError:
        return RawFileError(f"{self.path}: line {self.line_number}: {message}")

    def at_end(self) -> bool:
        return self.position >= len(self.content)

    def line(self) -> str:
        end = self.content.find(b"\n", self.position)
        if end < 0:
            if self.position >= len(self.content):
                raise self.fail("file ends inside a plot")
            end = len(self.content)
        text = self.content[self.position:end].decode("latin-1")
        self.position = end + 1
        self.line_number += 1
        return text.rstrip("\r")

    def skip_blank_lines(self) -> None:
        while self.position < len(self.content):
            end = self.content.find(b"\n", self.position)
            end = len(self.content) if end < 0 else end
            if self.content[self.position:end].strip():
                return
            self.position = end + 1
            self.line_number += 1

    # -----------------------------------------------------------------------
    # One plot
    # -----------------------------------------------------------------------

    def plot(self) -> Plot:
        header = _Header()
        while True:
            text = self.line()
            lowered = text.lower()
            if lowered.startswith("title:"):
                header.title = text[6:].strip()
            elif lowered.startswith("plotname:"):
                header.plotname = text[9:].strip()
            elif lowered.startswith("flags:"):
                header.complex = self.flags(text[6:])
            elif lowered.startswith("no. variables:"):
                header.variables = self.count(text[14:], "No. Variables")
            elif lowered.startswith("no. points:"):
                header.points = self.count(text[11:], "No. Points")
            elif lowered.startswith("dimensions:"):
                raise self.fail("multi-dimensional plots are not read")
            elif lowered.startswith(IGNORED):
                continue
            elif lowered.startswith("variables:"):
                self.check_header(header)
                header.names = self.variables(header.variables)
            elif lowered.strip() == "binary:":
                self.check_data_start(header)
                values = self.binary(header)
                break
            elif lowered.strip() == "values:":
                self.check_data_start(header)
                values = self.ascii(header)
                break
            else:
                raise self.fail(f"unrecognised header line '{text[:60]}'")

        data = {name: np.ascontiguousarray(values[:, index]) for index, name in enumerate(header.names)}
        return Plot(header.title, header.plotname, header.names, data)

    def flags(self, text: str) -> bool:
        words = text.lower().split()
        kinds = [word for word in words if word in ("real", "complex")]
        unknown = [word for word in words if word not in ("real", "complex", "padded")]
        if unknown:
            raise self.fail(f"flags {' '.join(unknown)} are not read")
        if len(kinds) != 1:
            raise self.fail(f"Flags must name exactly one of real or complex, not '{text.strip()}'")
        return kinds[0] == "complex"

    def count(self, text: str, label: str) -> int:
        try:
            value = int(text.strip())
        except ValueError:
            raise self.fail(f"{label} is not a number: '{text.strip()}'") from None
        if value <= 0:
            raise self.fail(f"{label} is {value}")
        return value

    def check_header(self, header: _Header) -> None:
        missing = [label for label, value in (
            ("Title", header.title),
            ("Plotname", header.plotname),
            ("Flags", header.complex),
            ("No. Variables", header.variables),
            ("No. Points", header.points),
        ) if value is None]
        if missing:
            raise self.fail(f"Variables: comes before {', '.join(missing)}")

    def check_data_start(self, header: _Header) -> None:
        if not header.names:
            raise self.fail("data section comes before Variables:")

    def variables(self, count: int) -> list[str]:
        names = []
        for index in range(count):
            words = self.line().split()
            if len(words) < 3 or words[0] != str(index):
                raise self.fail(f"variable {index} of {count} is missing or malformed")
            name = words[1].lower()
            if name in names:
                raise self.fail(f"variable '{name}' appears twice")
            names.append(name)
        return names

    # -----------------------------------------------------------------------
    # Data sections
    # -----------------------------------------------------------------------

    def binary(self, header: _Header) -> np.ndarray:
        width = 2 if header.complex else 1
        count = header.points * header.variables * width
        available = (len(self.content) - self.position) // SAMPLE.itemsize
        if available < count:
            raise self.fail(f"binary data holds {available} of {count} values ({header.points} points expected)")
        values = np.frombuffer(self.content, SAMPLE, count, self.position)
        self.position += count * SAMPLE.itemsize
        if not np.all(np.isfinite(values)):
            raise self.fail("binary data holds a value that is not finite")
        values = values.reshape(header.points, header.variables, width)
        if header.complex:
            return values[:, :, 0] + 1j * values[:, :, 1]
        return values[:, :, 0]

    def ascii(self, header: _Header) -> np.ndarray:
        dtype = complex if header.complex else float
        values = np.empty((header.points, header.variables), dtype)
        for point in range(header.points):
            self.skip_blank_lines()
            words = self.line().split()
            if len(words) != 2 or words[0] != str(point):
                raise self.fail(f"point {point} of {header.points} is missing or malformed")
            values[point, 0] = self.number(words[1], header.complex)
            for variable in range(1, header.variables):
                words = self.line().split()
                if len(words) != 1:
                    raise self.fail(f"point {point} variable {variable} is missing or malformed")
                values[point, variable] = self.number(words[0], header.complex)
        return values

    def number(self, text: str, is_complex: bool) -> complex | float:
        parts = text.split(",")
        try:
            numbers = [float(part) for part in parts]
        except ValueError:
            raise self.fail(f"value '{text}' is not a number") from None
        if len(numbers) != (2 if is_complex else 1):
            raise self.fail(f"value '{text}' does not match the plot's flags")
        if not all(np.isfinite(numbers)):
            raise self.fail(f"value '{text}' is not finite")
        return complex(*numbers) if is_complex else numbers[0]


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def read_raw(path) -> list[Plot]:
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: can't be read ({error.strerror})") from None

    reader = _Reader(path, content)
    plots = []
    while True:
        reader.skip_blank_lines()
        if reader.at_end():
            break
        plots.append(reader.plot())

    if not plots:
        raise RawFileError(f"{path}: holds no plots")
    return plots
