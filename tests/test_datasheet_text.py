# =============================================================================
# test_datasheet_text.py   Statements of the datasheet that the benches fix
# =============================================================================
# The datasheet names the output load of every timing figure and the pattern
# of the energy bench. Both are set by the bench generators; these cases fail
# when the text and the generated decks part.

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import bench_harness  # noqa: E402
import gen_benches  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.rst"
LOAD_SENTENCE = ("Every timing figure holds with one sg13g2 gate input and 10 fF on each match "
                 "pin and on ready; a heavier load lengthens the latency.")
# decks of the rows of section 3.4 and of the setup and hold table of 3.5
TIMING_DECKS = ("latency.sp", "wake.sp", "hold.sp", "write.sp", "decode.sp",
                "timing/hold_key.sp", "timing/setup_key.sp", "timing/hold_write.sp",
                "timing/setup_write.sp")


def section(title):
    text = DATASHEET.read_text()
    start = text.index(f"\n{title}\n")
    end = re.search(r"\n\d+(\.\d+)? [A-Z][^\n]*\n[-=]+\n", text[start + 1:])
    return text[start:start + 1 + end.start()] if end else text[start:]


def prose(title):
    """A section with its line breaks and indents read as single spaces."""
    return " ".join(section(title).split())


def test_the_latency_definition_names_the_output_load():
    assert LOAD_SENTENCE in prose("3.4 Timing parameters")


@pytest.mark.parametrize("deck", TIMING_DECKS)
def test_every_output_of_a_timing_deck_carries_the_named_load(deck):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    pins = set()
    for line in lines:
        if line.startswith(("*", ".")):
            continue
        pins |= set(re.findall(r"\b(match\d+|ready)\b", line))
    assert pins, "the deck drives no match pin and no ready"
    for pin in sorted(pins):
        gates = [line for line in lines if re.fullmatch(rf"xl_{pin} lo_{pin} {pin} \S+ 0 sg13g2_inv_1", line)]
        caps = [line for line in lines if line == f"cl_{pin} {pin} 0 10f"]
        assert (len(gates), len(caps)) == (1, 1), pin


def test_the_hold_table_is_limited_to_the_fast_corner():
    sentence = ("These hold times are those of the fast corner. At ss, sf and fs the hold time is "
                "longer, and inputs that changed shortly after the clk pin were taken into the wrong "
                "cycle there, so every input must come from a flip-flop clocked by clk.")
    assert sentence in prose("3.5 Setup and hold")


def energy_rows():
    rows = re.findall(r"\* - (\d+)\n\s+- (0x[0-9A-F]{4})\n\s+- (0x[0-9A-F]{4})\n",
                      section("6.2 Search energy"))
    return [(int(n), int(key, 16), int(mask, 16)) for n, key, mask in rows]


def test_the_energy_searches_are_those_of_the_generator():
    rows = energy_rows()
    assert [n for n, _, _ in rows] == list(range(1, len(gen_benches.ENERGY_KEYS) + 1))
    assert [(key, mask) for _, key, mask in rows] == list(gen_benches.ENERGY_KEYS)


def test_half_masked_searches_are_counted_right():
    half = sum(1 for _, mask in gen_benches.ENERGY_KEYS if bin(mask).count("1") == 8)
    assert half == 4
    assert "four of the eight mask half the key" in prose("6.2 Search energy")


def test_the_stored_words_are_those_of_the_generator():
    full = (1 << 16) - 1
    for word, (value, care) in enumerate(bench_harness.stored_pattern()):
        dont_care = 1 << ((word + 1) % 16)
        assert care == full & ~dont_care
        assert value == (0xC3A5 ^ (1 << word)) & care
    assert ("Word a (0 to 15) stores 0xC3A5 with bit a inverted and bit (a + 1) mod 16 stored "
            "as don't-care") in prose("6.2 Search energy")


def test_the_energy_section_names_heavier_patterns():
    assert ("Other patterns, such as alternating all-match and all-mismatch searches, draw more."
            in prose("6.2 Search energy"))
