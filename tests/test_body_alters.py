# ============================================================================
# test_body_alters.py   tests of the rbodymod includes of the deck benches
# ============================================================================

import sys
from pathlib import Path

import pytest

from twostep.codes import MeasurementError
from twostep.netlist import deck_body_resistance_off, deck_instances

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "hierarchy"

sys.path.insert(0, str(ROOT / "scripts"))
import body_alters  # noqa: E402


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_top_level_instances_skip_subcircuits_and_control():
    assert deck_instances(CASES / "deck.sp") == [("xbuf", "buffer"), ("xbias", "sky130_fd_pr__nfet_01v8")]


def test_deck_alters_cover_the_hierarchy_and_the_top_level():
    lines = deck_body_resistance_off(CASES / "deck.sp", [], skip=[CASES / "generated"])
    assert lines == [
        "alter @m.xbuf.x1.xn.msky130_fd_pr__nfet_01v8[rbodymod]=0",
        "alter @m.xbuf.x1.xp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0",
        "alter @m.xbuf.x2.xn.msky130_fd_pr__nfet_01v8[rbodymod]=0",
        "alter @m.xbuf.x2.xp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0",
        "alter @m.xbias.msky130_fd_pr__nfet_01v8[rbodymod]=0",
    ]


def test_a_cell_from_a_library_file_is_walked(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxinv a b vdd 0 inverter\n.end\n")
    lines = deck_body_resistance_off(deck, [CASES / "cells.spice"])
    assert lines == ["alter @m.xinv.xn.msky130_fd_pr__nfet_01v8[rbodymod]=0",
                     "alter @m.xinv.xp.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0"]


def test_the_title_line_is_never_an_instance(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("xinv bench title\nxinv a b vdd 0 inverter\n.end\n")
    assert deck_instances(deck) == [("xinv", "inverter")]


# ----------------------------------------------------------------------------
# Committed and built includes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", body_alters.DECKS)
def test_committed_include_follows_its_deck(name):
    path = body_alters.FOLDER / f"{name}.inc"
    assert path.read_text() == body_alters.include_text(name), f"rerun scripts/body_alters.py {name}"


def test_every_deck_bench_carries_its_include_or_keeps_rbodymod():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text().lower()
        if deck.stem in body_alters.BODY_ON:
            assert "rbody/" not in text
        elif deck.stem in body_alters.DRAWN_DECKS:
            assert f".include ../build/rbody/{deck.stem}.inc" in text
        else:
            assert deck.stem in body_alters.DECKS
            assert f".include rbody/{deck.stem}.inc" in text


def test_an_added_mosfet_makes_the_include_stale(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cells.spice").write_text((CASES / "cells.spice").read_text())
    deck = benches / "clocks.sp"
    deck.write_text("title\nxinv a b vdd 0 inverter\n.end\n")
    monkeypatch.setattr(body_alters, "ROOT", tmp_path)
    monkeypatch.setattr(body_alters, "BENCHES", benches)
    monkeypatch.setattr(body_alters, "FOLDER", benches / "rbody")
    before = body_alters.include_text("clocks")
    deck.write_text("title\nxinv a b vdd 0 inverter\nxinv2 b c vdd 0 inverter\n.end\n")
    after = body_alters.include_text("clocks")
    assert after != before
    assert after.count("alter @m.") == 4 and "@m.xinv2.xp." in after


def test_drawn_leaf_devices_come_from_its_extraction(tmp_path, monkeypatch):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "ota.spice").write_text(
        "* ota, extracted\n.subckt ota inp inn outp outn cmref vcmi ibias phi1 phi1b phi2 phi2b vdda vssa\n"
        "X0 d1 inp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35\nX1 outp vbnc fp vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1\n"
        "Cw0 inp vssa 1e-16\n.ends ota\n")
    (extracted / "mdac_array.spice").write_text(
        "* array\n.subckt mdac_array sump sumn vssa\nX0 sump b sky130_fd_pr__cap_mim_m3_1 w=4.82 l=4.82\n"
        "X1 b phi1 vinp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\n.ends mdac_array\n")
    monkeypatch.setattr(body_alters, "EXTRACTED", extracted)
    text = body_alters.include_text("ota_offset", drawn=True)
    assert "alter @m.xdut.xota.x0.msky130_fd_pr__pfet_01v8_lvt[rbodymod]=0" in text
    assert "alter @m.xdut.xarray.x1.msky130_fd_pr__nfet_01v8_lvt[rbodymod]=0" in text
    assert "xdut.xota.xm1." not in text
    assert text.count("alter @m.xdut.xota.") == 2


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(body_alters, "EXTRACTED", tmp_path / "nowhere")
    with pytest.raises(MeasurementError, match="signoff extract"):
        body_alters.include_text("mdac", drawn=True)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_deck_or_include_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        deck_body_resistance_off(tmp_path / "missing.sp", [])
    with pytest.raises(MeasurementError, match="cannot read"):
        deck_body_resistance_off(CASES / "deck.sp", [])


def test_unknown_cell_in_a_deck_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxamp a b vdd 0 amplifier\n.end\n")
    with pytest.raises(MeasurementError, match="amplifier, which no file defines"):
        deck_body_resistance_off(deck, [CASES / "cells.spice"])


def test_deck_without_mosfets_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasurementError, match="holds no kit MOSFET"):
        deck_body_resistance_off(deck, [])
