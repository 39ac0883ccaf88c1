"""Figures read back from a run folder, and the windows of the settling test."""

import pytest

from sacpa.runs import LAG, PERIOD, WINDOW, run_figures, run_log, windows


def test_figures_from_a_deck_or_a_command(tmp_path):
    deck, command = tmp_path / "deck", tmp_path / "command"
    deck.mkdir()
    command.mkdir()
    (deck / "post.log").write_text("pout_dbm = 12.5\nnoise line\n")
    (command / "command.log").write_text("pae_pct = 9.25\npout_dbm = -3e-1\n")
    assert run_log(deck).name == "post.log"
    assert run_figures(deck) == {"pout_dbm": 12.5}
    assert run_figures(command) == {"pae_pct": 9.25, "pout_dbm": -0.3}


def test_empty_folder_gives_no_figures(tmp_path):
    assert run_figures(tmp_path) == {}


def test_windows_end_the_run_and_lag_one_time_constant():
    late, early = windows(720 * PERIOD)
    assert late[1] == pytest.approx(12e-9)
    assert late[1] - late[0] == pytest.approx(WINDOW * PERIOD)
    assert late[0] - early[0] == pytest.approx(LAG)
    assert early[1] < late[0]


def test_calls_run_side_by_side_within_their_cores(tmp_path, capsys):
    # each call notes how many calls are running as it starts; with 2 cores the call of
    # width 2 runs alone and the two of width 1 together
    import sys

    from sacpa.runs import signoff_calls

    marks = tmp_path / "marks"
    marks.mkdir()
    script = ("import pathlib, sys, time; marks = pathlib.Path(sys.argv[1]); (marks / sys.argv[2]).touch(); "
              "print(len(list(marks.iterdir()))); time.sleep(0.5); (marks / sys.argv[2]).unlink(); "
              "sys.exit(int(sys.argv[3]))")
    calls = [(name, [sys.executable, "-c", script, str(marks), name, code], width)
             for name, code, width in (("wide", "0", 2), ("one", "0", 1), ("two", "3", 1))]
    signoff_calls(calls, 2, tmp_path / "logs", "test")
    seen = {name: (tmp_path / "logs" / f"{name}.log").read_text().split() for name, _, _ in calls}
    assert seen["wide"] == ["1"]
    assert max(seen["one"] + seen["two"]) == "2"
    printed = capsys.readouterr().out
    assert "test: two exit 3" in printed and "test: wide exit 0" in printed
    assert "CPU minutes in all" in printed
