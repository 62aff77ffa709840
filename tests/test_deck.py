import pytest

from balf import deck

CASES = deck.ROOT / "tests" / "cases" / "deck"
KIT_CELLS = "/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")


def header(folder, vdd="1.62"):
    path = folder / "header.spice"
    path.write_text(f"* ss corner\n.include /kit/models.spice\n.temp -40\n.param vdd={vdd}\n.param corner_factor=1\n")
    return path


def test_inline_known_deck(kit):
    lines = deck.inline(CASES / "top.sp")
    text = "\n".join(lines)

    assert lines[0] == "deck test: top"
    assert f".include {KIT_CELLS}" in lines
    assert lines.count(".subckt load a b") == 1
    assert lines.count(".subckt chip vdd vss out") == 1
    assert lines.count(".subckt logic vdd vss out") == 1
    assert f'sim_args=["{deck.ROOT}/tests/cases/deck/logic.vvp"]' in text
    assert "$ROOT" not in text

    # only the project's own files are written out, in order
    assert text.index(".subckt load") < text.index(".subckt logic") < text.index(".subckt chip")
    assert [line for line in lines if line.lower().startswith(".include")] == [f".include {KIT_CELLS}"]

    # the included chip file's .end must not end the deck
    assert [line for line in lines if line.strip() == ".end"] == [".end"]
    assert lines[-2] == ".end"


def test_for_signoff_known_deck(kit, tmp_path):
    netlist = tmp_path / "cells.spice"
    text = deck.for_signoff(CASES / "top.sp", header(tmp_path), netlist, tmp_path)
    lines = text.split("\n")

    assert lines[:3] == ["deck test: top", f".include {tmp_path / 'header.spice'}", f".include {netlist}"]
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert f".include {KIT_CELLS}" in lines
    assert 'sim_args=["./cosim.vvp"]' in text
    assert str(deck.ROOT) not in text

    link = tmp_path / "cosim.vvp"
    assert link.is_symlink()
    assert link.resolve() == (CASES / "logic.vvp").resolve()

    # the corner's vdd comes after the deck's default and before .end
    end = lines.index(".end")
    assert lines.index(".param vdd=1.62") > lines.index(".param vdd=1.8")
    assert lines.index(".param vdd=1.62") < end
    assert ".param corner_factor=1" in lines[:end]
    assert ".temp -40" not in lines


def test_for_signoff_replaces_old_link(kit, tmp_path):
    (tmp_path / "cosim.vvp").symlink_to(tmp_path / "stale.vvp")
    deck.for_signoff(CASES / "top.sp", header(tmp_path), tmp_path / "cells.spice", tmp_path)
    assert (tmp_path / "cosim.vvp").resolve() == (CASES / "logic.vvp").resolve()


def test_missing_include_fails(kit, tmp_path):
    with pytest.raises(deck.DeckError, match="nowhere.spice"):
        deck.inline(CASES / "missing.sp")
    with pytest.raises(deck.DeckError, match="nowhere.spice"):
        deck.for_signoff(CASES / "missing.sp", header(tmp_path), tmp_path / "cells.spice", tmp_path)


def test_missing_deck_or_header_fails(kit, tmp_path):
    with pytest.raises(deck.DeckError, match="absent.sp"):
        deck.inline(CASES / "absent.sp")
    with pytest.raises(deck.DeckError, match="header"):
        deck.for_signoff(CASES / "top.sp", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_missing_cosim_file_fails(kit, tmp_path):
    top = tmp_path / "top.sp"
    top.write_text('missing vvp\n.model logic d_cosim simulation="ivlng" sim_args=["/nowhere/logic.vvp"]\n.end\n')
    with pytest.raises(deck.DeckError, match="/nowhere/logic.vvp"):
        deck.for_signoff(top, header(tmp_path), tmp_path / "cells.spice", tmp_path)


def test_derived_deck(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("Bench: a title\nR1 a b 10k\nR2 b c 10k\n.end\n")
    text = deck.derived(source, {"R1 a b 10k": "R1 a b 20k"}, "Record: a title", "* made here\n")
    assert text == "Record: a title\n* made here\nR1 a b 20k\nR2 b c 10k\n.end\n"


def test_derived_deck_refuses_a_swap_not_found_once(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("Bench\nR1 a b 10k\nR2 b c 10k\n")
    with pytest.raises(deck.DeckError, match="not once"):
        deck.derived(source, {"R9 x y 1k": ""}, "Record", "")
    with pytest.raises(deck.DeckError, match="not once"):
        deck.derived(source, {" 10k": " 1k"}, "Record", "")
