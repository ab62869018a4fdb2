import pytest

from benches.two_tone import run_levels


def test_levels_are_five_decibels_apart():
    assert run_levels.LEVELS == (-40.0, -35.0)
    assert [run_levels.label(level) for level in run_levels.LEVELS] == ["m40", "m35"]


def test_deck_states_its_power_once():
    text = run_levels.DECK.read_text()
    assert len(run_levels.POWER_LINE.findall(text)) == 1
    changed = run_levels.POWER_LINE.sub(".param pin_dbm=-35", text)
    assert ".param pin_dbm=-35\n" in changed and ".param pin_dbm=-40" not in changed


def runner(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return run_levels.Level(tmp_path / "m35")


def test_power_goes_into_the_deck(tmp_path, monkeypatch):
    path = runner(tmp_path, monkeypatch).power_deck(-35.0)
    text = path.read_text()
    assert ".param pin_dbm=-35\n" in text
    assert "pin_dbm=-40" not in text
    assert f".include {tmp_path / 'cells.spice'}" in text


def test_deck_with_two_powers_fails(tmp_path, monkeypatch):
    deck = tmp_path / "iip3.sp"
    deck.write_text(run_levels.DECK.read_text().replace(".param pin_dbm=-40", ".param pin_dbm=-40\n.param pin_dbm=-45"))
    monkeypatch.setattr(run_levels, "DECK", deck)
    with pytest.raises(run_levels.run_model.RunError, match="2 '.param pin_dbm' lines"):
        runner(tmp_path, monkeypatch).power_deck(-35.0)


def test_run_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_levels.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_run_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert run_levels.main(["--out", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
