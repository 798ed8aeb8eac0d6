# ---------------------------------------------------------------------------
# test_netlist_to_spice.py    Tests of the netlist to SPICE converter
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases"


def convert(netlist, output):
    return subprocess.run(
        [sys.executable, "tools/netlist_to_spice.py", netlist, "-o", str(output)],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_known_netlist(tmp_path):
    output = tmp_path / "small.spice"
    result = convert(f"{CASES}/small.v", output)
    assert result.returncode == 0, result.stderr

    expected = (ROOT / CASES / "small.spice").read_text().splitlines()
    written = output.read_text().splitlines()
    for number, (line, want) in enumerate(zip(written, expected), 1):
        assert line == want, f"line {number}"
    assert len(written) == len(expected)


@pytest.mark.parametrize("netlist, message", [
    ("missing.v",         "cannot read netlist"),
    ("garbled.v",         "expected ')'"),
    ("unknown_cell.v",    "unknown cell sg13g2_inv_3"),
    ("unconnected_pin.v", "pin Q_N of u_flop"),
    ("port_alias.v",      "cannot resolve ports y, z"),
])
def test_refused(tmp_path, netlist, message):
    output = tmp_path / "refused.spice"
    result = convert(f"{CASES}/{netlist}", output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
