"""DAC corner runner parsing"""
import pathlib
import sys

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import dac_corners  # noqa: E402

DECK = "kotare-lna trim DAC sign-off bench\n.param corner_index=0\n.include $ROOT/ip/lna_bias.sp\nVZ Z 0 0.45\n.end\n"


# figures
def test_good_log_reads_every_figure():
    print("read the ten figures of a tt run")
    figures = dac_corners.read_figures((CASES / "dac_figures_good.log").read_text())
    assert set(figures) == set(dac_corners.FIGURES)
    assert figures["i3_code8_ma"] == pytest.approx(2.972917)
    assert figures["dac_cout_ff"] == pytest.approx(108.8327)
    assert figures["dac_error_pct"] == pytest.approx(4.343973e-05)


def test_garbled_log_raises():
    print("a nan figure raises")
    with pytest.raises(dac_corners.DeckError):
        dac_corners.read_figures((CASES / "dac_figures_garbled.log").read_text())


def test_missing_figure_raises():
    print("a log without dac_settle_ns raises")
    text = (CASES / "dac_figures_good.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("dac_settle_ns"))
    with pytest.raises(dac_corners.DeckError):
        dac_corners.read_figures(text)


def test_repeated_figure_raises():
    print("a figure printed twice raises")
    text = (CASES / "dac_figures_good.log").read_text() + "dac_gm_ms = 9.0\n"
    with pytest.raises(dac_corners.DeckError):
        dac_corners.read_figures(text)


def test_missing_log_raises():
    print("an absent log raises")
    with pytest.raises(OSError):
        dac_corners.read_figures((CASES / "dac_figures_absent.log").read_text())


# deck assembly
def test_header_follows_default():
    print("the corner header comes after the deck's default corner_index")
    deck = dac_corners.build_deck(DECK, "ss_cold")
    assert deck.index(".param corner_index=0") < deck.index(".param corner_index=2")
    assert deck.rstrip().endswith(".end")
    assert deck.count("\n.end") == 1


def test_stand_in_replaces_bias():
    print("the stand-in takes the place of lna_bias")
    deck = dac_corners.build_deck(DECK, "tt", stand_in=True)
    assert "ip/lna_bias.sp" not in deck
    assert str(dac_corners.STAND_IN) in deck


def test_deck_without_bias_raises():
    print("a deck that does not include lna_bias raises")
    with pytest.raises(dac_corners.DeckError):
        dac_corners.build_deck(DECK.replace("lna_bias", "lna_other"), "tt")
