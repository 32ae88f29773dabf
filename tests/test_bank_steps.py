import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def run_bench(tmp_path, bank, steps):
    """The bank bench on an ideal bank with the given steps per unit in fF; its printed figures."""
    stand_in = (ROOT / "tests" / "cases" / f"bank_{bank}_ideal.spice").read_text()
    for bit, step in enumerate(steps):
        stand_in, count = re.subn(rf"\bstep{bit}=\S+", f"step{bit}={step}f", stand_in, count=1)
        assert count == 1
    title, body = (ROOT / "benches" / f"bank_{bank}.spice").read_text().split("\n", 1)
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join([title, stand_in, body]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def spread(steps):
    return (max(steps) - min(steps)) / (sum(steps) / len(steps)) * 100


@pytest.mark.parametrize("steps", [[10, 10, 10, 10, 11], [11, 10, 10, 10, 10], [10, 10, 12, 10, 10]])
def test_coarse_steps_per_unit_and_spread(tmp_path, steps):
    figures = run_bench(tmp_path, "coarse", steps)
    for bit, step in enumerate(steps):
        assert figures[f"step_on_ff_bit{bit}"] == pytest.approx(step, rel=1e-3)
        assert figures[f"step_off_ff_bit{bit}"] == pytest.approx(step, rel=1e-3)
    assert figures["step_spread_pct"] == pytest.approx(spread(steps), rel=1e-3)


@pytest.mark.parametrize("steps", [[5, 6, 6, 6, 6, 6], [6, 6, 6, 6, 6, 5]])
def test_fine_smallest_bit_sets_the_spread_in_either_place(tmp_path, steps):
    figures = run_bench(tmp_path, "fine", steps)
    assert figures["step_on_ff_bit0"] == pytest.approx(steps[0], rel=1e-3)
    assert figures["step_off_ff_bit5"] == pytest.approx(steps[5], rel=1e-3)
    assert figures["step_spread_pct"] == pytest.approx(100 / (35 / 6), rel=1e-3)


def test_a_bank_that_never_switches_gives_no_spread(tmp_path):
    figures = run_bench(tmp_path, "fine", [0, 0, 0, 0, 0, 0])
    assert "step_spread_pct" not in figures
