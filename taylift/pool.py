"""Pool of runs."""

from collections.abc import Callable, Iterator
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from typing import Any, Generic, TypeVar

from taylift.errors import TayliftError

Key = TypeVar("Key")


def check_jobs(jobs: int) -> int:
    if jobs < 1:
        raise TayliftError(f"--jobs {jobs}: need 1 or more")
    return jobs


class JobPool(Generic[Key]):
    """Runs jobs on threads, at most `jobs` at a time, and hands back each one's result as it ends.

    An error of a type in `caught` is handed back in place of the result. Any other error is raised from
    finished(), and leaving the pool then waits for every job already added, as ThreadPoolExecutor does.
    """

    def __init__(self, jobs: int, caught: tuple[type[Exception], ...] = (TayliftError,)):
        self.caught = caught
        self.executor = ThreadPoolExecutor(max_workers=check_jobs(jobs))
        self.pending: dict[Future, Key] = {}

    def __enter__(self) -> "JobPool[Key]":
        return self

    def __exit__(self, *exception: object) -> None:
        self.executor.shutdown(wait=True)

    def add(self, key: Key, function: Callable[..., Any], *arguments: Any) -> None:
        self.pending[self.executor.submit(function, *arguments)] = key

    def finished(self) -> Iterator[tuple[Key, Any, Exception | None]]:
        """Each job's key with its result and None, or with None and its caught error, in the order the jobs end.
        Jobs added meanwhile are waited for too."""
        while self.pending:
            done, _ = wait(self.pending, return_when=FIRST_COMPLETED)
            for future in done:
                key = self.pending.pop(future)
                try:
                    result = future.result()
                except self.caught as error:
                    yield key, None, error
                    continue
                yield key, result, None
