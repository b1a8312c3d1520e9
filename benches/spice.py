"""Running ngspice decks in their own folders, and reading what they print."""

import fcntl
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hurtleclk.limits.toml"
CONFIG = ROOT / "signoff" / "hurtleclk.toml"
PARENTS = ("vco", "ilfd", "pdiv", "hurtleclk")
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# ngspice can abort a transient and still exit 0, so the log decides
FATAL = re.compile(
    r"(timestep too small|simulation\(s\) aborted|doanalyses:.*fail|"
    r"^error|error on line|fatal|no such file|could not find|unknown subckt|"
    r"measure .* failed)",
    re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


class InputError(SimulationError):
    """A wrong name or a missing setting on the command line, answered in one line."""


def choose(kind, value, choices):
    """value if it is one of choices; otherwise InputError naming them."""
    choices = [str(choice) for choice in choices]
    if value not in choices:
        raise InputError(f"no {kind} {value!r}; the {kind}s are {', '.join(choices)}")
    return value


def answered(main):
    """main(argv), with an InputError printed as one line on stderr and exit status 2."""
    def run(argv):
        try:
            return main(argv)
        except InputError as error:
            print(f"{Path(argv[0]).name}: {error}", file=sys.stderr)
            return 2
    return run


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A SPICE number with an optional scale suffix ('250n', '2u', '1e-9')."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SUFFIX.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set; it must name the folder that holds the asap7 kit")
    return Path(root)


# Crossings that the specification's ranges allow beside the sign-off corners, run
# outside CI by benches/crossings.py
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 0.665, "temp": -40,
     "params": {"rscale": 1.0, "cscale": 1.0}},
    {"name": "fast_hot_low", "process": "ff", "vdd": 0.665, "temp": 110,
     "params": {"rscale": 1.0, "cscale": 1.0}},
    {"name": "ss_passives_low", "process": "ss", "vdd": 0.665, "temp": 110,
     "params": {"rscale": 0.85, "cscale": 0.85}},
    {"name": "ff_passives_high", "process": "ff", "vdd": 0.735, "temp": -40,
     "params": {"rscale": 1.15, "cscale": 1.15}},
]


def corner(name):
    """The corner of the locked limits file, or a crossing, as a dict."""
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    entries = {entry["name"]: entry for entry in corners + CROSSINGS}
    return entries[choose("corner", name, entries)]


def cpu_count():
    return len(os.sched_getaffinity(0)) or 1


def pool_size(cpus=None, config=CONFIG, limits=LIMITS):
    """ngspice runs that one bench may start at once.

    signoff starts every bench at every corner together (a bench with no_corners
    once), so the CPUs are shared among all of those jobs, rounded up so that no bench
    is left to one run at a time while others finish.
    """
    cpus = cpus or cpu_count()
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    with open(limits, "rb") as handle:
        corners = len(tomllib.load(handle).get("corner", []))
    if not benches or corners == 0:
        raise SimulationError(f"no benches in {config} or no corners in {limits}")
    jobs = sum(1 if "no_corners" in bench else corners for bench in benches)
    return max(1, -(-cpus // jobs))


def header_text(name, cwire=None):
    """A corner header like the one signoff writes, with the wire load if given."""
    entry = corner(name)
    models = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[entry["process"]]
    lines = [f"* {name}", f".include {models}", f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    if cwire is not None:
        lines.append(f".param cwire={cwire}")
    return "\n".join(lines) + "\n"


def cells_text(names=None):
    """Every subcircuit of circuits/, or the named ones, in one text."""
    files = sorted((ROOT / "circuits").glob("*.sp"))
    if names is not None:
        files = [ROOT / "circuits" / f"{name}.sp" for name in names]
    return "".join(path.read_text() + "\n" for path in files)


def write_spiceinit(folder, devices=True):
    if not devices:
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        return
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise InputError(f"missing {osdi}; PDK_ROOT must name the folder that holds the asap7 kit")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def check_log(text, log):
    match = FATAL.search(text)
    if match:
        raise SimulationError(f"{log}: {match.group(0).strip()}")


def figures(text):
    """Lines 'name = number' of an ngspice log, in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# Runs at once on this machine
# signoff starts eight bench jobs at once and each has a pool of its own, so up to a dozen
# ngspice runs shared the eight cores. Sixteen copies of one deck took a fifth more CPU
# all at once than eight at a time, and longer. Every run therefore holds one of as many
# slots as there are CPUs, a lock file each, while ngspice runs.
SLOTS = ROOT / "build" / "slots"
SLOT_POLL = 0.2


@contextmanager
def slot(count=None, folder=SLOTS):
    """Hold one of count run slots (lock files in folder), waiting until one is free."""
    count = count or cpu_count()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
            return
        time.sleep(SLOT_POLL)


def run(deck, folder, name="run", timeout=3600, devices=True):
    """Run one deck in folder with one thread; return (figures, cpu seconds).

    devices=False skips the kit's device models, for purely behavioural decks.
    Raises SimulationError on a non-zero exit, a time-out or an abort in the log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, devices)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with slot(), open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                                   stdout=out, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode < 0:
        raise SimulationError(f"{log}: killed after {timeout} s or by signal {-process.returncode}")
    if process.returncode != 0:
        raise SimulationError(f"{log}: ngspice exit {process.returncode}")
    check_log(text, log)
    cpu = usage.ru_utime + usage.ru_stime
    return figures(text), cpu


class Context:
    """What a bench mode needs: the corner, its header and cells, and a runner.

    Each run gets a folder of its own under folder; runs given together go in
    parallel, one ngspice thread each.
    """

    def __init__(self, corner_name, header, netlist, folder, workers=None, cwire=None):
        self.corner = corner(corner_name)
        self.name = corner_name
        self.vdd = float(self.corner["vdd"])
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.workers = workers or pool_size()
        self.cwire = cwire or os.environ.get("HURTLECLK_CWIRE", "0.15f")
        self.cpu_seconds = 0.0
        self.simulated_ns = 0.0
        self._lock = threading.Lock()

    @classmethod
    def local(cls, corner_name, folder):
        """A context as signoff would make it: header and leaf cells in folder."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        leaves = [path.stem for path in sorted((ROOT / "circuits").glob("*.sp"))
                  if path.stem not in PARENTS]
        (folder / "header.spice").write_text(header_text(corner_name))
        (folder / "cells.spice").write_text(cells_text(leaves))
        return cls(corner_name, folder / "header.spice", folder / "cells.spice", folder)

    def preamble(self, title, replaced=None):
        """Title line and includes for a deck of this corner.

        The netlist holds the leaf cells; the parents are read from circuits/, except those
        in replaced {name: path}, which are read from their path.
        """
        replaced = dict(replaced or {})
        unknown = sorted(set(replaced) - set(PARENTS))
        if unknown:
            raise SimulationError(f"no parent {', '.join(unknown)} to replace")
        paths = [replaced.get(name, ROOT / "circuits" / f"{name}.sp") for name in PARENTS
                 if name in replaced or (ROOT / "circuits" / f"{name}.sp").exists()]
        parents = "".join(f".include {path}\n" for path in paths)
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n{parents}"
                f".param cwire={self.cwire}\n")

    def count(self, name, simulated_ns, cpu):
        with self._lock:
            self.cpu_seconds += cpu
            self.simulated_ns += simulated_ns
        print(f"  run {name}: simulated {simulated_ns:.1f} ns, cpu {cpu:.0f} s", flush=True)

    def run(self, deck, name, simulated_ns=0.0):
        found, cpu = run(deck, self.folder / name, name)
        self.count(name, simulated_ns, cpu)
        return found

    def run_many(self, jobs):
        """jobs: list of (deck, name, simulated_ns); results in the same order."""
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(self.workers) as pool:
            futures = [pool.submit(run, deck, self.folder / name, name) for deck, name, _ in jobs]
            results = [future.result() for future in futures]
        for (_, name, ns), (_, cpu) in zip(jobs, results):
            self.count(name, ns, cpu)
        return [found for found, _ in results]
