"""Core tokens shared by the benches of one run."""

import contextlib
import fcntl
import os
import pathlib
import subprocess
import threading
import time

POLL_SECONDS = 0.2
# The priorities, first to last: the loop benches' runs up to their settling runs and the model benches' ring
# tables and DTC runs; the other met rows' benches' runs; the loop benches' runs after their lock-point runs,
# whose bench's bound leaves the most time; the mismatch bench's; the overlap bench's, whose rows are open.
FIRST, COMMON, LOOP_LATER, MISMATCH, OVERLAP = PRIORITIES = (0, 1, 2, 3, 4)
# Scheduling weight of the ngspice runs: while more runs than cores are alive, the critical runs (the ff loop
# bench's, whose settling run is the longest) run at nice 0 and take a whole core, the met rows' benches'
# runs at nice 4 and the open rows' benches' runs (mismatch, overlap) at nice 8. The pool holds two runs more
# than the cores, and signoff runs the short deck benches beside it, so without this the ff settling run had
# about 55 % of a core early in a CI run.
NICE = {FIRST: 4, COMMON: 4, LOOP_LATER: 4, MISMATCH: 8, OVERLAP: 8}
CRITICAL_NICE = 0


class CoreError(Exception):
    """A core pool that is set but can't be used."""


def pool():
    """The pool's folder, size and the cores kept for the first priority, from GLADYN_CORES_DIR,
    GLADYN_CORES and GLADYN_CORES_FIRST (0 where unset), or None where no pool is set."""
    folder = os.environ.get("GLADYN_CORES_DIR")
    if not folder:
        return None
    size = os.environ.get("GLADYN_CORES", "")
    if not size.isdigit() or int(size) < 1:
        raise CoreError(f"GLADYN_CORES must be a whole number of cores, not {size!r}")
    first = os.environ.get("GLADYN_CORES_FIRST", "0")
    if not first.isdigit() or int(first) >= int(size):
        raise CoreError(f"GLADYN_CORES_FIRST must be a whole number of cores below GLADYN_CORES ({size}), "
                        f"not {first!r}")
    return pathlib.Path(folder), int(size), int(first)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def check_priority(priority):
    if priority not in PRIORITIES:
        raise CoreError(f"priority must be one of {', '.join(map(str, PRIORITIES))}, not {priority!r}")


def _held(folder, shared=None):
    """Shared cores held by each live process, from the holder file that a run writes beside its core's lock.

    The cores kept for the first priority (index shared and up) do not count, so a loop bench whose
    settling run holds one of them still goes first for its later runs among the benches holding none."""
    held = {}
    for path in folder.glob("core*.holder"):
        index = path.name[len("core"):-len(".holder")]
        if not index.isdigit():
            raise CoreError(f"{path} is not a holder file of this pool")
        if shared is not None and int(index) >= shared:
            continue
        text = path.read_text().strip()
        if not text:
            continue
        if not text.isdigit():
            raise CoreError(f"{path} names no process: {text!r}")
        if _alive(int(text)):
            held[int(text)] = held.get(int(text), 0) + 1
    return held


def _waiting(queue, held=None):
    """The queue's live tickets by priority, then the bench (process) that holds the fewest shared cores, then
    in the order they were taken; a ticket of an ended process is dropped.

    Within a priority each bench thus gets its share of the cores, so a bench of one long run is not held
    back behind the many runs of another that came first: each bench's bound counts from its own start."""
    held = held or {}
    tickets = []
    for ticket in queue.iterdir():
        fields = ticket.name.split("-")
        try:
            priority, pid = int(fields[0]), int(fields[2])
        except (IndexError, ValueError):
            raise CoreError(f"{ticket} is not a ticket of this pool") from None
        if _alive(pid):
            tickets.append((priority, held.get(pid, 0), ticket.name, ticket))
        else:
            ticket.unlink(missing_ok=True)
    return [ticket for *_, ticket in sorted(tickets)]


@contextlib.contextmanager
def claim(name="run", priority=1):
    """Hold one core of the pool while the block runs: the lower priority first (PRIORITIES), then the bench
    that holds the fewest shared cores, then first come first served.

    The pool's last GLADYN_CORES_FIRST cores serve priority 0 alone, so a run of the first priority never
    waits behind the long runs of the others while those cores are free; it takes them before the others.
    With no pool set, the block runs at once. The locks are flock locks on one file a core, so a run
    that is killed gives its core back.
    """
    check_priority(priority)
    found = pool()
    if found is None:
        yield
        return
    folder, size, first = found
    shared = size - first
    # priority 0 tries its own cores first; the others use the shared ones
    order = list(range(shared, size)) + list(range(shared)) if priority == 0 else list(range(shared))
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / f"{priority}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.write_text(name + "\n")
    handle = None
    try:
        while handle is None:
            if ticket in _waiting(queue, _held(folder, shared))[:size if priority == 0 else shared]:
                for index in order:
                    candidate = open(folder / f"core{index}", "a")
                    try:
                        fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        candidate.close()
                        continue
                    handle = candidate
                    holder = folder / f"core{index}.holder"
                    holder.write_text(f"{os.getpid()}\n")
                    break
            if handle is None:
                time.sleep(POLL_SECONDS)
        ticket.unlink(missing_ok=True)
        yield
    finally:
        ticket.unlink(missing_ok=True)
        if handle is not None:
            holder.write_text("")
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()


def ngspice(priority=1, critical=False):
    """The batch ngspice command of a run of this priority, under nice where its weight is lowered."""
    check_priority(priority)
    step = CRITICAL_NICE if critical else NICE[priority]
    command = ["ngspice", "-b", "deck.sp"]
    return ["nice", "-n", str(step)] + command if step else command


def run_ngspice(folder, name, minutes, priority=1, critical=False):
    """Run ngspice on folder's deck.sp into run.log while holding a core of the pool; a run over its
    minutes is killed. Returns the exit code, the run's CPU seconds and its wall seconds, the wait for a
    core left out."""
    with claim(name, priority), open(pathlib.Path(folder) / "run.log", "w") as stream:
        started = time.time()
        process = subprocess.Popen(ngspice(priority, critical), cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, time.time() - started
