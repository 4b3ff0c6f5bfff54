"""Run log reader tests."""

import shutil
from pathlib import Path

import pytest

from taylift.errors import TayliftError
from taylift.run_log import read_log_figures

SETTLED = ("vout", "ripple_mv", "drift_uv", "cycles", "efficiency", "vmax_v", "vmax_mim_v")


def run_folder(cases: Path, tmp_path: Path, post: bool = True, extra: str = "") -> Path:
    """A run folder with the settled N=4 log, lines added to it, and the overstress check's log beside it."""
    log = tmp_path / "run.log"
    log.write_text((cases / "characterise_pump_n4.txt").read_text() + extra)
    if post:
        shutil.copy(cases / "characterise_pump_post.txt", tmp_path / "post.log")
    return log


def test_figures_of_both_logs(cases: Path, tmp_path: Path) -> None:
    figures = read_log_figures(run_folder(cases, tmp_path), SETTLED)
    print(figures)
    assert figures.values == {"vout": 5.63022, "ripple_mv": 4.65321, "drift_uv": 97.6, "cycles": 17,
                              "efficiency": 80.2454, "vmax_v": 1.62104, "vmax_mim_v": 1.2219}
    assert figures.unprinted == {}


def test_meas_words_and_capitals_are_read(cases: Path, tmp_path: Path) -> None:
    log = run_folder(cases, tmp_path, extra="RISE_US   =  1.860200e+02 targ=  1.9e-04 trig=  0.0e+00\n")
    figures = read_log_figures(log, ("rise_us",))
    print(figures)
    assert figures.values == {"rise_us": pytest.approx(186.02)}


def test_without_post_log(cases: Path, tmp_path: Path) -> None:
    # The overstress figures are then not printed, and the deck's are read as before
    figures = read_log_figures(run_folder(cases, tmp_path, post=False), SETTLED)
    print(figures)
    assert figures.values["vout"] == 5.63022
    assert figures.unprinted == {"vmax_v": "", "vmax_mim_v": ""}


def test_unprinted_figure_keeps_the_deck_reason(cases: Path, tmp_path: Path) -> None:
    shutil.copy(cases / "characterise_pump_unprinted.txt", tmp_path / "run.log")
    figures = read_log_figures(tmp_path / "run.log", ("vout", "cycles", "gap_ns"))
    print(figures)
    assert figures.values == {}
    assert figures.unprinted == {"vout": "figures not printed: the latch or decoder left N=4",
                                 "cycles": "figures not printed: the latch or decoder left N=4",
                                 "gap_ns": "figures not printed: the latch or decoder left N=4"}


@pytest.mark.parametrize("extra, post, places", [
    ("vmax_v = 1.6\n", True, "(run.log:19, post.log:1)"),
    ("vout = 5.63022\n", True, "(run.log:12, run.log:19)"),
    ("VOUT = 5.7 from= 1e-05 to= 2e-05\n", False, "(run.log:12, run.log:19)"),
])
def test_figure_printed_twice_fails(cases: Path, tmp_path: Path, extra: str, post: bool, places: str) -> None:
    log = run_folder(cases, tmp_path, post=post, extra=extra)
    name = extra.split()[0].lower()
    with pytest.raises(TayliftError) as caught:
        read_log_figures(log, SETTLED)
    print(caught.value)
    assert str(caught.value) == f"{tmp_path}: {name} is printed 2 times {places}, not once"


@pytest.mark.parametrize("line, shown", [
    ("vout = 5.6x022", "5.6x022"),
    ("vout = nan", "nan"),
    ("vout = inf", "inf"),
    ("vout = 5.63 5.64", "5.63 5.64"),
    ("vout = 5.63 V", "5.63 V"),
    ("vout =", ""),
])
def test_garbled_value_fails(cases: Path, tmp_path: Path, line: str, shown: str) -> None:
    log = tmp_path / "run.log"
    text = (cases / "characterise_pump_n4.txt").read_text()
    log.write_text(text.replace("vout = 5.63022", line))
    with pytest.raises(TayliftError) as caught:
        read_log_figures(log, ("vout",))
    print(caught.value)
    assert str(caught.value) == f"{log}:12: vout = '{shown}' is not one finite number"


def test_garbled_post_log_fails(cases: Path, tmp_path: Path) -> None:
    log = run_folder(cases, tmp_path)
    (tmp_path / "post.log").write_text("vmax_v = 1.6.2\n")
    with pytest.raises(TayliftError, match=r"post.log:1: vmax_v = '1.6.2' is not one finite number"):
        read_log_figures(log, ("vout", "vmax_v"))


def test_garbled_figure_not_asked_for_is_left(cases: Path, tmp_path: Path) -> None:
    log = run_folder(cases, tmp_path, extra="phase_ns = late\n")
    assert read_log_figures(log, ("vout",)).values == {"vout": 5.63022}
    with pytest.raises(TayliftError, match="phase_ns = 'late'"):
        read_log_figures(log, ("vout", "phase_ns"))


def test_missing_run_log_fails(tmp_path: Path) -> None:
    with pytest.raises(TayliftError) as caught:
        read_log_figures(tmp_path / "run.log", ("vout",))
    print(caught.value)
    assert str(caught.value) == f"{tmp_path / 'run.log'}: no run log"


def test_unreadable_post_log_fails(cases: Path, tmp_path: Path) -> None:
    log = run_folder(cases, tmp_path, post=False)
    (tmp_path / "post.log").mkdir()
    with pytest.raises(TayliftError, match=r"post.log: cannot read"):
        read_log_figures(log, ("vout",))
