import math
from pathlib import Path

import numpy as np
import pytest

from ridge_sense import model

CASES = Path(__file__).resolve().parent / "cases"


def linear_stack(peak_ua=20.0, vdd=1.8):
    """A stack whose current rises in proportion to RWL and does not depend on RBL."""
    rbl = np.linspace(0.5, vdd, 27)
    rwl = np.linspace(0.0, vdd, 11)
    return rbl, rwl, np.outer(np.ones_like(rbl), rwl / vdd * peak_ua)


# LOG READING
def test_values_are_read_by_name():
    log = (CASES / "model_read.txt").read_text()
    found = model.named_values(log, "read")
    assert found["margin_mv"] == pytest.approx(356.416)
    assert found["clk_sae_ns"] == pytest.approx(0.718718)
    assert model.named_values(log, "timing")["wblb_step"] == pytest.approx(-0.0805896)


def test_a_garbled_line_fails():
    with pytest.raises(model.ModelError, match="garbled"):
        model.named_values((CASES / "model_read_garbled.txt").read_text(), "read")


def test_a_failed_measure_fails():
    with pytest.raises(model.ModelError, match="not finite"):
        model.named_values((CASES / "model_read_failed_measure.txt").read_text(), "read")


def test_missing_lines_fail():
    with pytest.raises(model.ModelError, match="no 'noise' lines"):
        model.named_values((CASES / "model_read.txt").read_text(), "noise")


def test_a_name_given_twice_fails():
    with pytest.raises(model.ModelError, match="twice"):
        model.named_values("read margin_mv 1\nread margin_mv 2\n", "read")


def test_a_table_is_read_whole():
    table = model.load_table(CASES / "model_table.txt", 2)
    assert table.shape == (6, 2)
    assert table[3, 1] == pytest.approx(16.0)


def test_a_table_with_a_gap_fails():
    with pytest.raises(model.ModelError, match="not finite"):
        model.load_table(CASES / "model_table_nan.txt", 2)


def test_a_missing_table_or_wrong_width_fails():
    with pytest.raises(model.ModelError):
        model.load_table(CASES / "model_no_such_table.txt", 2)
    with pytest.raises(model.ModelError, match="3 columns"):
        model.load_table(CASES / "model_table.txt", 3)


# READ-1 SWING
def test_wordline_ramp_through_its_ten_and_ninety_percent_points():
    assert model.wordline_ramp(1.0, 1.8, 1.8) == pytest.approx((0.9, 1.9))
    with pytest.raises(model.ModelError, match="not after"):
        model.wordline_ramp(1.8, 1.0, 1.8)


def test_swing_of_a_known_stack():
    # 20 uA once RWL is up, half of it on average over a 1 ns ramp, 2.5 ns of charge on 100 fF
    rbl, rwl, table = linear_stack()
    assert model.swing_mv(rbl, rwl, table, 100.0, (0.0, 1.0), 3.0, 1.8) == pytest.approx(500.0, rel=2e-3)
    assert model.swing_mv(rbl, rwl, table, 200.0, (0.0, 1.0), 3.0, 1.8) == pytest.approx(250.0, rel=2e-3)


def test_leakage_of_the_other_cells_adds_to_the_swing():
    rbl, rwl, table = linear_stack()
    # 2 uA more over the 3 ns from the start of the ramp is 60 mV on 100 fF
    assert model.swing_mv(rbl, rwl, table, 100.0, (0.0, 1.0), 3.0, 1.8, help_ua=2.0) == pytest.approx(560.0, rel=2e-3)


def test_swing_inputs_that_cannot_be_used_fail():
    rbl, rwl, table = linear_stack()
    with pytest.raises(model.ModelError, match="before the wordline"):
        model.swing_mv(rbl, rwl, table, 100.0, (1.0, 2.0), 0.5, 1.8)
    broken = table.copy()
    broken[3, 4] = math.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.swing_mv(rbl, rwl, broken, 100.0, (0.0, 1.0), 3.0, 1.8)
    with pytest.raises(model.ModelError, match="does not reach"):
        model.swing_mv(rbl[:-3], rwl, table[:-3], 100.0, (0.0, 1.0), 3.0, 1.8)
    with pytest.raises(model.ModelError, match="below the stack table"):
        model.swing_mv(rbl, rwl, table, 10.0, (0.0, 1.0), 3.0, 1.8)


# DETERMINISTIC TERMS
def test_leakage_droop():
    assert model.leakage_drop_mv(0.01, 100.0, 0.5) == pytest.approx(0.05)
    with pytest.raises(model.ModelError, match="wrong way"):
        model.leakage_drop_mv(-0.01, 100.0, 0.5)


def test_write_coupling_keeps_its_sign():
    assert model.coupling_mv(0.4, 0.87, -0.08, 89.5) == pytest.approx(0.4 * 0.79 / 89.5 * 1000)
    assert model.coupling_mv(0.4, 0.0, -1.0, 100.0) == pytest.approx(-4.0)
    with pytest.raises(model.ModelError):
        model.coupling_mv(0.4, None, 0.1, 100.0)


def test_wordline_kick():
    assert model.kick_mv(0.001, 1.8) == pytest.approx(1.8)


def test_mean_margins_of_known_terms():
    assert model.mean_margins((125.0, 125.0), 480.0, 2.0, 1.0, -3.0) == pytest.approx((123.0, 350.0))
    assert model.mean_margins((125.0, 125.0), 480.0, 2.0, 1.0, 3.0) == pytest.approx((123.0, 350.0))
    with pytest.raises(model.ModelError):
        model.mean_margins((125.0, 125.0), "garbage", 2.0, 1.0, 3.0)


def test_each_polarity_takes_its_own_threshold():
    assert model.mean_margins((130.0, 135.0), 480.0, 2.0, 1.0, 0.0) == pytest.approx((131.0, 343.0))


def test_a_single_or_negative_threshold_fails():
    with pytest.raises(model.ModelError, match="read-0 and a read-1"):
        model.mean_margins(125.0, 480.0, 2.0, 1.0, 0.0)
    with pytest.raises(model.ModelError, match="must be positive"):
        model.mean_margins((125.0, -1.0), 480.0, 2.0, 1.0, 0.0)


# OFFSET AND TRIM
def test_trim_step_takes_the_wider_of_the_average_and_the_carry():
    trips = {0: -90.0, 63: 99.0, 31: -0.5, 32: 3.5}
    assert model.trim_step_mv(trips) == pytest.approx(4.0)
    trips[31] = 1.5
    assert model.trim_step_mv(trips) == pytest.approx(3.0)


def test_trim_step_of_a_missing_or_reversed_bank_fails():
    with pytest.raises(model.ModelError, match="code 63"):
        model.trim_step_mv({0: -90.0, 31: -0.5, 32: 3.5})
    with pytest.raises(model.ModelError, match="does not move"):
        model.trim_step_mv({0: 90.0, 63: -99.0, 31: -0.5, 32: 3.5})


def test_search_residual_of_either_sign_and_out_of_range():
    assert model.sar_residual_mv(7.0, 3.0) == pytest.approx(-2.0)
    assert model.sar_residual_mv(-7.0, 3.0) == pytest.approx(-1.0)
    assert model.sar_residual_mv(200.0, 3.0) == pytest.approx(104.0)
    with pytest.raises(model.ModelError):
        model.sar_residual_mv(7.0, 0.0)


def test_offset_bias_is_half_a_step_unless_a_sample_is_beyond_the_span():
    assert model.offset_bias_mv(3.0, [7.0, -7.0]) == pytest.approx(1.5)
    assert model.offset_bias_mv(3.0, [7.0, 200.0]) == pytest.approx(104.0)
    assert model.offset_bias_mv(3.0, [200.0, 7.0]) == pytest.approx(104.0)
    with pytest.raises(model.ModelError, match="no untrimmed"):
        model.offset_bias_mv(3.0, [])


def test_quantisation_and_offset_spread():
    assert model.quantisation_sigma_mv(math.sqrt(12)) == pytest.approx(1.0)
    assert model.offset_sigma_mv([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(model.ModelError, match="two"):
        model.offset_sigma_mv([1.0])


# RANDOM TERMS
def test_stack_spread():
    assert model.stack_spread([90.0, 110.0]) == pytest.approx(math.sqrt(200) / 100)
    with pytest.raises(model.ModelError, match="two"):
        model.stack_spread([100.0])
    with pytest.raises(model.ModelError):
        model.stack_spread([100.0, "nan"])


def test_white_noise_over_a_known_window():
    # sigma^2 = S^2 / (2T) for white noise, 10 nV/rtHz over 0.1 ns is 0.707 mV
    frequency = np.linspace(0.0, 1e12, 2_000_001)
    density = np.full_like(frequency, 10e-9)
    assert model.latch_noise_mv(frequency, density, 0.1) == pytest.approx(0.7071, rel=0.01)
    assert model.latch_noise_mv(frequency, 2 * density, 0.1) == pytest.approx(1.4142, rel=0.01)


def test_a_noise_table_that_cannot_be_used_fails():
    with pytest.raises(model.ModelError, match="do not rise"):
        model.latch_noise_mv([2.0, 1.0], [1e-9, 1e-9], 0.1)
    with pytest.raises(model.ModelError, match="negative"):
        model.latch_noise_mv([1.0, 2.0], [1e-9, -1e-9], 0.1)


def test_sampled_noise_of_both_inputs():
    assert model.sampled_noise_mv(100.0, 27.0) == pytest.approx(0.2879, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.sampled_noise_mv(0.0, 27.0)


def test_read_sigmas_put_the_stack_on_read_one_only():
    assert model.read_sigmas(400.0, 0.1, 3.0, 4.0) == pytest.approx((5.0, math.sqrt(1625.0)))


# FIGURES
def test_guarded_margins():
    assert model.guarded_margins((100.0, 200.0), 2.0, (1.0, 10.0)) == pytest.approx((95.0, 168.0))
    with pytest.raises(model.ModelError):
        model.guarded_margins((100.0, 200.0), 2.0, (1.0, 0.0))


def test_bit_error_rate_sums_both_tails_either_way_round():
    assert model.bit_error_rate((7.0, 1000.0), 1.0, (1.0, 1.0)) == pytest.approx(9.866e-10, rel=1e-3)
    assert model.bit_error_rate((1000.0, 7.0), 1.0, (1.0, 1.0)) == pytest.approx(9.866e-10, rel=1e-3)
    assert model.bit_error_rate((4.0, 5.0), 1.0, (1.0, 1.0)) == pytest.approx(1.3499e-3 + 3.167e-5, rel=1e-3)
    with pytest.raises(ValueError):
        model.bit_error_rate((7.0,), 1.0, (1.0, 1.0))


def test_agreement_takes_the_worse_polarity_either_way_round():
    assert model.agreement_pct((110.0, 300.0), (100.0, 310.0)) == pytest.approx(10.0)
    assert model.agreement_pct((300.0, 110.0), (310.0, 100.0)) == pytest.approx(10.0)
    assert model.agreement_pct((90.0, 310.0), (100.0, 310.0)) == pytest.approx(10.0)


def test_agreement_with_no_transistor_margin_fails():
    with pytest.raises(model.ModelError, match="positive"):
        model.agreement_pct((110.0, 300.0), (0.0, 310.0))
    with pytest.raises(ValueError):
        model.agreement_pct((110.0, 300.0), (100.0,))
