"""The process pool every ngspice run goes through, and what an interrupt does to it.

Workers build and run their own decks (one ngspice thread each, one run folder per deck).
An interrupt (Ctrl-C: SIGINT to the terminal's process group; SIGTERM to Crell's main
process) is taken by the main process alone: workers ignore SIGINT, and ngspice runs in a
session of its own (crell.benches.ngspice), so a Ctrl-C reaches neither.  The main process
then stops its workers with SIGTERM: a worker in a run stops it (its ngspice is killed and
the run folder removed, so no half-written cache entry is left), an idle worker exits.
Every deck that finished is in the cache, and a rerun reuses it.
"""
from __future__ import annotations

import os
import signal
from concurrent.futures import ProcessPoolExecutor
from typing import Callable, Iterable

from .errors import Interrupted

_busy = False       # a worker: in a task now (SIGTERM stops the task) or idle (it exits)
_stopping = False   # a worker: SIGTERM came; later ones must not break the task's clean-up


def _on_term(signum, frame):
    global _stopping
    if _stopping:
        return
    _stopping = True
    if _busy:
        raise Interrupted(signal.Signals(signum).name)
    os._exit(128 + signum)


def _init_worker() -> None:
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _on_term)


def _call(fn: Callable, arg):
    global _busy
    if _stopping:
        os._exit(128 + signal.SIGTERM)
    _busy = True
    try:
        return fn(arg)
    except Interrupted:
        # the task has cleaned up (its ngspice killed, its run folder removed): the worker
        # ends here, never taking the next task from the queue
        os._exit(128 + signal.SIGTERM)
    finally:
        _busy = False


class Pool:
    """`workers` processes; `submit(fn, arg)`.  Leaving the `with` block on an exception (an
    interrupt, an error) stops every worker at once instead of waiting for its run."""

    def __init__(self, workers: int):
        self._ex = ProcessPoolExecutor(max_workers=workers, initializer=_init_worker)

    def submit(self, fn: Callable, arg):
        return self._ex.submit(_call, fn, arg)

    def map(self, fn: Callable, args: Iterable) -> list:
        return [f.result() for f in [self.submit(fn, a) for a in args]]

    def __enter__(self) -> "Pool":
        return self

    def __exit__(self, kind, value, tb) -> None:
        if kind is not None:
            self.stop()
        self._ex.shutdown(wait=True)

    def stop(self) -> None:
        for p in list((self._ex._processes or {}).values()):
            if p.is_alive():
                p.terminate()
        self._ex.shutdown(wait=True, cancel_futures=True)


def interruptible() -> None:
    """The main process: SIGTERM and SIGHUP (the terminal closed) raise Interrupted as Ctrl-C
    raises KeyboardInterrupt, so the same clean-up runs for all three."""
    def raise_(signum, frame):
        raise Interrupted(signal.Signals(signum).name)
    signal.signal(signal.SIGTERM, raise_)
    signal.signal(signal.SIGHUP, raise_)


def die_with_parent() -> None:
    """preexec_fn of a tool's process (ngspice runs in a session of its own, so a signal to
    Crell's process group does not reach it): the kernel sends it SIGKILL when the process that
    started it ends, however that ends (prctl PR_SET_PDEATHSIG), so no ngspice outlives Crell."""
    import ctypes
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(1, signal.SIGKILL, 0, 0, 0) != 0:       # 1: PR_SET_PDEATHSIG
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")

