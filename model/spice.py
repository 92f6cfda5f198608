import os
import subprocess
import sys

from model.wrdata import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAF_CELLS = ("lt", "gm", "quad", "ifamp", "lobuf", "bias", "startup")


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench, read from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = environ["SIGNOFF_DIR"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this through signoff") from None
        self.seed = environ.get("SIGNOFF_SEED", "")


def mixer_fixture(lin, hold, rf="", lo_on=False):
    """The whole mixer as every bench drives it: 50 ohm port and balun, LO behind 50 ohm,
    IF into 2 pF and 1 kohm through 10 nF. rf is the port source's tail (dc 0 ...)."""
    lo_p = "sin(0 0.447 2.42e9)" if lo_on else ""
    lo_n = "sin(0 -0.447 2.42e9)" if lo_on else ""
    return f"""
* SUPPLY AND PINS
VDD vdd 0 {{vdd}}
VLIN lin_drive 0 {{{lin}*vdd}}
RLIN lin_drive lin_en 1k
VHOLD hold_drive 0 {{{hold}*vdd}}
RHOLD hold_drive lo_hold 1k

* RF PORT
VRF rf_open 0 dc 0 {rf}
RRF rf_open port 50
XBAL port rfp rfn balun

* LO PORTS
VLOP lop_open 0 dc 0 {lo_p}
VLON lon_open 0 dc 0 {lo_n}
RLOP lop_open lop 50
RLON lon_open lon 50

* IF LOAD
CLP ifp 0 2p
CLN ifn 0 2p
CBP ifp ifp_ac 10n
CBN ifn ifn_ac 10n
RLP ifp_ac 0 1k
RLN ifn_ac 0 1k

XDUT rfp rfn lop lon ifp ifn lin_en lo_hold vdd 0 mixer
"""


def deck(corner, title, body, control):
    """A deck on the corner's models and cells. The leaf cells come from signoff's netlist
    (extracted where drawn); the top level and the bench balun from the project."""
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {os.path.join(ROOT, 'cells', 'mixer.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'balun.inc')}",
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
        "",
    ])


# Phrases anywhere in a line of an ngspice log that mean the run did not do what the deck asked
LOG_FAILURES = ("simulation interrupted", "no such vector", "timestep too small", "no such command",
                "aborted", "undefined parameter", "unable to open")


def check_log(name, log_text, returncode, log_path, pauses=0):
    """Raise SimulationError for a non-zero exit or a log line that reports a failure. A deck
    that stops its own transient and resumes it logs each stop as an interruption, so up to
    pauses such lines are let through."""
    bad = [line.strip() for line in log_text.splitlines()
           if line.lower().startswith(("error", "fatal"))
           or any(phrase in line.lower() for phrase in LOG_FAILURES)]
    interrupted = [line for line in bad if line.lower() == "tran simulation interrupted"]
    if len(interrupted) <= pauses:
        bad = [line for line in bad if line not in interrupted]
    if returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {returncode}"
        raise SimulationError(f"{name}: ngspice failed ({detail}); see {log_path}")


class Run:
    """One ngspice run going on in the background, in the corner's folder."""

    def __init__(self, name, path, log, folder, pauses=0):
        self.name, self.path, self.log, self.pauses = name, path, log, pauses
        self.process = subprocess.Popen(["ngspice", "-b", "-o", log, path], cwd=folder,
                                        stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                        stderr=subprocess.DEVNULL)

    def finish(self):
        """Wait for the run and fail on any ngspice error. Returns the log's path."""
        returncode = self.process.wait()
        try:
            with open(self.log, errors="replace") as handle:
                text_log = handle.read()
        except FileNotFoundError:
            raise SimulationError(f"{self.name}: ngspice wrote no log (exit {returncode})") from None
        check_log(self.name, text_log, returncode, self.log, self.pauses)
        return self.log

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def start(corner, name, text, pauses=0):
    """Start one deck in the corner's folder; finish() waits for it and checks its log."""
    path = os.path.join(corner.folder, f"{name}.sp")
    log = os.path.join(corner.folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(text)
    return Run(name, path, log, corner.folder, pauses)


def run(corner, name, text, pauses=0):
    """Run one deck in the corner's folder and fail on any ngspice error."""
    return start(corner, name, text, pauses).finish()


def table(corner, name):
    """A wrdata file written with wr_vecnames, as {vector name: column}."""
    path = os.path.join(corner.folder, name)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such wrdata file (did the deck run and write it?)")
    with open(path) as handle:
        names = handle.readline().split()
    data = read_wrdata(path, len(names), skip=1)
    return {key: data[:, column] for column, key in enumerate(names)}


def command(main, name):
    """Run a command bench's main, turning any failure into a message and a non-zero exit."""
    try:
        main()
    except (SimulationError, ValueError, KeyError, FileNotFoundError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        sys.exit(1)
