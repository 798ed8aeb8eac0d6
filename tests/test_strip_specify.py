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
	ihp_dff (Q, notifier, delayed_CLK, delayed_D);
	specify
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
"""


def test_delayed_nets_tied_to_their_pins():
    text, blocks = strip_specify(FLOP)
    assert blocks == 1
    assert "\tassign delayed_D = D;\n" in text
    assert "\tassign delayed_CLK = CLK;\n" in text
    assert "assign delayed_Q" not in text
