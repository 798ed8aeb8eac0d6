# ---------------------------------------------------------------------------
# test_strip_specify.py    Tests of the specify-block stripper
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from strip_specify import StripError, strip_specify  # noqa: E402

TOOL = Path(__file__).resolve().parents[1] / "tools" / "strip_specify.py"

CELL = """module buffer (X, A);
	output X;
	input A;
	buf (X, A);
	specify
		(A => X) = (0.0, 0.0);
	endspecify
endmodule
"""


def test_block_removed_and_logic_kept():
    text, blocks = strip_specify(CELL)
    assert blocks == 1
    assert "specify" not in text
    assert "buf (X, A);" in text
    assert text.count("\n") == CELL.count("\n") - 3


def test_two_cells_counted():
    text, blocks = strip_specify(CELL + CELL.replace("buffer", "buffer_2"))
    assert blocks == 2
    assert "module buffer_2" in text


def test_unclosed_block_fails():
    with pytest.raises(StripError, match="never closed"):
        strip_specify(CELL.replace("\tendspecify\n", ""))


def test_stray_endspecify_fails():
    with pytest.raises(StripError, match="without specify"):
        strip_specify(CELL.replace("\tspecify\n", ""))


def test_missing_model_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(TOOL), str(tmp_path / "absent.v"), "-o", str(tmp_path / "out.v")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a file" in result.stderr
    assert not (tmp_path / "out.v").exists()


FLOP = """module flop (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;
	dff_model (Q, notifier, delayed_CLK, delayed_D);
	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
"""


def test_delayed_pins_assigned_once():
    text, blocks = strip_specify(FLOP)
    assert blocks == 1
    assert text.count("assign delayed_CLK = CLK;") == 1
    assert text.count("assign delayed_D = D;") == 1
    assert "$setuphold" not in text


def test_undriven_delayed_wire_fails():
    lone = FLOP.replace("wire delayed_D, delayed_CLK;", "wire delayed_D, delayed_CLK, delayed_R;")
    lone = lone.replace("dff_model (Q, notifier, delayed_CLK, delayed_D);",
                        "dff_model (Q, notifier, delayed_CLK, delayed_D, delayed_R);")
    with pytest.raises(StripError, match="delayed_R undriven"):
        strip_specify(lone)


def test_delayed_wire_on_two_pins_fails():
    crossed = FLOP.replace("(posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D)",
                           "(posedge CLK, negedge E, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D)")
    with pytest.raises(StripError, match="follows both D and E"):
        strip_specify(crossed)


def test_garbled_timing_check_fails():
    garbled = FLOP.replace("notifier,,, delayed_CLK, delayed_D);\n\t\t$setuphold (posedge CLK, negedge",
                           "notifier, delayed_CLK);\n\t\t$setuphold (posedge CLK, negedge", 1)
    with pytest.raises(StripError, match="expected 9"):
        strip_specify(garbled)
