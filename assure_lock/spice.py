"""Run plain ngspice decks, one folder and one thread a run."""

import fcntl
import os
import re
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf|-inf)(?:\s|$)")
FAILED = re.compile(r"(^|\s)(error|failed|not found|singular|timestep too small)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def cores():
    """Cores that this process may run on, as nproc counts them."""
    return len(os.sched_getaffinity(0))


class CoreSlots:
    """At most one ngspice run a core across every process of the project's command benches, one lock
    file a core.

    signoff starts every corner of every bench at once. Each process caps its own runs, but only a pool
    that all of them share keeps their runs together at the number of cores, so that the longest runs of
    the loop keep a core of their own once they start. The deck benches (pump, trim) are run by signoff
    itself and stay outside the pool."""

    def __init__(self, folder, count=None, poll=0.2):
        self.folder = Path(folder)
        self.count = count or cores()
        self.poll = poll

    @contextmanager
    def core(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        while True:
            for k in range(self.count):
                handle = open(self.folder / f"core{k}.lock", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                try:
                    yield k
                finally:
                    fcntl.flock(handle, fcntl.LOCK_UN)
                    handle.close()
                return
            time.sleep(self.poll)


def fill(template, values):
    """Replace @KEY@ placeholders; an unknown or unused key is an error."""
    text = template
    for key, value in values.items():
        token = f"@{key}@"
        if token not in text:
            raise KeyError(f"placeholder {token} not in deck")
        text = text.replace(token, str(value))
    left = re.findall(r"@[A-Z_][A-Z0-9_]*@", text)
    if left:
        raise KeyError(f"unfilled placeholders {sorted(set(left))}")
    return text


def with_includes(template):
    """A signoff deck, which names no models or cells, as a template that includes them."""
    if "@HEADER@" in template:
        return template
    title, _, body = template.partition("\n")
    return f'{title}\n.include "@HEADER@"\n.include "@NETLIST@"\n{body}'


def parse_figures(text):
    """'name = number' lines; the last value of a name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


class Simulator:
    """Corner context: model header, cell netlist and a work folder."""

    def __init__(self, header, netlist, workdir, corner="tt", vdd=1.8, temp=27.0, seed=1, workers=1):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.workdir = Path(workdir).resolve()
        self.corner = corner
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.seed = seed
        self.root = Path(__file__).resolve().parent.parent
        # signoff starts every corner of a bench at once, so each corner's process caps its own runs,
        # and every run of the command benches waits for a free core of the shared pool
        self.slots = threading.BoundedSemaphore(workers)
        self.cores = CoreSlots(self.root / "build" / "cores")

    @classmethod
    def from_environment(cls, workers=1):
        env = os.environ
        return cls(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                   env.get("SIGNOFF_CORNER", "tt"), env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"],
                   env.get("SIGNOFF_SEED") or 1, workers)

    def deck(self, name):
        return (self.root / "benches" / "decks" / f"{name}.spice").read_text()

    def run(self, name, template, values=None, temp=None):
        """Run one deck in its own folder and return (figures, folder); its CPU seconds go to cpu.txt."""
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        header = self.header
        if temp is not None:
            header = folder / "header.spice"
            text = self.header.read_text()
            text = re.sub(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.MULTILINE)
            header.write_text(text)
        filled = dict(HEADER=header, NETLIST=self.netlist, ROOT=self.root)
        filled.update(values or {})
        used = {k: v for k, v in filled.items() if f"@{k}@" in template or k in (values or {})}
        (folder / "deck.spice").write_text(fill(template, used))
        log = folder / "run.log"
        with self.slots, self.cores.core(), open(log, "w") as out:
            proc = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
            # wait4 gives this run's own CPU time, which the benches' reports add up
            _, status, usage = os.wait4(proc.pid, 0)
        returncode = proc.returncode = os.waitstatus_to_exitcode(status)
        (folder / "cpu.txt").write_text(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.2f}\n")
        text = log.read_text(errors="replace")
        if returncode != 0:
            raise SimulationError(f"{name}: ngspice exited {returncode}, see {log}")
        for line in text.splitlines():
            if FAILED.search(line) and not line.lstrip().startswith(("*", "Note", "Warning")):
                raise SimulationError(f"{name}: {line.strip()} (see {log})")
        return parse_figures(text), folder
