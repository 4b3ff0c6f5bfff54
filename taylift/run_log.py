"""Figures printed in run logs."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from taylift.errors import TayliftError

# The log of the post script that signoff runs after a deck, beside its run log
POST_LOG = "post.log"

# A printed figure is "name = number", as echo and print write it, or with the words that meas adds after it
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*(.*?)\s*$")
MEASURE_WORDS = re.compile(r"[a-z]+=")


@dataclass(frozen=True)
class LogFigures:
    """The value of each wanted figure printed once, and for each one not printed the line where the deck says
    why ("NAME not printed: ..." or "figures not printed: ..."), or "" where it says nothing."""

    values: dict[str, float]
    unprinted: dict[str, str]


def log_lines(path: Path) -> list[str]:
    try:
        return Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise TayliftError(f"{path}: no run log") from None
    except OSError as error:
        raise TayliftError(f"{path}: cannot read ({error.strerror})") from None


def run_logs(path: Path) -> list[tuple[Path, list[str]]]:
    """The lines of a run log, and of the post script's log beside it where there is one."""
    path = Path(path)
    logs = [(path, log_lines(path))]
    post = path.with_name(POST_LOG)
    if post.exists():
        logs.append((post, log_lines(post)))
    return logs


def read_log_figures(path: Path, names: tuple[str, ...]) -> LogFigures:
    """The named figures of one run, over its run log and the post script's log beside it (post.log, where
    taylift stress prints vmax_v). A figure printed more than once over both logs, or printed as anything but one
    finite number, fails."""
    path = Path(path)
    logs = run_logs(path)

    # Collect the wanted names, in any case, as signoff reads them
    printed: dict[str, list[tuple[str, str, str, str]]] = {name.lower(): [] for name in names}
    for where, lines in logs:
        for number, line in enumerate(lines, start=1):
            match = PRINTED.fullmatch(line)
            if match and match[1].lower() in printed:
                printed[match[1].lower()].append((f"{where}:{number}", f"{where.name}:{number}", match[2], match[3]))

    values, unprinted = {}, {}
    for name in names:
        found = printed[name.lower()]
        if not found:
            said = [line.strip() for _, lines in logs for line in lines
                    if re.match(rf"\s*({re.escape(name)}|figures) not printed:", line)]
            unprinted[name] = said[0] if said else ""
            continue
        if len(found) > 1:
            places = ", ".join(short for _, short, _, _ in found)
            raise TayliftError(f"{path.parent}: {name} is printed {len(found)} times ({places}), not once")
        place, _, word, rest = found[0]
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or (rest and not MEASURE_WORDS.match(rest)):
            raise TayliftError(f"{place}: {name} = '{f'{word} {rest}'.strip()}' is not one finite number")
        values[name] = value
    return LogFigures(values, unprinted)
