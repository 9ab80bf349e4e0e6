import subprocess
from pathlib import Path

import pytest

from rovsar.checks import convert

ROOT = Path(__file__).resolve().parents[1]
CODE_TOLERANCE_LSB = 1              # against the behavioural loop at the run's own attenuation
HAND_TOLERANCE_PCT = 2.0            # first difference against the input, attenuation against the hand sum


@pytest.fixture(scope="module")
def figures():
    """The convert bench on the built sar10 schematic at tt, through signoff."""
    result = subprocess.run(["signoff", "sim", "signoff/sar10.toml", "convert", "--schematic", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff sim failed:\n{result.stdout}\n{result.stderr}"
    return convert.signoff_figures(result.stdout, "convert", "tt")


def test_every_input_has_a_code(figures):
    names = ["end_16", "end_1007"] + [f"{side}_{code}" for code in convert.TRANSITIONS
                                      for side in ("at", "below", "above")]
    for name in names:
        assert f"code_{name}" in figures and f"expected_{name}" in figures


def test_codes_against_the_behavioural_loop(figures, miss):
    error = figures["code_error_max_lsb"]
    miss("convert_codes", error <= CODE_TOLERANCE_LSB, f"{error:.0f} LSB")


def test_first_difference_is_the_input(figures, miss):
    error = figures["first_difference_error_pct"]
    miss("convert_first_difference", error <= HAND_TOLERANCE_PCT, f"{error:.2f}%")


def test_msb_step_against_the_hand_attenuation(figures, miss):
    error = figures["attenuation_error_pct"]
    miss("convert_attenuation", error <= HAND_TOLERANCE_PCT, f"{error:.2f}%")


def test_codes_straddle_the_carries(figures):
    for code in convert.TRANSITIONS:
        assert figures[f"expected_below_{code}"] == code - 1
        assert figures[f"expected_above_{code}"] == code
