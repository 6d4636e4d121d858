"""Core tokens shared by the benches of one run."""

import contextlib
import fcntl
import os
import pathlib
import subprocess
import threading
import time

POLL_SECONDS = 0.2


class CoreError(Exception):
    """A core pool that is set but can't be used."""


def pool():
    """The pool's folder and size from GLADYN_CORES_DIR and GLADYN_CORES, or None where no pool is set."""
    folder = os.environ.get("GLADYN_CORES_DIR")
    if not folder:
        return None
    size = os.environ.get("GLADYN_CORES", "")
    if not size.isdigit() or int(size) < 1:
        raise CoreError(f"GLADYN_CORES must be a whole number of cores, not {size!r}")
    return pathlib.Path(folder), int(size)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _waiting(queue):
    """The queue's live tickets by priority, then in the order they were taken; a ticket of an ended process is
    dropped."""
    tickets = []
    for ticket in sorted(queue.iterdir()):
        try:
            pid = int(ticket.name.split("-")[2])
        except (IndexError, ValueError):
            raise CoreError(f"{ticket} is not a ticket of this pool") from None
        if _alive(pid):
            tickets.append(ticket)
        else:
            ticket.unlink(missing_ok=True)
    return tickets


@contextlib.contextmanager
def claim(name="run", priority=1):
    """Hold one core of the pool while the block runs: priority 0 before 1 before 2, then first come first
    served.

    With no pool set, the block runs at once. The locks are flock locks on one file a core, so a run
    that is killed gives its core back.
    """
    if priority not in (0, 1, 2):
        raise CoreError(f"priority must be 0, 1 or 2, not {priority!r}")
    found = pool()
    if found is None:
        yield
        return
    folder, size = found
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / f"{priority}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.write_text(name + "\n")
    handle = None
    try:
        while handle is None:
            if ticket in _waiting(queue)[:size]:
                for index in range(size):
                    candidate = open(folder / f"core{index}", "a")
                    try:
                        fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        candidate.close()
                        continue
                    handle = candidate
                    break
            if handle is None:
                time.sleep(POLL_SECONDS)
        ticket.unlink(missing_ok=True)
        yield
    finally:
        ticket.unlink(missing_ok=True)
        if handle is not None:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()


def run_ngspice(folder, name, minutes, priority=1):
    """Run ngspice on folder's deck.sp into run.log while holding a core of the pool; a run over its
    minutes is killed. Returns the exit code, the run's CPU seconds and its wall seconds, the wait for a
    core left out."""
    with claim(name, priority), open(pathlib.Path(folder) / "run.log", "w") as stream:
        started = time.time()
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, time.time() - started
