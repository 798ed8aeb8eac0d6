# =============================================================================
# test_supply_current.py   Known answers for the macro supply measurement
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

FAST_CORNER = [
    f".lib {MODELS}/cornerMOSlv.lib mos_ff",
    f".lib {MODELS}/cornerMOShv.lib mos_ff",
    f".lib {MODELS}/cornerRES.lib res_bcs",
    f".lib {MODELS}/cornerCAP.lib cap_bcs",
    f".include {CELLS}",
    ".temp 85",
    ".param vdd=1.32 vref=0.8",
]


def spiceinit():
    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def macro_replaced(deck, replacement):
    """The bench with its macro instance, includes and macro probes replaced.

    Initial conditions on nodes inside the macro are dropped, and the probes
    of VVDD read vdd, so that every measure of the bench still runs.
    """
    kept, skipping = [], False
    for line in deck.splitlines():
        if skipping:
            if line.startswith("+"):
                continue
            skipping = False
        if line.startswith("xdut "):
            kept.append(replacement)
            skipping = True
            continue
        if line.startswith(".include $ROOT"):
            continue
        if line.startswith((".ic ", ".nodeset ")):
            keyword, *terms = line.split()
            terms = [term for term in terms if not term.startswith("v(xdut.")]
            if terms:
                kept.append(" ".join([keyword] + terms))
            continue
        kept.append(line.replace("v(xdut.vvdd)", "v(vdd)"))
    text = "\n".join(kept)
    title, rest = text.split("\n", 1)
    return title + "\n" + "\n".join(FAST_CORNER) + "\n" + rest + "\n"


def run_deck(tmp_path, text):
    (tmp_path / ".spiceinit").write_text(spiceinit())
    (tmp_path / "bench.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", output, flags=re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


@pytest.fixture(scope="module")
def sleep_deck():
    return (ROOT / "benches" / "sleep.sp").read_text()


# outputs held low, as the sleeping macro holds them, from no supply of their own
HELD_LOW = "\n".join(f"rhold_{name} {name} 0 1meg"
                     for name in ["ready"] + [f"match{word}" for word in range(16)])


def test_one_megohm_reads_its_current(tmp_path, sleep_deck):
    deck = macro_replaced(sleep_deck, "rdut vdd 0 1meg\n" + HELD_LOW)
    code, output = run_deck(tmp_path, deck)
    assert code == 0, output[-2000:]
    assert figure(output, "idd_ua") == pytest.approx(1.32, rel=0.005)


def test_missing_macro_supply_fails(tmp_path, sleep_deck):
    deck = macro_replaced(sleep_deck, "rdut vdd 0 1meg\n" + HELD_LOW)
    deck = deck.replace("vmacro vdd 0 {vdd}", "")
    code, output = run_deck(tmp_path, deck)
    assert code != 0 or not re.search(r"^idd_ua = [-+0-9.]", output, flags=re.M)
