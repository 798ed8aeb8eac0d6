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


def datasheet_text():
    return " ".join(DATASHEET.read_text().split())


def section(title):
    text = DATASHEET.read_text()
    start = text.index(f"\n{title}\n")
    end = re.search(r"\n\d+(\.\d+)? [A-Z][^\n]*\n[-=]+\n", text[start + 1:])
    return text[start:start + 1 + end.start()] if end else text[start:]


def test_the_latency_definition_names_the_output_load():
    assert LOAD_SENTENCE in datasheet_text()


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
    text = " ".join(section("3.5 Setup and hold").split())
    assert ("These hold times are those of the fast corner. At ss, sf and fs the hold time is "
            "longer, and inputs that changed shortly after the clk pin were taken into the wrong "
            "cycle there, so every input must come from a flip-flop clocked by clk.") in text


def energy_rows():
    text = section("6.2 Search energy")
    rows = re.findall(r"\* - (\d+)\n\s+- (0x[0-9A-F]{4})\n\s+- (0x[0-9A-F]{4})\n\s+- ``(.+?)``", text)
    return [(int(n), int(key, 16), int(mask, 16), listed) for n, key, mask, listed in rows]


def test_the_energy_searches_are_those_of_the_generator():
    rows = energy_rows()
    assert [n for n, *_ in rows] == list(range(1, len(gen_benches.ENERGY_KEYS) + 1))
    assert [(key, mask) for _, key, mask, _ in rows] == list(gen_benches.ENERGY_KEYS)


def test_the_energy_searches_are_written_as_the_generator_lists_them():
    source = (ROOT / "tools" / "gen_benches.py").read_text()
    listed = re.search(r"ENERGY_KEYS = \((.*?)\)\n\n", source, re.S).group(1)
    tuples = re.findall(r"\((.*?)\)(?=,|$)", " ".join(listed.split()))
    assert [f"({item})" for item in tuples] == [row[3] for row in energy_rows()]


def test_half_masked_searches_are_counted_right():
    half = sum(1 for _, mask in gen_benches.ENERGY_KEYS if bin(mask).count("1") == 8)
    assert half == 4
    assert "four of the eight mask half the key" in " ".join(section("6.2 Search energy").split())


def test_the_stored_words_are_those_of_the_generator():
    assert bench_harness.BASE == 0xC3A5
    assert "``BASE`` is 0xC3A5" in section("6.2 Search energy")
    full = (1 << 16) - 1
    for word, (value, care) in enumerate(bench_harness.stored_pattern()):
        dont_care = 1 << ((word + 1) % 16)
        assert care == full & ~dont_care
        assert value == (0xC3A5 ^ (1 << word)) & care
    assert ("Word a (0 to 15) stores 0xC3A5 with bit a inverted and bit (a + 1) mod 16 stored "
            "as don't-care") in " ".join(section("6.2 Search energy").split())


def test_the_energy_section_names_heavier_patterns():
    assert ("Other patterns, such as alternating all-match and all-mismatch searches, draw more."
            in " ".join(section("6.2 Search energy").split()))
