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


# ---------------------------------------------------------------------------
# Routed netlists with parasitics
# ---------------------------------------------------------------------------

def convert_routed(spef, output, ports="a,bus,y"):
    command = [sys.executable, "tools/netlist_to_spice.py", f"{CASES}/routed.v", "-o", str(output)]
    if spef:
        command += ["--spef", spef]
    if ports:
        command += ["--ports", ports]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_routed_with_parasitics(tmp_path):
    output = tmp_path / "routed.spice"
    result = convert_routed(f"{CASES}/routed.spef", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (ROOT / CASES / "routed.spice").read_text()


def test_net_capacitance_in_femtofarads(tmp_path):
    output = tmp_path / "routed.spice"
    assert convert_routed(f"{CASES}/routed.spef", output).returncode == 0
    capacitors = {line.split()[1]: line.split()[3] for line in output.read_text().splitlines()
                  if line.startswith("cwire")}
    assert capacitors == {"a": "2.5000f", "bus_1": "1.0000f", "mid_0_": "12.5000f", "y": "0.4000f"}


def test_port_order_follows_the_option(tmp_path):
    output = tmp_path / "routed.spice"
    assert convert_routed(None, output, ports="y,a,bus").returncode == 0
    assert ".subckt routed_block y a bus_1 bus_0 vdd vss" in output.read_text()


@pytest.mark.parametrize("spef, ports, message", [
    ("tests/cases/missing.spef",     "a,bus,y", "cannot read parasitics"),
    ("tests/cases/garbled.spef",     "a,bus,y", "'12.5fF' is not a number"),
    ("tests/cases/foreign_net.spef", "a,bus,y", "net bus[5] is not in the netlist"),
    ("tests/cases/small.v",          "a,bus,y", "no *D_NET found"),
    ("tests/cases/routed.spef",      "a,y",     "does not name exactly the ports"),
])
def test_routed_refused(tmp_path, spef, ports, message):
    output = tmp_path / "refused.spice"
    result = convert_routed(spef, output, ports)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
