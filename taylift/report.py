"""Progress lines."""


def report(line: str) -> None:
    print(line, flush=True)
