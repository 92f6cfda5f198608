import math
import os

import numpy as np


class WrdataError(ValueError):
    pass


def read_wrdata(path, columns, skip=0):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such wrdata file (did the deck run and write it?)")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if number <= skip:
                continue
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise WrdataError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            row = []
            for field in fields:
                try:
                    value = float(field)
                except ValueError:
                    raise WrdataError(f"{path}:{number}: '{field}' is not a number") from None
                if not math.isfinite(value):
                    raise WrdataError(f"{path}:{number}: '{field}' is not finite")
                row.append(value)
            rows.append(row)

    if not rows:
        raise WrdataError(f"{path}: empty")
    return np.array(rows)
