import csv
import io
from pathlib import Path

import numpy as np

from .mos import TableError


def read(path, columns, what):
    """Rows of a small generated table: a text first field, then numbers, all finite."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise TableError(f"cannot read {what} table {path}: {error.strerror}") from None
    if not lines or tuple(lines[0].split(",")) != tuple(columns):
        raise TableError(f"{path}: the header is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise TableError(f"{path}: row {number} is garbled: {line!r}") from None
        if len(fields) != len(columns) or not all(np.isfinite(values)):
            raise TableError(f"{path}: row {number} is garbled: {line!r}")
        rows.append((number, fields[0], values))
    return rows


def write(path, comments, columns, table):
    """Writes comment lines, the header and rows of a text first field and numbers to 5 digits."""
    buffer = io.StringIO()
    for comment in comments:
        buffer.write(f"# {comment}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    for row in table:
        writer.writerow([row[0]] + [f"{value:.5g}" for value in row[1:]])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(buffer.getvalue())
    return path
