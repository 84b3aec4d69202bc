"""Run an external tool with its output kept in a log file; failures become FlowError.

Every tool run also adds its CPU seconds (user + system, the tool and all it waited for, read from the
kernel's rusage of that one child) to the meter of the calling thread, so a step can say what it cost
whatever else runs beside it (uxel.flow records it per step; the bench writes docs/cost.md). Worker threads
started with `threads(n)` add to the meter of the thread that made the pool.
"""
import os
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uxel.tech import FlowError, kit_env

_local = threading.local()


class Meter:
    """CPU seconds of the tools run under it, and of the Python threads that ran them."""

    def __init__(self):
        self.tools = 0.0
        self.python = 0.0
        self._lock = threading.Lock()

    def add(self, tools=0.0, python=0.0):
        with self._lock:
            self.tools += tools
            self.python += python

    @property
    def cpu(self):
        return self.tools + self.python


def meter():
    return getattr(_local, "meter", None)


class metered:
    """with metered() as m: ... -> m.cpu (tools run by this thread and by its `threads` pools, plus this
    thread's own Python CPU), m.seconds (wall)."""

    def __init__(self):
        self.m = Meter()

    def __enter__(self):
        self.prev = meter()
        _local.meter = self.m
        self.t0, self.c0 = time.time(), time.thread_time()
        return self

    def __exit__(self, *exc):
        self.m.add(python=time.thread_time() - self.c0)
        self.seconds = time.time() - self.t0
        self.cpu = self.m.cpu
        _local.meter = self.prev
        if self.prev is not None:       # a nested meter counts in its parent too
            self.prev.add(tools=self.m.tools, python=self.m.python)
        return False


def _adopt(m):
    _local.meter = m


def threads(n):
    """A thread pool whose workers add their tools' CPU to the caller's meter."""
    return ThreadPoolExecutor(max(1, n), initializer=_adopt, initargs=(meter(),))


def run(cell, cmd, cwd, log, timeout=600, env=None, check=True, what=None):
    """Run cmd in cwd with stdout and stderr into log. The timeout is a hang guard only (it names the tool
    and fails the step); no result depends on how long a tool took."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    log = Path(log)
    with open(log, "w") as fh:
        try:
            p = subprocess.Popen([str(c) for c in cmd], cwd=cwd, stdout=fh, stderr=subprocess.STDOUT,
                                 env=env or kit_env())
        except FileNotFoundError:
            raise FlowError(cell, cmd[0], "tool not found") from None
        hung = threading.Event()

        def guard():
            hung.set()
            p.kill()
        timer = threading.Timer(timeout, guard)
        timer.daemon = True
        timer.start()
        try:
            while True:
                try:
                    _, status, ru = os.wait4(p.pid, 0)
                    break
                except InterruptedError:
                    continue
        finally:
            timer.cancel()
        p.returncode = os.waitstatus_to_exitcode(status)
    m = meter()
    if m is not None:
        m.add(tools=ru.ru_utime + ru.ru_stime)
    if hung.is_set():
        raise FlowError(cell, log, f"{what or cmd[0]} hung: killed after {timeout} s")
    if check and p.returncode != 0:
        tail = [ln for ln in log.read_text(errors="replace").splitlines() if ln.strip()][-1:] or [""]
        raise FlowError(cell, log, f"{what or Path(str(cmd[0])).name} failed (exit {p.returncode}): {tail[0][:200]}")
    return p.returncode
