# =============================================================================
# test_gen_function.py   Coverage of the function, sequence and decode benches
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_function as function  # noqa: E402
import tcam_reference as ref  # noqa: E402


def test_every_entry_is_written_through_the_port_in_some_bench():
    decoded = {pins.waddr for pins in function.decode_sequence() if pins.we}
    assert set(function.macro_writes()) | decoded == set(range(ref.WORDS))


def test_decode_bench_writes_the_full_row_among_the_others():
    writes = [pins.waddr for pins in function.decode_sequence() if pins.we]
    assert function.ROW in writes
    assert writes[0] != function.ROW and writes[-1] != function.ROW
    assert len(writes) == len(set(writes))


def test_written_entries_start_as_their_complement():
    pattern = function.written_pattern()
    contents = function.function_contents()
    for address in range(ref.WORDS):
        if address in function.WRITE_ORDER:
            assert contents[address] == (~pattern[address][0] & ref.FULL, ref.FULL)
        else:
            assert contents[address] == pattern[address]


def test_function_searches_see_the_whole_pattern():
    outcomes = ref.run(function.function_sequence(), function.function_contents())
    assert outcomes[-2].match == ref.FULL
    written = ref.TcamReference()
    written.load(function.written_pattern())
    for pins, outcome in zip(function.function_sequence(), outcomes):
        if outcome.searched:
            assert outcome.match == written.vector(pins.key, pins.mask)


def test_polarity_check_fails_without_the_written_pattern():
    cycles = function.function_sequence()
    function.check_polarities(cycles, function.function_contents())
    with pytest.raises(ValueError):
        function.check_polarities(cycles[:-6] + cycles[-2:], function.function_contents())


def test_decode_deck_checks_the_addressed_line_open_and_the_others_shut():
    deck = function.decode_bench()
    first = next(pins for pins in function.decode_sequence() if pins.we)
    assert f"  echo \"miss: write entry {first.waddr}, wl{first.waddr} did not open\"" in deck
    other = (first.waddr + 1) % ref.WORDS
    assert f"  echo \"miss: write entry {first.waddr}, wl{other} rose to $&wl1_{other} V\"" in deck
    assert deck.count("let writes = writes + 1") == len(
        [pins for pins in function.decode_sequence() if pins.we])


def test_sequence_keeps_every_control_case():
    labels = [pins.label for pins in function.control_sequence()]
    for label in ("write entry 12 with search, search refused", "idle with changed pins",
                  "sleep sampled", "one-cycle sleep pulse", "search entry 9 after wake",
                  "idle after a search", "write entry 3 after a search"):
        assert label in labels
