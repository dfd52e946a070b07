"""Files that the benches leave in their run folder."""
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file, which holds an x column before every vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"garbled data file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and two rows or more, "
                           f"got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    columns = {"x": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def read_assignments(path, wanted, what="log"):
    """(key, value, line) of every 'key = value' line of a file whose key wanted() takes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {what} {path}")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        key, sep, text = line.partition("=")
        key = key.strip()
        if sep and wanted(key):
            try:
                found.append((key, float(text.split()[0]), line.strip()))
            except (ValueError, IndexError) as error:
                raise MeasureError(f"{path}: unreadable value in '{line.strip()}'") from error
    return found


def read_scalars(path, names):
    """The last 'name = value' line of each name in a log."""
    values = {key: value for key, value, _ in read_assignments(path, lambda key: key in names)}
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_wrdata_complex(path, names):
    """Complex columns of an AC wrdata file: x, real, imaginary for every vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"garbled data file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3 * len(names):
        raise MeasureError(f"{path}: expected {3 * len(names)} columns and two rows or more, "
                           f"got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    columns = {"x": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return columns
