"""Reader of ngspice wrdata files."""
import math
from pathlib import Path


class Garbled(ValueError):
    """A file written by a deck that cannot be read as the deck writes it."""


def _rows(path, scale_name, values_per_vector, names, least_rows):
    """(header, column of each vector, rows of floats) of a wrdata file written with wr_singlescale and
    wr_vecnames: one header line 'scale n1 [n1] n2 [n2] ...', then one row a point."""
    path = Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: no such file (did the deck run and write it?)")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise Garbled(f"{path}: empty")
    header = [word.lower() for word in lines[0]]
    if header[0] != scale_name or (len(header) - 1) % values_per_vector:
        layout = "pairs of columns" if values_per_vector == 2 else "one column a vector"
        raise Garbled(f"{path}: header '{' '.join(lines[0])[:80]}' is not '{scale_name}' and {layout}")
    columns = {}
    for index in range(1, len(header), values_per_vector):
        if values_per_vector == 2 and header[index] != header[index + 1]:
            raise Garbled(f"{path}: columns {index} and {index + 1} are {header[index]} and {header[index + 1]}, "
                          "not the real and imaginary part of one vector")
        if header[index] in columns:
            raise Garbled(f"{path}: vector {header[index]} is written twice")
        columns[header[index]] = index
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise Garbled(f"{path}: no column for {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise Garbled(f"{path}, line {number}: {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Garbled(f"{path}, line {number}: not all numbers: {' '.join(words)[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise Garbled(f"{path}, line {number}: NaN or infinity")
        rows.append(values)
    if len(rows) < least_rows:
        raise Garbled(f"{path}: {len(rows)} data row(s), at least {least_rows} needed")
    return columns, rows


def read_wrdata(path, names):
    """(frequencies, {name: complex values}) from an ngspice wrdata file of complex vectors.

    The deck sets wr_singlescale and wr_vecnames: one header line 'frequency n1 n1 n2 n2 ...' (real and
    imaginary part of each vector), then one row a point. Every name in names must be there.
    """
    columns, rows = _rows(path, "frequency", 2, names, 2)
    freq_hz = [row[0] for row in rows]
    vectors = {name: [complex(row[columns[name.lower()]], row[columns[name.lower()] + 1]) for row in rows]
               for name in names}
    return freq_hz, vectors


def read_wrdata_real(path, scale_name, names):
    """(scale values, {name: real values}) from an ngspice wrdata file of a real sweep, such as a dc run
    (scale 'v-sweep' or 'i-sweep'): one header line 'scale n1 n2 ...', then one row a point."""
    columns, rows = _rows(path, scale_name.lower(), 1, names, 1)
    scale = [row[0] for row in rows]
    vectors = {name: [row[columns[name.lower()]] for row in rows] for name in names}
    return scale, vectors
