"""Job pool tests."""

import threading
import time

import pytest

from taylift.errors import TayliftError
from taylift.pool import JobPool

TIMEOUT_S = 10


def held(gate: threading.Event, value: str) -> str:
    """A job that ends once its gate opens."""
    if not gate.wait(TIMEOUT_S):
        raise RuntimeError("gate never opened")
    return value


@pytest.mark.parametrize("first", ["a", "b"])
def test_results_in_the_order_the_jobs_end(first: str) -> None:
    gates = {"a": threading.Event(), "b": threading.Event()}
    collected = []
    with JobPool[str](2) as pool:
        for key in ("a", "b"):
            pool.add(key, held, gates[key], f"result {key}")
        gates[first].set()
        for key, result, error in pool.finished():
            print(f"{key}: {result}")
            collected.append((key, result, error))
            for gate in gates.values():
                gate.set()
    second = "b" if first == "a" else "a"
    assert collected == [(first, f"result {first}", None), (second, f"result {second}", None)]


def test_failed_job_is_handed_back_and_the_rest_run() -> None:
    def refuse() -> None:
        raise TayliftError("ngspice exited with 1")

    with JobPool[str](2) as pool:
        pool.add("bad", refuse)
        pool.add("good", lambda: 5)
        collected = {key: (result, error) for key, result, error in pool.finished()}
    print(collected)
    assert collected["good"] == (5, None)
    result, error = collected["bad"]
    assert result is None and isinstance(error, TayliftError) and str(error) == "ngspice exited with 1"


def test_caught_types_are_the_callers() -> None:
    def missing() -> None:
        raise FileNotFoundError(2, "No such file or directory")

    # OSError is handed back where the caller names it, and raised where it does not
    with JobPool[str](1, caught=(TayliftError, OSError)) as pool:
        pool.add("run", missing)
        assert [(key, type(error)) for key, _, error in pool.finished()] == [("run", FileNotFoundError)]
    with pytest.raises(FileNotFoundError):
        with JobPool[str](1) as pool:
            pool.add("run", missing)
            list(pool.finished())


def test_job_added_while_finishing_is_waited_for() -> None:
    collected = []
    with JobPool[str](2) as pool:
        pool.add("chain", lambda: 5.6)
        for key, result, _ in pool.finished():
            collected.append((key, result))
            if key == "chain":
                pool.add("startup", lambda settled: 0.9 * settled, result)
    print(collected)
    assert collected == [("chain", 5.6), ("startup", pytest.approx(5.04))]


def test_at_most_jobs_at_a_time() -> None:
    # Each job waits for a second one to start, so the pool must run two at once, and counts those running
    lock = threading.Lock()
    pair = threading.Barrier(2, timeout=TIMEOUT_S)
    running, most = [0], [0]

    def job() -> None:
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        pair.wait()
        time.sleep(0.01)
        with lock:
            running[0] -= 1

    with JobPool[int](2) as pool:
        for index in range(6):
            pool.add(index, job)
        assert sorted(key for key, _, _ in pool.finished()) == list(range(6))
    print(f"at most {most[0]} at once")
    assert most[0] == 2


@pytest.mark.parametrize("jobs", [0, -1])
def test_jobs_under_one_refused(jobs: int) -> None:
    with pytest.raises(TayliftError, match=f"--jobs {jobs}: need 1 or more"):
        JobPool(jobs)


def test_one_job_at_a_time() -> None:
    with JobPool[str](1) as pool:
        pool.add("only", lambda: "done")
        assert list(pool.finished()) == [("only", "done", None)]
