import csv
import math
import sys

import numpy as np

from .errors import MeasurementError


def row_values(path, row):
    """Every value that a signoff values.csv holds for one row, in file order."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "value"} <= set(reader.fieldnames):
                raise MeasurementError(f"{path}: no row and value columns")
            values = []
            for line in reader:
                if line["row"] != row:
                    continue
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise MeasurementError(f"{path}: row {row} has the value {line['value']!r}") from None
                if not math.isfinite(value):
                    raise MeasurementError(f"{path}: row {row} has the value {value}")
                values.append(value)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if not values:
        raise MeasurementError(f"{path}: no values for row {row}")
    return np.array(values)


def summary(values):
    values = np.asarray(values, dtype=float)
    return {
        "count": int(values.size),
        "least": float(values.min()),
        "greatest": float(values.max()),
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)) if values.size > 1 else 0.0,
        "negative": int(np.count_nonzero(values < 0)),
    }


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m divimo.record VALUES_CSV ROW [ROW ...]", file=sys.stderr)
        return 2
    try:
        lines = []
        for row in argv[2:]:
            figures = summary(row_values(argv[1], row))
            lines.append(f"{row}: " + ", ".join(
                f"{name} {value}" if isinstance(value, int) else f"{name} {value:.4g}"
                for name, value in figures.items()))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
