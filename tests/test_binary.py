"""Tests of the binary sources' DNL"""

import numpy as np
import pytest
from post_scripts import printed_figures, run_post

from dac8 import MeasureError
from dac8.binary import binary_dnl

from conftest import ROOT

LSB = 3.922e-3
ZERO = -0.5315
POST = ROOT / "scripts" / "post_binary.py"


def words(bit_weights=(1, 2, 4, 8)):
    """Output at each binary word from the weight of each bit in LSB."""
    return np.array([ZERO + LSB * sum(weight for bit, weight in enumerate(bit_weights) if word >> bit & 1)
                     for word in range(16)])


def cells(steps=None):
    steps = np.full(16, 16 * LSB) if steps is None else np.asarray(steps)
    return ZERO + steps


def test_exact_sources_read_zero():
    result = binary_dnl(words(), cells())
    assert result.lsb == pytest.approx(LSB, rel=1e-9)
    assert abs(result.worst) < 1e-9


def test_eight_lsb_source_with_seven_units():
    # word 7 and word 8 then give the same output, and word 15 falls 1 LSB short of a cell
    result = binary_dnl(words((1, 2, 4, 7)), cells())
    assert result.word_dnl[7] == pytest.approx(-1.0)
    assert np.allclose(result.carry_dnl, 1.0)
    assert abs(result.worst) == pytest.approx(1.0)


def test_doubled_binary_sources_read_plus_one():
    result = binary_dnl(words((2, 4, 8, 16)), cells())
    assert np.allclose(result.word_dnl[[0, 2, 4, 6, 8]], 1.0)


def test_carry_into_a_low_cell():
    steps = np.full(16, 16 * LSB)
    steps[3] -= 0.3 * LSB
    result = binary_dnl(words(), cells(steps))
    mean_lsb = steps.mean() / 16
    assert result.lsb == pytest.approx(mean_lsb)
    assert result.carry_dnl[3] == pytest.approx((steps[3] - 15 * LSB) / mean_lsb - 1)
    assert result.where == "word 15 to unary cell 3"


@pytest.mark.parametrize("first, second", [(0.2, -0.3), (-0.3, 0.2)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second):
    steps = np.full(16, 16 * LSB)
    steps[2] += first * LSB
    steps[9] += second * LSB
    steps -= (first + second) * LSB / 16
    result = binary_dnl(words(), cells(steps))
    expected = 9 if abs(second) > abs(first) else 2
    assert result.where == f"word 15 to unary cell {expected}"
    assert result.worst == pytest.approx(result.carry_dnl[expected])
    assert abs(result.worst) == pytest.approx(0.3, abs=0.02)


def test_swapped_outputs_fail():
    with pytest.raises(MeasureError, match="not up"):
        binary_dnl(words(), ZERO - (cells() - ZERO))


def test_wrong_word_count_fails():
    with pytest.raises(MeasureError, match="15 binary words"):
        binary_dnl(words()[:15], cells())


def test_garbled_level_fails():
    levels = words()
    levels[4] = np.nan
    with pytest.raises(MeasureError, match="words"):
        binary_dnl(levels, cells())


def write_sweep(path, scale_name, values):
    """Write a DC sweep as ngspice's wrdata does, the swept source first."""
    lines = ["".join(f" {name:<15}" for name in (scale_name, "v(outp)-v(outn)"))]
    lines += [f" {index:.8e}  {value:.8e} " for index, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")


def test_post_script_reads_a_bench_folder(tmp_path):
    write_sweep(tmp_path / "binary_words.txt", "v-sweep", words((1, 2, 4.2, 8)))
    write_sweep(tmp_path / "binary_cells.txt", "v-sweep", cells())
    run = run_post(POST, tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert figures["dnl_lsb"] == pytest.approx(0.2, abs=1e-4)
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-6)


def test_post_script_fails_on_a_missing_sweep(tmp_path):
    write_sweep(tmp_path / "binary_words.txt", "v-sweep", words())
    run = run_post(POST, tmp_path)
    assert run.returncode != 0
    assert "binary_cells.txt" in run.stderr


def test_post_script_fails_on_a_short_sweep(tmp_path):
    write_sweep(tmp_path / "binary_words.txt", "v-sweep", words()[:12])
    write_sweep(tmp_path / "binary_cells.txt", "v-sweep", cells())
    run = run_post(POST, tmp_path)
    assert run.returncode != 0
    assert "not 0 to 15" in run.stderr
