"""ngspice output readers"""

import math
import re
from pathlib import Path

import numpy as np

MEASURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")

# Repeats of one measure must agree to the printed precision
REPEAT_TOLERANCE = 1e-5


def read_wrdata(path, names):
    """Read vectors `names` and 'time' from a wrdata file with a header line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    # Read the header
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: first line is not a header starting with 'time' (set wr_vecnames)")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns, header has {len(header)} names"
                " (a vector name with a space splits in two)"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value not finite: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)

    # Map names to columns
    # Without wr_singlescale every vector has its own scale column, and all of them must match.
    scale_columns = [index for index, name in enumerate(header) if name == "time"]
    if len(scale_columns) == 1:
        vector_columns = list(range(1, len(header)))
    elif scale_columns == list(range(0, len(header), 2)):
        for index in scale_columns[1:]:
            if not np.array_equal(table[:, index], table[:, 0]):
                raise ValueError(f"{path}: scale column {index + 1} differs from the first")
        vector_columns = list(range(1, len(header), 2))
    else:
        raise ValueError(f"{path}: header is neither one scale nor time and vector pairs")
    columns = {header[index]: index for index in vector_columns}
    if len(columns) != len(vector_columns):
        raise ValueError(f"{path}: a vector name is repeated in the header")

    # Check the time axis
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time decreases, more than one run in the file")

    result = {"time": time}
    for name in names:
        key = name.lower()
        if key == "time":
            continue
        if key not in columns:
            raise ValueError(f"{path}: no vector {name!r} (header: {' '.join(header)})")
        result[name] = table[:, columns[key]]
    return result


def read_measures(log_text, names):
    """Return {name: value} for "name = value" lines of ngspice output."""
    found = {}
    for line in log_text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        key, text = match.group(1).lower(), match.group(2)
        found.setdefault(key, []).append(text)

    values = {}
    for name in names:
        texts = found.get(name.lower())
        if not texts:
            raise ValueError(f"measure {name!r} not printed")
        try:
            numbers = [float(text) for text in texts]
        except ValueError:
            raise ValueError(f"measure {name!r} unparsed: {texts}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"measure {name!r} not finite: {texts}")

        # Accept a repeat only when it prints the same value
        first = numbers[0]
        for number in numbers[1:]:
            if abs(number - first) > REPEAT_TOLERANCE * max(abs(number), abs(first)):
                raise ValueError(f"measure {name!r} printed with different values: {texts}")
        values[name] = first
    return values
