"""Core tokens shared by the benches"""

import os
import pathlib
import shutil
import subprocess
import sys
import threading
import time

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import cores  # noqa: E402


def busiest(monkeypatch, tmp_path, size, runs, hold=0.3, priorities=None):
    """The most runs holding a core at once, and the order in which they started."""
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path / "pool"))
    monkeypatch.setenv("GLADYN_CORES", str(size))
    lock = threading.Lock()
    state = {"now": 0, "most": 0, "order": []}

    def work(index):
        with cores.claim(f"run{index}", priorities[index] if priorities else 1):
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
                state["order"].append(index)
            time.sleep(hold)
            with lock:
                state["now"] -= 1

    threads = []
    for index in range(runs):
        threads.append(threading.Thread(target=work, args=(index,)))
        threads[-1].start()
        time.sleep(0.05)
    for thread in threads:
        thread.join(30)
    return state["most"], state["order"]


def test_one_core_runs_one_at_a_time_in_order(monkeypatch, tmp_path):
    print("checking a pool of one core against four runs")
    most, order = busiest(monkeypatch, tmp_path, 1, 4)
    assert most == 1
    assert order == [0, 1, 2, 3]


def test_two_cores_run_two_at_once(monkeypatch, tmp_path):
    print("checking a pool of two cores against four runs")
    most, order = busiest(monkeypatch, tmp_path, 2, 4)
    assert most == 2
    assert sorted(order) == [0, 1, 2, 3]


def test_three_cores_against_two_runs_hold_two(monkeypatch, tmp_path):
    print("checking a pool of three cores against two runs")
    most, _ = busiest(monkeypatch, tmp_path, 3, 2)
    assert most == 2


def test_no_pool_runs_at_once(monkeypatch):
    print("checking that no pool set means no limit")
    monkeypatch.delenv("GLADYN_CORES_DIR", raising=False)
    started = time.time()
    with cores.claim("alone"):
        pass
    assert time.time() - started < 0.1


@pytest.mark.parametrize("size", ["", "0", "two", "-1"])
def test_garbled_size_fails(monkeypatch, tmp_path, size):
    print(f"checking that GLADYN_CORES={size!r} fails")
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("GLADYN_CORES", size)
    with pytest.raises(cores.CoreError):
        with cores.claim("bad"):
            pass


def test_ticket_of_an_ended_process_is_dropped(monkeypatch, tmp_path):
    print("checking that a ticket left by an ended process does not block the queue")
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("GLADYN_CORES", "1")
    pid = os.fork()
    if pid == 0:
        os._exit(0)
    os.waitpid(pid, 0)
    queue = tmp_path / "queue"
    queue.mkdir()
    stale = queue / f"0-{0:020d}-{pid}-1"
    stale.write_text("ended\n")
    with cores.claim("live"):
        assert not stale.exists()


def test_garbled_ticket_fails(monkeypatch, tmp_path):
    print("checking that a file in the queue that is no ticket fails")
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("GLADYN_CORES", "1")
    (tmp_path / "queue").mkdir()
    (tmp_path / "queue" / "notes.txt").write_text("x\n")
    with pytest.raises(cores.CoreError):
        with cores.claim("live"):
            pass


def test_core_is_given_back_after_an_error(monkeypatch, tmp_path):
    print("checking that a run that raises gives its core back")
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("GLADYN_CORES", "1")
    with pytest.raises(RuntimeError):
        with cores.claim("failing"):
            raise RuntimeError("run failed")
    started = time.time()
    with cores.claim("next"):
        pass
    assert time.time() - started < 1


def test_priority_zero_goes_first(monkeypatch, tmp_path):
    print("checking that a run of priority 0 passes runs of priority 1 in the queue")
    most, order = busiest(monkeypatch, tmp_path, 1, 4, priorities=[1, 1, 1, 0])
    assert most == 1
    assert order == [0, 3, 1, 2]


def test_priority_one_in_order_behind_zero(monkeypatch, tmp_path):
    print("checking the queue with the priorities the other way round")
    most, order = busiest(monkeypatch, tmp_path, 1, 4, priorities=[0, 1, 0, 0])
    assert order == [0, 2, 3, 1]


def test_priority_two_goes_behind_one(monkeypatch, tmp_path):
    print("checking that runs of priority 2 wait behind runs of priority 1 and 0")
    most, order = busiest(monkeypatch, tmp_path, 1, 5, priorities=[1, 2, 1, 2, 0])
    assert order == [0, 4, 2, 1, 3]


@pytest.mark.parametrize("low", [3, 4])
def test_priority_waits_behind_the_one_before(monkeypatch, tmp_path, low):
    print(f"checking that runs of priority {low} wait behind runs of priority {low - 1}")
    high = low - 1
    most, order = busiest(monkeypatch, tmp_path, 1, 5, priorities=[high, low, high, low, high])
    assert order == [0, 2, 4, 1, 3]
    most, order = busiest(monkeypatch, tmp_path, 1, 5, priorities=[low, low, high, low, high - 1])
    assert order == [0, 4, 2, 1, 3]


@pytest.mark.parametrize("priority", [5, -1, "1"])
def test_unknown_priority_fails(monkeypatch, tmp_path, priority):
    print(f"checking that priority {priority!r} fails")
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("GLADYN_CORES", "1")
    with pytest.raises(cores.CoreError):
        with cores.claim("bad", priority):
            pass


def test_run_ngspice_gives_exit_and_cpu(monkeypatch, tmp_path):
    print("checking that an ngspice run in the pool gives its exit code, CPU and log")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path / "pool"))
    monkeypatch.setenv("GLADYN_CORES", "1")
    (tmp_path / "deck.sp").write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.control\nrun\n"
                                      "print v(b)\n.endc\n.end\n")
    code, cpu, wall = cores.run_ngspice(tmp_path, "divider", 1)
    assert code == 0 and cpu >= 0 and 0 < wall < 60
    assert "5.000000e-01" in (tmp_path / "run.log").read_text()
    (tmp_path / "deck.sp").write_text("* broken\nx1 a b nosuchcell\n.end\n")
    code, _, _ = cores.run_ngspice(tmp_path, "broken", 1)
    assert "error" in (tmp_path / "run.log").read_text().lower()


def test_first_priority_keeps_its_own_cores(monkeypatch, tmp_path):
    print("checking that a core kept for the first priority serves it alone")
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("GLADYN_CORES", "2")
    monkeypatch.setenv("GLADYN_CORES_FIRST", "1")
    started = {}

    def run(name, priority, hold):
        with cores.claim(name, priority):
            started[name] = time.time()
            time.sleep(hold)

    begin = time.time()
    holder = threading.Thread(target=run, args=("long", 1, 1.0))
    holder.start()
    time.sleep(0.3)
    second = threading.Thread(target=run, args=("second", 2, 0.0))
    second.start()
    time.sleep(0.3)
    first = threading.Thread(target=run, args=("first", 0, 0.0))
    first.start()
    for thread in (holder, second, first):
        thread.join(10)
    # the first priority took the kept core at once; the other waited for the shared one
    assert started["first"] - begin < 0.9
    assert started["second"] - begin >= 1.0


def test_first_priority_uses_shared_cores_too(monkeypatch, tmp_path):
    print("checking that the first priority also takes a free shared core")
    most, _ = busiest(monkeypatch, tmp_path, 2, 2, priorities=[0, 0])
    assert most == 2
    monkeypatch.setenv("GLADYN_CORES_FIRST", "1")
    most, _ = busiest(monkeypatch, tmp_path, 2, 2, priorities=[0, 0])
    assert most == 2
    most, _ = busiest(monkeypatch, tmp_path, 2, 2, priorities=[1, 1])
    assert most == 1


@pytest.mark.parametrize("first", ["2", "3", "one", "-1"])
def test_garbled_first_share_fails(monkeypatch, tmp_path, first):
    print(f"checking that GLADYN_CORES_FIRST={first!r} fails in a pool of two")
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("GLADYN_CORES", "2")
    monkeypatch.setenv("GLADYN_CORES_FIRST", first)
    with pytest.raises(cores.CoreError):
        with cores.claim("bad"):
            pass


def test_nice_follows_the_priority():
    print("checking that the runs of each priority run under its nice step")
    assert cores.ngspice(0) == ["nice", "-n", "4", "ngspice", "-b", "deck.sp"]
    assert cores.ngspice(1) == ["nice", "-n", "4", "ngspice", "-b", "deck.sp"]
    assert cores.ngspice(2) == ["nice", "-n", "4", "ngspice", "-b", "deck.sp"]
    assert cores.ngspice(3) == ["nice", "-n", "8", "ngspice", "-b", "deck.sp"]
    assert cores.ngspice(4) == ["nice", "-n", "8", "ngspice", "-b", "deck.sp"]
    assert cores.ngspice() == cores.ngspice(1)


@pytest.mark.parametrize("priority", [-1, 5, "0", None])
def test_nice_of_an_unknown_priority_fails(priority):
    with pytest.raises(cores.CoreError):
        cores.ngspice(priority)


def test_niced_run_counts_ngspice_cpu(monkeypatch, tmp_path):
    print("checking that a run under nice still gives ngspice's own exit code and CPU")
    if shutil.which("ngspice") is None or shutil.which("nice") is None:
        pytest.fail("ngspice or nice is not on the PATH")
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path / "pool"))
    monkeypatch.setenv("GLADYN_CORES", "1")
    (tmp_path / "deck.sp").write_text("* rc\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\n"
                                      "tran 1n 2m 0 1n\nprint v(b)[10]\n.endc\n.end\n")
    code, cpu, wall = cores.run_ngspice(tmp_path, "rc", 2, priority=3)
    assert code == 0 and 0.05 < cpu <= wall + 1
    (tmp_path / "deck.sp").write_text("* stop\n.control\nquit 3\n.endc\n.end\n")
    code, _, _ = cores.run_ngspice(tmp_path, "stop", 1, priority=2)
    assert code == 3


def test_critical_run_keeps_full_weight():
    print("checking that the critical corner's runs run at nice 0 whatever their priority")
    assert cores.ngspice(0, critical=True) == ["ngspice", "-b", "deck.sp"]
    assert cores.ngspice(1, critical=True) == ["ngspice", "-b", "deck.sp"]
    assert cores.ngspice(0) == ["nice", "-n", "4", "ngspice", "-b", "deck.sp"]


def test_bench_holding_fewer_cores_goes_first(tmp_path):
    print("checking that within a priority the bench holding fewer cores goes first, and priority still rules")
    other = subprocess.Popen(["sleep", "30"])
    try:
        mine = os.getpid()
        queue = tmp_path / "queue"
        queue.mkdir()
        names = [f"1-{1:020d}-{mine}-1", f"1-{2:020d}-{other.pid}-1", f"0-{3:020d}-{mine}-2",
                 f"2-{4:020d}-{other.pid}-2"]
        for name in names:
            (queue / name).write_text("run\n")
        # no cores held: priority, then first come
        assert [ticket.name for ticket in cores._waiting(queue, {})] == [names[2], names[0], names[1], names[3]]
        # this process holds two cores, the other one: the other's priority-1 ticket goes first
        assert [ticket.name for ticket in cores._waiting(queue, {mine: 2, other.pid: 1})] == \
            [names[2], names[1], names[0], names[3]]
        # and in the other order of holdings the other way round
        assert [ticket.name for ticket in cores._waiting(queue, {mine: 1, other.pid: 2})] == \
            [names[2], names[0], names[1], names[3]]
    finally:
        other.kill()
        other.wait()


def test_holder_files_count_live_processes(tmp_path):
    print("checking the count of cores held by each live process, and that a garbled holder file fails")
    ended = subprocess.Popen(["true"])
    ended.wait()
    mine = os.getpid()
    (tmp_path / "core0.holder").write_text(f"{mine}\n")
    (tmp_path / "core1.holder").write_text(f"{mine}\n")
    (tmp_path / "core2.holder").write_text("")
    (tmp_path / "core3.holder").write_text(f"{ended.pid}\n")
    assert cores._held(tmp_path) == {mine: 2}
    # a core kept for the first priority (index 1 and up in a pool sharing one) does not count
    assert cores._held(tmp_path, shared=1) == {mine: 1}
    (tmp_path / "core4.holder").write_text("pid\n")
    with pytest.raises(cores.CoreError):
        cores._held(tmp_path)


def test_claim_marks_and_clears_its_holder(monkeypatch, tmp_path):
    print("checking that a claimed core names its process while held and no process after")
    monkeypatch.setenv("GLADYN_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("GLADYN_CORES", "1")
    with cores.claim("run"):
        assert cores._held(tmp_path) == {os.getpid(): 1}
    assert cores._held(tmp_path) == {}
