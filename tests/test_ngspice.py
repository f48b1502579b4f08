"""Batch ngspice runner shared by the decks and the loop bench"""

import pytest

from wood.benches import loop
from wood.spice import deck, ngspice

BROKEN = "* deck with an unknown command\nr1 a 0 1\n.control\nop\nno_such_command\n.endc\n.end\n"


def test_signoff_spiceinit_runs_on_one_thread(tmp_path, monkeypatch):
    print("copying a signoff start-up file that asks for four threads")
    given = tmp_path / "signoff"
    given.mkdir()
    (given / ".spiceinit").write_text("set num_threads=4\nset ngbehavior=hsa\n\nset ng_nomodcheck\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    ngspice.spiceinit(str(tmp_path))
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    print(lines)
    assert lines == ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]


def test_own_spiceinit_without_signoff(tmp_path, monkeypatch):
    print("writing the start-up file outside signoff")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    ngspice.spiceinit(str(tmp_path))
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines == ngspice.SPICEINIT


@pytest.mark.parametrize("runner, error", [
    (lambda folder: deck.run(BROKEN, folder, "broken"), deck.DeckError),
    (lambda folder: loop.simulate(folder, BROKEN), loop.LoopError),
])
def test_error_in_log_fails_both_runners(runner, error, tmp_path):
    print(f"running a deck with an unknown command, expecting {error.__name__}")
    with pytest.raises(error, match="ngspice") as raised:
        runner(str(tmp_path))
    print(raised.value)


def test_log_is_kept(tmp_path):
    print("running a deck that prints one figure")
    text = "* one figure\nr1 a 0 1\n.control\nop\necho \"ohms = 1\"\n.endc\n.end\n"
    assert deck.run(text, str(tmp_path), "one") == {"ohms": 1.0}
    assert "ohms = 1" in (tmp_path / "one.log").read_text()
