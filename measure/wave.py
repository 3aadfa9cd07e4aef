# ----------------------------------------------------------------------------
# wave.py    Reader for the wrdata files of the benches
# ----------------------------------------------------------------------------

import numpy as np

COLUMNS = ("time", "vdd", "en", "iout_a", "iout_b", "idd",
           "vr_high", "vr_xhigh", "vout_a", "vout_b")
COMMENT = ("#", "*")


def column_name(token):
    name = token.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1].strip()
    return name


def read_wave(path, require=("time",)):
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line for line in handle.read().splitlines()
                     if line.strip() and not line.lstrip().startswith(COMMENT)]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read wave file ({error})") from error
    if not lines:
        raise ValueError(f"{path}: empty wave file")

    # ==== Header ===========================================================
    names = [column_name(token) for token in lines[0].split()]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: header line of column names is missing")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"{path}: repeated columns {', '.join(duplicates)}")
    missing = [name for name in require if name not in names]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")

    # ==== Rows =============================================================
    rows = []
    for number, line in enumerate(lines[1:], start=1):
        tokens = line.split()
        if len(tokens) != len(names):
            raise ValueError(f"{path}: data row {number} has {len(tokens)} "
                             f"values under {len(names)} columns")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError as error:
            raise ValueError(f"{path}: data row {number}: {error}") from error
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise ValueError(f"{path}: data row {row + 1}: {names[col]} "
                         "is not finite")
    if "time" in names:
        time = data[:, names.index("time")]
        if np.any(np.diff(time) < 0):
            raise ValueError(f"{path}: time runs backwards")
        if time[-1] <= time[0]:
            raise ValueError(f"{path}: time span is zero")

    return {name: data[:, index] for index, name in enumerate(names)}
