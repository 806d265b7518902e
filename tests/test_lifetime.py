# ---------------------------------------------------------------------------
# test_lifetime.py : workers and tool processes end with their parent
# ---------------------------------------------------------------------------

import multiprocessing
import os
import signal
import subprocess
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest

from zapcouple.runner import end_with_caller, pool, stop_pool, terminate_as_interrupt

LOOKS     = 200         # looks at /proc before a process counts as left running
LOOK_GAP  = 0.05        # s between looks


def running(pid):
    """A process that exists and is neither a zombie nor dead; pid 1 may never reap it here."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state not in ("Z", "X")


def left_running(pids):
    for _ in range(LOOKS):
        alive = [pid for pid in pids if running(pid)]
        if not alive:
            return []
        time.sleep(LOOK_GAP)
    return alive


def worker_pid():
    return os.getpid()


def start_tool(pids):
    tool = subprocess.Popen(["sleep", "600"], preexec_fn=end_with_caller())
    pids.put([tool.pid])
    time.sleep(600)


def start_pool(pids):
    executor = pool(2)
    first = executor.submit(worker_pid)
    found = {first.result()}
    executor.submit(time.sleep, 600)
    found.add(executor.submit(worker_pid).result())
    pids.put(sorted(found | set(executor._processes)))
    time.sleep(600)


@pytest.mark.parametrize("target", [start_tool, start_pool], ids=["tool", "pool"])
def test_children_end_with_killed_parent(target):
    context = multiprocessing.get_context("fork")
    pids = context.Queue()
    parent = context.Process(target=target, args=(pids,))
    parent.start()
    children = []
    try:
        children = pids.get(timeout=60)
        assert children and all(running(pid) for pid in children)
        parent.kill()
        parent.join()
        assert left_running(children) == []
    finally:
        parent.kill()
        for pid in children:
            if running(pid):
                os.kill(pid, signal.SIGKILL)


def test_stop_pool_ends_running_work():
    executor = pool(1)
    worker = executor.submit(worker_pid).result()
    sleeping = executor.submit(time.sleep, 600)
    for _ in range(LOOKS):
        if sleeping.running():
            break
        time.sleep(LOOK_GAP)
    assert sleeping.running()
    stop_pool(executor)
    executor.shutdown(cancel_futures=True)
    with pytest.raises(BrokenProcessPool):
        sleeping.result()
    assert left_running([worker]) == []


def test_sigterm_unwinds_like_ctrl_c():
    before = signal.getsignal(signal.SIGTERM)
    unwound = []
    with pytest.raises(KeyboardInterrupt):
        with terminate_as_interrupt():
            try:
                os.kill(os.getpid(), signal.SIGTERM)
                for _ in range(LOOKS):
                    time.sleep(LOOK_GAP)
            finally:
                unwound.append(True)
    assert unwound == [True]
    assert signal.getsignal(signal.SIGTERM) is before


def test_workers_take_the_default_sigterm():
    with terminate_as_interrupt():
        executor = pool(1)
        try:
            handler = executor.submit(signal.getsignal, signal.SIGTERM).result()
        finally:
            executor.shutdown()
    assert handler == signal.SIG_DFL
