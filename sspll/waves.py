# =============================================================================
# waves.py    Reader for ngspice wrdata tables
# =============================================================================

from pathlib import Path

import numpy as np


def read_wrdata(path, names=None):
    """Read a table written by ngspice `wrdata` with `wr_singlescale` and
    `wr_vecnames` set.

    Returns float arrays keyed by vector name. `time` is always returned;
    when `names` is given, only those vectors are returned beside it.
    Any defect in the file raises ValueError naming the path and line.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]

    # text
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read: {error}") from None

    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()),
                 None)
    if first is None:
        raise ValueError(f"{path}:1: empty file")

    # header
    header_number, header = first + 1, lines[first].split()
    if header[0] != "time":
        raise ValueError(
            f"{path}:{header_number}: header must start with 'time', "
            f"found {header[0]!r} (write with 'set wr_vecnames')")
    if header.count("time") > 1:
        raise ValueError(
            f"{path}:{header_number}: several time columns "
            f"(write with 'set wr_singlescale')")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise ValueError(
            f"{path}:{header_number}: repeated vector names {repeated}")
    if names is not None:
        for name in names:
            if name not in header:
                raise ValueError(
                    f"{path}:{header_number}: no vector {name!r}; "
                    f"the file holds {' '.join(header)}")

    # rows
    body = lines[first + 1:]
    if not any(line.strip() for line in body):
        raise ValueError(f"{path}:{header_number + 1}: no data rows")
    try:
        table = np.loadtxt(body, comments=None, ndmin=2)
    except ValueError:
        table = None
    if (table is None or table.shape[1] != len(header)
            or not np.all(np.isfinite(table))):
        _find_bad_row(path, header, header_number, body)
        raise ValueError(f"{path}: numbers that numpy cannot read")

    time = table[:, 0]
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        numbers = [header_number + 1 + index
                   for index, line in enumerate(body) if line.strip()]
        raise ValueError(
            f"{path}:{numbers[backwards[0] + 1]}: time "
            f"{time[backwards[0] + 1]:.9g} s does not follow "
            f"{time[backwards[0]]:.9g} s")

    wanted = header[1:] if names is None else names
    columns = {"time": time.copy()}
    for name in wanted:
        columns[name] = table[:, header.index(name)].copy()
    return columns


def _find_bad_row(path, header, header_number, body):
    for index, line in enumerate(body):
        fields = line.split()
        if not fields:
            continue
        number = header_number + 1 + index
        if len(fields) != len(header):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields, "
                f"header has {len(header)}")
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                value = np.nan
            if not np.isfinite(value):
                raise ValueError(
                    f"{path}:{number}: {field!r} is not a finite number")
