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


MARK = "ASSURE_LOCK_CORE"


def foreign_pids():
    """ngspice runs on this machine that hold no core of the project's pool: signoff's own deck runs,
    which it starts itself, and those of any other process. Ours carry MARK in their environment."""
    pids = set()
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            if (Path(entry.path) / "comm").read_text().strip() != "ngspice":
                continue
            state = (Path(entry.path) / "stat").read_text().rsplit(")", 1)[1].split()[0]
            environ = (Path(entry.path) / "environ").read_bytes()
        except OSError:
            continue
        if state != "Z" and f"{MARK}=".encode() not in environ:
            pids.add(int(entry.name))
    return pids


def foreign_runs():
    return len(foreign_pids())


class CoreSlots:
    """One ngspice run a core: the project's runs share a pool of one lock file a core, and take a slot
    only while the ngspice runs that signoff starts itself leave a core free.

    signoff starts every corner of every bench at once. Each process caps its own runs, but only a pool
    that all of them share keeps their runs together at the number of cores, so that the longest runs of
    the loop keep a core of their own once they start. signoff runs the deck benches (pump, trim) and the
    drawn cells' benches itself, outside the pool, so a slot is taken only while the slots held and those
    foreign runs together leave a core free: two runs on one core cost half as much CPU again as one
    after the other (eight copies of one pump deck on eight cores took 57 s of CPU each, sixteen 84 s)."""

    def __init__(self, folder, count=None, poll=0.2, foreign=foreign_runs):
        self.folder = Path(folder)
        self.count = count or cores()
        self.poll = poll
        self.foreign = foreign

    def _try(self, k):
        handle = open(self.folder / f"core{k}.lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return None
        return handle

    def _admit(self):
        """Under the admission lock: a free slot's handle if the machine has a core to spare, else None."""
        with open(self.folder / "admit.lock", "w") as admit:
            fcntl.flock(admit, fcntl.LOCK_EX)
            free, held = [], 0
            for k in range(self.count):
                handle = self._try(k)
                if handle is None:
                    held += 1
                else:
                    free.append((k, handle))
            taken = None
            if free and held + self.foreign() < self.count:
                taken = free.pop(0)
            for _, handle in free:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return taken

    @contextmanager
    def core(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        while True:
            taken = self._admit()
            if taken is not None:
                break
            time.sleep(self.poll)
        k, handle = taken
        try:
            yield k
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()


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
            proc = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    env={**os.environ, MARK: "1"})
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
