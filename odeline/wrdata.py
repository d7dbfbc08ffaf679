"""Reader of ngspice wrdata files."""
import math
from pathlib import Path


class Garbled(ValueError):
    """A file written by a deck that cannot be read as the deck writes it."""


def read_wrdata(path, names):
    """(frequencies, {name: complex values}) from an ngspice wrdata file of complex vectors.

    The deck sets wr_singlescale and wr_vecnames: one header line 'frequency n1 n1 n2 n2 ...' (real and
    imaginary part of each vector), then one row a point. Every name in names must be there.
    """
    path = Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: no such file (did the deck run and write it?)")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise Garbled(f"{path}: empty")
    header = [word.lower() for word in lines[0]]
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise Garbled(f"{path}: header '{' '.join(lines[0])[:80]}' is not 'frequency' and pairs of columns")
    columns = {}
    for index in range(1, len(header), 2):
        if header[index] != header[index + 1]:
            raise Garbled(f"{path}: columns {index} and {index + 1} are {header[index]} and {header[index + 1]}, "
                          "not the real and imaginary part of one vector")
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
    if len(rows) < 2:
        raise Garbled(f"{path}: {len(rows)} data row(s), a sweep needs at least 2")
    freq_hz = [row[0] for row in rows]
    vectors = {name: [complex(row[columns[name.lower()]], row[columns[name.lower()] + 1]) for row in rows]
               for name in names}
    return freq_hz, vectors
