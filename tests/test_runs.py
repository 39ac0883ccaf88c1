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
