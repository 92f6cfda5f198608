import os
import re
import statistics
import sys

SAMPLES = 20
FIGURES = ("iip3_gain_db", "iip3_hl_dbm", "iip3_hg_dbm")


def figures(log):
    with open(log, errors="replace") as handle:
        text = handle.read()
    found = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name} = (\S+)$", text)
        if not match:
            raise SystemExit(f"{log}: no {name}")
        found[name] = float(match.group(1))
    return found


def main(folder):
    logs = sorted(os.path.join(path, "command.log") for path, _, files in os.walk(folder) if "command.log" in files)
    if len(logs) != SAMPLES:
        raise SystemExit(f"{folder}: {len(logs)} sample logs, {SAMPLES} expected")
    rows = [figures(log) for log in logs]
    for name in FIGURES:
        values = [row[name] for row in rows]
        print(f"{name}: worst {min(values):.2f}, mean {statistics.mean(values):.2f}, "
              f"spread {max(values) - min(values):.2f}, sigma {statistics.stdev(values):.2f}")
    for log, row in zip(logs, rows):
        print(f"{os.path.relpath(log, folder)}: " + ", ".join(f"{name} {row[name]:.2f}" for name in FIGURES))


if __name__ == "__main__":
    main(sys.argv[1])
