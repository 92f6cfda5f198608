import argparse
import csv
import datetime
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = {"hl": 1, "hg": 0}   # mode: LIN_EN
LEVELS_DBM = (-45, -40, -35, -30, -25, -20, -15, -10)   # as in the Makefile's two-tone target
BAND_HZ = (0.8e9, 1.2e9, 1.6e9, 2.0e9, 2.4e9)  # as in the Makefile's band target
BAND_LEVEL_DBM = -20   # the two_tone deck's own level
SWEEP_HZ = 2.4e9
COLUMNS = ("corner", "mode", "level_dbm", "rf_ghz", "pin_dbm", "out_dbm", "im3_dbm", "iip3_dbm", "gain_db", "im3_slope", "status", "run")
MODEL_FIGURES = ("cg_hl_db", "cg_hg_db", "iip3_hl_dbm", "iip3_hg_dbm")
COLOURS = {"hl": "tab:blue", "hg": "tab:red"}
MARKERS = {"hl": ("o", "s"), "hg": ("x", "+")}
LINES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
UNITS = ("pin_dbm is the available power of the first tone; out_dbm and im3_dbm are the IF amplitudes of the first tone "
         "and of the worse IM3 product as dBm in 50 ohm, so gain_db = out_dbm - pin_dbm; iip3_dbm is the worse product's; "
         "im3_slope is the growth of im3_dbm per dB of pin_dbm between the levels 5 dB below and above, where both ran")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(RuntimeError):
    pass


def printed(log):
    """Every figure a run printed as name = number, the last one of each name."""
    with open(log, errors="replace") as text:
        return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text.read())}


def last_params(deck):
    """The deck's .param values, the last definition of each, as ngspice takes them."""
    values = {}
    with open(deck, errors="replace") as text:
        for line in text:
            if line.lower().startswith(".param "):
                for name, value in re.findall(rf"(\w+)=({NUMBER})(?!\S)", line):
                    values[name.lower()] = float(value)
    return values


def corner_of(folder_name):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder_name == corner or folder_name.startswith(corner + "_"):
            return corner
    return None


def netlist_of(run):
    cells = os.path.join(run, "cells.spice")
    if not os.path.exists(cells):
        return "unknown"
    with open(cells, errors="replace") as text:
        drawn = re.findall(r"(?m)^\* (\w+), extracted", text.read())
    return " and ".join(drawn) + " extracted, other cells schematic" if drawn else "schematic"


def error_in(log):
    """ngspice's first error line. signoff voids a run that has one, whatever it printed."""
    if not os.path.exists(log):
        return "no run.log"
    with open(log, errors="replace") as text:
        for line in text:
            if re.search(r"(?i)^error\b|timestep too small|singular matrix", line.strip()):
                return line.strip()[:120]
    return None


def read_record(out, bench="two_tone"):
    """The runs of one signoff sim --out folder, keyed by (corner, ptone, frf)."""
    spec = os.path.join(out, "spec", bench)
    if not os.path.isdir(spec):
        raise RecordError(f"{spec} is missing: run the record first (make two-tone, make band)")
    runs = {}
    for name in sorted(os.listdir(spec)):
        run = os.path.join(spec, name)
        corner = corner_of(name)
        if corner is None or not os.path.exists(os.path.join(run, "run.sp")):
            continue
        params = last_params(os.path.join(run, "run.sp"))
        log = os.path.join(run, "run.log")
        runs[(corner, round(params["ptone"], 3), round(params["frf"] / 1e6), round(params["lin"]))] = {
            "folder": os.path.relpath(run, ROOT),
            "figures": printed(log) if os.path.exists(log) else {},
            "netlist": netlist_of(run),
            "error": error_in(log),
            "date": datetime.datetime.fromtimestamp(os.path.getmtime(log), datetime.timezone.utc) if os.path.exists(log) else None,
        }
    return runs


def rows_of(runs, points):
    rows = []
    for corner, ptone, frf in points:
        for mode, lin in MODES.items():
            run = runs.get((corner, ptone, round(frf / 1e6), lin))
            row = {"corner": corner, "mode": mode.upper(), "level_dbm": f"{ptone:g}", "rf_ghz": f"{frf / 1e9:.3f}"}
            if run is None:
                rows.append(row | {"status": "failed: no run", "run": ""})
                continue
            figures = run["figures"]
            names = {"pin_dbm": "pin1_dbm", "out_dbm": "out_dbm", "im3_dbm": "im3_dbm",
                     "iip3_dbm": "iip3_dbm", "gain_db": "tone_gain_db"}
            missing = [name for name in names.values() if name not in figures]
            if run["error"] or missing:
                if run["error"]:
                    status = f"failed: {run['error']}"
                elif len(missing) == len(names):
                    status = "failed: no figures printed (crashed or timed out)"
                else:
                    status = f"failed: {', '.join(missing)} not printed"
                rows.append(row | {"status": status, "run": run["folder"]})
                continue
            rows.append(row | {column: f"{figures[name]:.3f}" for column, name in names.items()} | {"status": "ok", "run": run["folder"]})
    return rows


def add_slopes(rows):
    """IM3 growth per dB of input over the levels 5 dB either side of each row, same corner and mode."""
    good = {(row["corner"], row["mode"], float(row["level_dbm"])): row for row in rows if row["status"] == "ok"}
    for (corner, mode, level), row in good.items():
        below, above = good.get((corner, mode, level - 5)), good.get((corner, mode, level + 5))
        if below and above:
            rise = float(above["im3_dbm"]) - float(below["im3_dbm"])
            row["im3_slope"] = f"{rise / (float(above['pin_dbm']) - float(below['pin_dbm'])):.2f}"
    return rows


def provenance(out, runs, command):
    netlists = sorted({run["netlist"] for run in runs.values()})
    days = sorted({f"{run['date']:%Y-%m-%d}" for run in runs.values() if run["date"]})
    when = f", runs ended {' to '.join([days[0], days[-1]] if len(days) > 1 else days)}" if days else ""
    return f"generated by records/plot.py from {out} ({command}), {' / '.join(netlists) or 'no runs'}{when}"


def write_table(path, first_line, rows):
    with open(path, "w", newline="") as table:
        table.write(f"# {first_line}\n")
        table.write(f"# {UNITS}\n")
        writer = csv.DictWriter(table, COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def read_model(out, bench):
    """cg and IIP3 of each mode at each corner, as the model or phasors bench printed them."""
    figures = {}
    for corner in CORNERS:
        log = os.path.join(out, "spec", bench, corner, "command.log")
        if not os.path.exists(log):
            raise RecordError(f"no model figures for {corner}: {log} is missing; "
                              f"run signoff sim signoff/mixer.toml {bench} --corner {','.join(CORNERS)} --out {out}")
        found = printed(log)
        if missing := [name for name in MODEL_FIGURES if name not in found]:
            raise RecordError(f"{log} prints no {', '.join(missing)}")
        figures[corner] = {name: found[name] for name in MODEL_FIGURES}
    return figures


def column(rows, name):
    return [float(row[name]) for row in rows]


def plot_two_tone(rows, model, label, path):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 4.8), sharey=True)
    line = [min(LEVELS_DBM) - 3, max(LEVELS_DBM) + 3]
    for axis, corner in zip(axes, CORNERS):
        failed = []
        for mode in MODES:
            points = [row for row in rows if row["corner"] == corner and row["mode"] == mode.upper()]
            good = [row for row in points if row["status"] == "ok"]
            if levels := [row["level_dbm"] for row in points if row["status"] != "ok"]:
                failed.append(f"{mode.upper()} at {', '.join(levels)} dBm")
            colour = COLOURS[mode]
            tone_marker, im3_marker = MARKERS[mode]
            axis.plot(column(good, "pin_dbm"), column(good, "out_dbm"), tone_marker, color=colour, mfc="none",
                      label=f"{mode.upper()} tone, transistors")
            axis.plot(column(good, "pin_dbm"), column(good, "im3_dbm"), im3_marker, color=colour, mfc="none",
                      label=f"{mode.upper()} IM3, transistors")
            gain, iip3 = model[corner][f"cg_{mode}_db"], model[corner][f"iip3_{mode}_dbm"]
            axis.plot(line, [pin + gain for pin in line], "-", color=colour, lw=1, label=f"{mode.upper()} tone, model")
            axis.plot(line, [3 * pin - 2 * iip3 + gain for pin in line], "--", color=colour, lw=1, label=f"{mode.upper()} IM3, model")
        axis.set_title(corner)
        axis.set_xlabel("Input power per tone (dBm)")
        axis.set_xlim(line)
        axis.grid(True, alpha=0.3)
        if failed:
            axis.text(0.02, 0.98, "failed:\n" + "\n".join(failed), transform=axis.transAxes, va="top", fontsize=7)
    axes[0].set_ylabel("IF output, dBm in 50 ohm")
    figure.legend(*axes[0].get_legend_handles_labels(), loc="lower center", ncol=4, fontsize=8)
    figure.suptitle(f"Two-tone, 2.400 and 2.401 GHz, LO 2.42 GHz ({label})", fontsize=10)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_band(rows, corners, label, path):
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for axis, name, title in ((axes[0], "gain_db", "Gain of one tone (dB)"), (axes[1], "iip3_dbm", "IIP3, worse product (dBm)")):
        for corner in corners:
            for mode in MODES:
                good = [row for row in rows if row["corner"] == corner and row["mode"] == mode.upper() and row["status"] == "ok"]
                axis.plot(column(good, "rf_ghz"), column(good, name), "o", ls=LINES[corner], color=COLOURS[mode],
                          label=f"{mode.upper()}, {corner}")
        failed = [f"{row['corner']} {row['mode']} {row['rf_ghz']} GHz" for row in rows if row["status"] != "ok"]
        if failed:
            axis.text(0.02, 0.02, "failed:\n" + "\n".join(failed), transform=axis.transAxes, fontsize=7)
        axis.set_xlabel("RF, first tone (GHz)")
        axis.set_xlim(min(BAND_HZ) / 1e9 - 0.2, max(BAND_HZ) / 1e9 + 0.2)
        axis.set_ylabel(title)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"Band, {BAND_LEVEL_DBM} dBm per tone, tones 1 MHz apart, LO 20 MHz above ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables and plots of the two-tone and band records")
    parser.add_argument("--two-tone", default="build/records/two_tone", help="signoff sim --out folder of make two-tone")
    parser.add_argument("--band", default="build/records/band", help="signoff sim --out folder of make band")
    parser.add_argument("--model", default="build/records/phasors", help="signoff sim --out folder of the model's figures")
    parser.add_argument("--model-bench", default="phasors", help="the bench that printed them, model or phasors")
    parser.add_argument("--records", default="records", help="folder for the CSV tables")
    parser.add_argument("--doc", default="doc", help="folder for the PNG plots")
    arguments = parser.parse_args(argv)
    os.chdir(ROOT)

    try:
        sweep_runs = read_record(arguments.two_tone)
        band_runs = read_record(arguments.band)
    except RecordError as error:
        sys.exit(f"records/plot.py: {error}")

    # BAND
    band_corners = [corner for corner in CORNERS if corner == "tt" or any(key[0] == corner for key in band_runs)]
    band_points = [(corner, float(BAND_LEVEL_DBM), frequency) for corner in band_corners for frequency in BAND_HZ]
    band_rows = rows_of(band_runs, band_points)
    band_line = provenance(arguments.band, band_runs, "make band") + f", corners run: {', '.join(band_corners)}"
    write_table(os.path.join(arguments.records, "band.csv"), band_line, band_rows)
    netlist = " / ".join(sorted({run["netlist"] for run in band_runs.values()}))
    plot_band(band_rows, band_corners, f"{netlist}, {arguments.band}", os.path.join(arguments.doc, "band.png"))

    # TWO-TONE SWEEP
    sweep_points = [(corner, float(level), SWEEP_HZ) for corner in CORNERS for level in LEVELS_DBM]
    sweep_rows = add_slopes(rows_of(sweep_runs, sweep_points))
    sweep_line = provenance(arguments.two_tone, sweep_runs, "make two-tone")
    write_table(os.path.join(arguments.records, "two_tone.csv"), sweep_line, sweep_rows)

    failed = [row for row in sweep_rows + band_rows if row["status"] != "ok"]
    for row in failed:
        print(f"failed point: {row['corner']} {row['mode']} {row['level_dbm']} dBm {row['rf_ghz']} GHz: {row['status']}", file=sys.stderr)
    print(f"wrote {len(sweep_rows)} two-tone and {len(band_rows)} band rows, {len(failed)} failed")

    # The tables stand without the model, but the plot is never drawn without its lines.
    try:
        model = read_model(arguments.model, arguments.model_bench)
    except RecordError as error:
        sys.exit(f"records/plot.py: {os.path.join(arguments.doc, 'two_tone.png')} not written: {error}")
    netlist = " / ".join(sorted({run["netlist"] for run in sweep_runs.values()}))
    plot_two_tone(sweep_rows, model, f"markers: {netlist}, {arguments.two_tone}; lines: model, {arguments.model}",
                  os.path.join(arguments.doc, "two_tone.png"))


if __name__ == "__main__":
    main()
