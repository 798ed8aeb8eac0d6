# ---------------------------------------------------------------------------
# test_logic_bench.py    Tests of the Icarus runner and the logic reference
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "icarus_bench.py"

sys.path.insert(0, str(ROOT / "tools"))
from icarus_bench import BenchError, read_results  # noqa: E402


# ---------------------------------------------------------------------------
# Reading the bench output
# ---------------------------------------------------------------------------

FINISHED = """check: one failed
RESULT failures = 2
RESULT checks = 40
END logic_bench
"""


def test_figures_read_in_order():
    assert read_results(FINISHED, "logic_bench", ["checks", "failures"]) == [("checks", 40), ("failures", 2)]


def test_missing_end_fails():
    with pytest.raises(BenchError, match="stopped before its end"):
        read_results(FINISHED.replace("END logic_bench\n", ""), "logic_bench", ["failures", "checks"])


def test_end_of_another_bench_fails():
    with pytest.raises(BenchError, match="ends another bench"):
        read_results(FINISHED, "reset_test", ["failures", "checks"])


def test_garbled_result_fails():
    with pytest.raises(BenchError, match="cannot read"):
        read_results(FINISHED.replace("failures = 2", "failures = x"), "logic_bench", ["failures", "checks"])


def test_result_after_end_fails():
    with pytest.raises(BenchError, match="after the END"):
        read_results(FINISHED + "RESULT failures = 0\n", "logic_bench", ["failures", "checks"])


def test_missing_and_repeated_figures_fail():
    with pytest.raises(BenchError, match="not printed: failures"):
        read_results(FINISHED.replace("RESULT failures = 2\n", ""), "logic_bench", ["failures", "checks"])
    with pytest.raises(BenchError, match="printed twice"):
        read_results("RESULT failures = 0\n" + FINISHED, "logic_bench", ["failures", "checks"])


def test_no_checks_run_fails():
    with pytest.raises(BenchError, match="no checks ran"):
        read_results(FINISHED.replace("checks = 40", "checks = 0"), "logic_bench",
                     ["failures", "checks"], nonzero=["checks"])


def test_fatal_line_fails():
    with pytest.raises(BenchError, match="FATAL"):
        read_results("FATAL: bench.sv:9: stop\n" + FINISHED, "logic_bench", ["failures", "checks"])


# ---------------------------------------------------------------------------
# Whole runs in Icarus
# ---------------------------------------------------------------------------

def run_bench(tmp_path, source, top, *options):
    return subprocess.run(
        [sys.executable, str(TOOL), "case", str(source), "--top", top,
         "--figure", "failures", "--figure", "checks", "--nonzero", "checks", *options],
        capture_output=True, text=True, cwd=tmp_path, env={"PATH": "/usr/bin:/bin:/usr/local/bin",
                                                            "SIGNOFF_DIR": str(tmp_path / "run")})


def test_complete_bench_prints_its_figures(tmp_path):
    result = run_bench(tmp_path, CASES / "bench_complete.sv", "bench_complete")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 1", "checks = 3"]


def test_compile_error_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "bench_compile_error.sv", "bench_compile_error")
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr
    assert "failures" not in result.stdout


def test_bench_stopping_early_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "bench_stops_early.sv", "bench_stops_early")
    assert result.returncode != 0
    assert "stopped before its end" in result.stderr
    assert result.stdout == ""


def test_missing_source_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "absent.sv", "absent")
    assert result.returncode != 0
    assert "not a file" in result.stderr


def test_missing_include_folder_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "bench_complete.sv", "bench_complete", "--include", "absent")
    assert result.returncode != 0
    assert "not a folder" in result.stderr


# ---------------------------------------------------------------------------
# Reference of the logic bench
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    image = tmp_path_factory.mktemp("probe") / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "logic_reference_probe",
                    str(ROOT / "benches" / "logic_reference.sv"), str(CASES / "logic_reference_probe.sv")],
                   check=True, capture_output=True, text=True)

    def run(**plusargs):
        arguments = [f"+{name}={value}" for name, value in plusargs.items()]
        result = subprocess.run(["vvp", "-n", str(image)] + arguments, check=True, capture_output=True, text=True)
        return [line for line in result.stdout.splitlines() if not line.startswith(("VCD", "/"))]

    return run


def match_of(probe, value, care, key, mask, address):
    lines = probe(value=f"{value:04x}", care=f"{care:04x}", key=f"{key:04x}", mask=f"{mask:04x}",
                  address=address)
    assert len(lines) == 1 and lines[0].startswith("match ")
    return int(lines[0].split()[1], 16)


@pytest.mark.parametrize("address", [0, 5, 15])
def test_exact_key_matches_its_entry_only(probe, address):
    assert match_of(probe, 0x00FF, 0xFFFF, 0x00FF, 0x0000, address) == 1 << address


def test_masked_and_dont_care_bits_never_mismatch(probe):
    # bits 4 to 7 are stored don't-cares and bit 0 is masked in the key
    assert match_of(probe, 0x1234, 0xFF0F, 0x12C5, 0x0001, 5) == 1 << 5


def test_cared_unmasked_bit_mismatches(probe):
    assert match_of(probe, 0x1234, 0xFFFF, 0x1235, 0x0000, 5) == 0
    # a don't-care on bit 0 does not hide the mismatch on bit 1
    assert match_of(probe, 0x1234, 0xFFFE, 0x1236, 0x0000, 5) == 0
    # a mask on bit 0 does not hide it either
    assert match_of(probe, 0x1234, 0xFFFF, 0x1236, 0x0001, 5) == 0


def test_full_mask_and_empty_care_match_everything(probe):
    assert match_of(probe, 0x1234, 0xFFFF, 0x0000, 0xFFFF, 5) == 0xFFFF
    assert match_of(probe, 0x1234, 0x0000, 0xEDCB, 0x0000, 5) == 0xFFFF


def control_of(probe, sleep, se, we):
    lines = probe(sleep=sleep, se=se, we=we)
    assert len(lines) == len(sleep)
    rows = [line.split() for line in lines]
    return ("".join(row[3] for row in rows), "".join(row[5] for row in rows), "".join(row[7] for row in rows))


def test_wake_wait_and_refusal(probe):
    ready, search, write = control_of(probe, "11000100", "11111111", "00000011")
    assert ready == "00011001"
    assert search == "00001000"
    assert write == "00000000"


def test_write_wins_over_search(probe):
    ready, search, write = control_of(probe, "0000", "1111", "0001")
    assert ready == "0111"
    assert search == "0010"
    assert write == "0001"


def test_one_cycle_sleep_pulse(probe):
    ready, search, write = control_of(probe, "0001000", "1111111", "0000000")
    assert ready == "0110011"
    assert search == "0010001"
