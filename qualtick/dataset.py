# Label tables
import csv
import io
import subprocess
from pathlib import Path

COLUMNS = ["group", "pin", "related_pin", "timing_type", "table", "when", "index_1", "index_2", "value"]


class DatasetError(Exception):
    pass


def commit():
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        return out.stdout.strip() or "uncommitted"
    except FileNotFoundError:
        return "unknown"


def write(path, rows, cell, corner, indices, run):
    """Labels with five significant digits, the index points and the run in the header."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    out = io.StringIO()
    out.write(f"# qualtick labels, cell {cell}, corner {corner}\n")
    for name, values in indices.items():
        out.write(f"# index {name} " + " ".join(f"{v:g}" for v in values) + "\n")
    out.write(f"# run {run}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow(list(row[:6]) + [f"{row[6]:g}", f"{row[7]:g}", f"{row[8]:.5g}"])
    path.write_text(out.getvalue())


def read(path, indices=None):
    """Rows and header; a row off the stored index, or a header on another grid, fails to load."""
    path = Path(path)
    if not path.is_file():
        raise DatasetError(f"no label file {path}")
    header, body = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("# index "):
            fields = line.split()
            header[fields[2]] = [float(x) for x in fields[3:]]
        elif line.startswith("# run "):
            header["run"] = line[6:]
        elif not line.startswith("#"):
            body.append(line)
    if indices is not None:
        for name, values in indices.items():
            if header.get(name) != [float(v) for v in values]:
                raise DatasetError(f"{path}: index {name} differs from the grid in use")
    rows = []
    reader = csv.reader(body)
    if next(reader, None) != COLUMNS:
        raise DatasetError(f"{path}: columns are not {COLUMNS}")
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(COLUMNS):
            raise DatasetError(f"{path}: row {number} has {len(fields)} fields")
        try:
            values = [float(x) for x in fields[6:]]
        except ValueError:
            raise DatasetError(f"{path}: row {number} has a value that does not parse")
        rows.append(tuple(fields[:6]) + tuple(values))
    return rows, header


def table(rows, group, pin, related_pin, timing_type, name, when=""):
    """A label table as (index_1 list, index_2 list, values[i][j])."""
    picked = [r for r in rows if r[:6] == (group, pin, related_pin, timing_type, name, when)]
    if not picked:
        raise DatasetError(f"no {group} {name} table for {pin} {related_pin} {timing_type} {when}".strip())
    first = sorted({r[6] for r in picked})
    second = sorted({r[7] for r in picked})
    grid = {(r[6], r[7]): r[8] for r in picked}
    if len(grid) != len(first) * len(second):
        raise DatasetError(f"{group} {name} table of {pin} is not a full grid")
    return first, second, [[grid[(a, b)] for b in second] for a in first]
