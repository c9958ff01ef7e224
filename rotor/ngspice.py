# ==============================================================================
# ngspice.py                       Deck runs shared by the Python benches
# ==============================================================================

import heapq
import itertools
import os
import re
import subprocess
import threading
from concurrent.futures import Future
from pathlib import Path

PARALLEL_RUNS = 3                   # ngspice processes at once, one thread each
CPU_RECORD    = "cpu_runs.txt"      # user CPU seconds of each run, one line a run

SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC",
                     "SIGNOFF_CORNER", "SIGNOFF_TEMP")

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Too (few|many) parameters|no such vector", re.M)
OUTPUT = re.compile(r"^\s*(?:wrdata\s+(\S+)|print\b[^>\n]*>\s*(\S+))", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench through signoff; unset: {', '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcc": float(os.environ["SIGNOFF_VCC"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

_slots = threading.BoundedSemaphore(PARALLEL_RUNS)
_lock = threading.Lock()
_cpu_seconds = [0.0]
_running = set()


def cpu_seconds():
    """User CPU of every ngspice run so far, each read from its own wait."""
    with _lock:
        return _cpu_seconds[0]


def write_deck(env, name, body, title=None, includes=()):
    deck = env["folder"] / f"{name}.sp"
    # The TSPC's dynamic nodes need a DC path, and the corners' operating
    # points need gmin stepping from the start.
    deck.write_text(f"{title or name}\n.include {env['header']}\n.include {env['netlist']}\n"
                    + "".join(f".include {path}\n" for path in includes)
                    + f".options rshunt=1e12 noopiter\n{body}\n.end\n")
    return deck


def simulate(env, name, body, title=None, includes=()):
    """Run one deck in the run folder and return its log; any ngspice error raises."""
    folder = env["folder"]
    deck = write_deck(env, name, body, title, includes)
    log = folder / f"{name}.log"
    errors = folder / f"{name}.stderr"
    outputs = [folder / (found[0] or found[1]) for found in OUTPUT.findall(body)]
    for path in outputs:
        path.unlink(missing_ok=True)

    # Each child is reaped by its own wait4, so its CPU is known exactly
    # while other runs are still going.
    with _slots:
        with open(log, "w") as out, open(errors, "w") as err:
            try:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
            except OSError as error:
                raise BenchError(f"ngspice did not start for {name}: {error}") from None
            with _lock:
                _running.add(process)
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                with _lock:
                    _running.discard(process)
    with _lock:
        _cpu_seconds[0] += usage.ru_utime
        with open(folder / CPU_RECORD, "a") as record:
            record.write(f"{name} {usage.ru_utime:.2f}\n")
    process.returncode = os.waitstatus_to_exitcode(status)

    # stderr after stdout, as one log
    text = log.read_text(errors="replace") + errors.read_text(errors="replace")
    log.write_text(text)
    errors.unlink()
    found = FATAL.search(text)
    if process.returncode != 0 or found:
        reason = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip() if found \
            else f"exit code {process.returncode}"
        raise BenchError(f"ngspice failed in {name}: {reason}; see {log}")
    missing = [path.name for path in outputs if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise BenchError(f"ngspice wrote no {', '.join(missing)} in {name}; see {log}")
    return log


def stop_all():
    with _lock:
        for process in _running:
            process.terminate()


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

class Pool:
    """Worker threads that take queued calls in priority order, lowest first.

    A queued call must not wait on another queued call, or the workers can
    all end up waiting. Fan out from the thread that owns the pool instead.
    """

    def __init__(self, workers=PARALLEL_RUNS):
        self._queue = []
        self._order = itertools.count()
        self._ready = threading.Condition()
        self._closed = False
        self._threads = [threading.Thread(target=self._work, daemon=True) for _ in range(workers)]
        for thread in self._threads:
            thread.start()

    def submit(self, call, *arguments, priority=1, **keywords):
        future = Future()
        with self._ready:
            if self._closed:
                raise BenchError("pool already closed")
            heapq.heappush(self._queue, (priority, next(self._order), future, call, arguments, keywords))
            self._ready.notify()
        return future

    def _work(self):
        while True:
            with self._ready:
                while not self._queue and not self._closed:
                    self._ready.wait()
                if not self._queue:
                    return
                _, _, future, call, arguments, keywords = heapq.heappop(self._queue)
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(call(*arguments, **keywords))
            except BaseException as error:
                future.set_exception(error)

    def close(self, cancel=False):
        with self._ready:
            self._closed = True
            if cancel:
                for item in self._queue:
                    item[2].cancel()
                self._queue.clear()
            self._ready.notify_all()
        if cancel:
            stop_all()
        for thread in self._threads:
            thread.join()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(cancel=kind is not None)
        return False
