"""Transient runs through the ngspice shared library, with an optional early stop."""

import ctypes
import multiprocessing
import os
import re
import signal
import time as clock
from pathlib import Path

import numpy as np

from .waves import MeasureError

ERRORS = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I)


STOP_REFUSED = re.compile(r"couldn't stop ngspice", re.I)


class Cancelled(Exception):
    """A run that its caller no longer needs was stopped."""


class _Value(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _Values(ctypes.Structure):
    _fields_ = [("count", ctypes.c_int), ("index", ctypes.c_int), ("values", ctypes.POINTER(ctypes.POINTER(_Value)))]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_Values), ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def startup_commands():
    """The lines of the start-up file that the ngspice program reads and the shared library does not.

    The file is looked for where SPICE_USERINIT_DIR points. Without it no device model of the
    kit's compiled (OSDI) kind can load, so its absence is an error.
    """
    folder = os.environ.get("SPICE_USERINIT_DIR")
    path = Path(folder) / ".spiceinit" if folder else None
    if path is None or not path.is_file():
        raise MeasureError("no ngspice start-up file: set SPICE_USERINIT_DIR to a folder with a .spiceinit")
    lines = [line.strip() for line in path.read_text().splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def _simulate(deck, stop, poll, result_path, log_path, reached):
    """Run one deck in this process. Writes the saved vectors to result_path as .npz."""
    # end with the parent, so a bench that is stopped leaves no simulation running
    ctypes.CDLL(None).prctl(1, signal.SIGTERM)
    library = ctypes.CDLL("libngspice.so")
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_running.restype = ctypes.c_bool
    lines, rows, names, exited = [], [], [], []

    def printed(text, _number, _user):
        lines.append(text.decode(errors="replace").split(" ", 1)[-1])
        return 0

    def data(values, _count, _number, _user):
        block = values.contents
        if not names:
            names.extend(block.values[k].contents.name.decode().lower() for k in range(block.count))
        rows.append([block.values[k].contents.creal for k in range(block.count)])
        return 0

    def ended(status, _unload, _quit, _number, _user):
        exited.append(status)
        return 0

    callbacks = [_PRINT(printed), _STATUS(lambda *_: 0), _EXIT(ended), _DATA(data), _INIT(lambda *_: 0), _RUNNING(lambda *_: 0)]
    library.ngSpice_Init(*callbacks, None)
    for command in startup_commands():
        library.ngSpice_Command(command.encode())
    library.ngSpice_Command(f"source {deck}".encode())
    library.ngSpice_Command(b"bg_run")
    clock.sleep(0.2)
    halted = False
    while library.ngSpice_running():
        clock.sleep(poll)
        if rows and names:
            reached.value = rows[-1][names.index("time")]
        if stop is not None and len(rows) > 2 and not halted:
            snapshot = np.array(rows[:-1])
            if stop(snapshot[:, names.index("time")], {name: snapshot[:, k] for k, name in enumerate(names)}):
                library.ngSpice_Command(b"bg_halt")
                halted = True
    Path(log_path).write_text("\n".join(lines) + "\n")
    table = np.array(rows) if rows else np.zeros((0, len(names)))
    np.savez(result_path, names=np.array(names), table=table, halted=halted, errors="\n".join(reported_errors(lines, halted)))


def reported_errors(lines, halted):
    """The error lines of a run's log, a time step too small first.

    A halt asked for just as the run ended by itself is refused with "Couldn't stop ngspice";
    after a halt that line says nothing of the run, so it is dropped. A time step too small
    comes first because the caller repeats such a run at a shorter step.
    """
    found = [line for line in lines if ERRORS.search(line) and not (halted and STOP_REFUSED.search(line))]
    return sorted(found, key=lambda line: "timestep too small" not in line.lower())


def transient(deck, tstop, stop=None, poll=2.0, cancel=None, report=None, every=60.0):
    """Run a deck whose analysis is a .tran to tstop. Returns (time, vectors, halted).

    The run is done in a child process, because the shared library keeps its state for the
    life of a process. A stop function of (time, vectors) may halt it early, and setting the
    threading.Event cancel ends it with Cancelled. report(seconds simulated) is called every
    `every` seconds of wall time.
    """
    deck = Path(deck).resolve()
    startup_commands()
    result, log = deck.with_suffix(".npz"), deck.with_suffix(".log")
    result.unlink(missing_ok=True)
    context = multiprocessing.get_context("spawn")
    reached = context.Value("d", 0.0)
    child = context.Process(target=_simulate, args=(str(deck), stop, poll, str(result), str(log), reached))
    child.start()
    last = clock.monotonic()
    while child.is_alive():
        child.join(timeout=0.5)
        if report is not None and clock.monotonic() - last >= every:
            last = clock.monotonic()
            report(reached.value)
        if cancel is not None and cancel.is_set() and child.is_alive():
            child.terminate()
            child.join()
            raise Cancelled(f"{deck.name}: stopped, no longer needed")
    if child.exitcode != 0 or not result.exists():
        raise MeasureError(f"{deck.name}: ngspice died (exit {child.exitcode}); see {log.name}")
    saved = np.load(result)
    if str(saved["errors"]):
        raise MeasureError(f"{deck.name}: ngspice reported: {str(saved['errors']).splitlines()[0]}")
    names, table, halted = list(saved["names"]), saved["table"], bool(saved["halted"])
    if table.shape[0] < 2 or "time" not in names:
        raise MeasureError(f"{deck.name}: the run produced no data; see {log.name}")
    time = table[:, names.index("time")]
    if not halted and time[-1] < tstop * (1 - 1e-6):
        raise MeasureError(f"{deck.name}: the run stopped at {time[-1]:.4g} s of {tstop:.4g} s; see {log.name}")
    return time, {name: table[:, k] for k, name in enumerate(names)}, halted
