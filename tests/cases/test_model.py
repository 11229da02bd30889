"""Known answers of the real-number model (model/) with gs_logic, run in Icarus."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import model_run  # noqa: E402
from model_run import ModelError  # noqa: E402

IDEAL = {
    "cs_a": 0.5e-12, "cf_a": 0.5e-12, "cs_b": 0.5e-12, "cf_b": 0.5e-12, "cp_in": 0.0,
    "a0": 1e15, "tau_s": 1e-15, "slew_vps": 1e15, "t_dac_s": 0.0, "vos_v": 0.0,
    "cmp_hi_v": 0.125, "cmp_lo_v": -0.125, "cmp_zero_v": 0.0, "track_t0_s": 0.0, "track_t1_s": 0.0, "track_t2_s": 0.0,
    "ron_in": 0.0, "temp_k": 0.0, "vn_amp_v": 0.0, "c_ref": 5.7e-12, "r_ref": 0.0,
}


def params(tmp_path, **changes):
    values = dict(IDEAL, **changes)
    path = tmp_path / "model.params"
    path.write_text("# ideal devices\n" + "".join("%s %r\n" % item for item in values.items()))
    return str(path)


def test_known_answers_ideal(tmp_path):
    assert model_run.run_levels([0.3, -0.0001], params(tmp_path)) == [819, 511]


def test_known_answers_both_clkf_orders(tmp_path):
    for skew in (-1.0, 1.0):
        assert model_run.run_levels([0.3, -0.0001], params(tmp_path), skew_ns=skew) == [819, 511]


def test_full_scale_and_over_range_clip(tmp_path):
    assert model_run.run_levels([0.6, -0.6, 0.499, -0.499], params(tmp_path)) == [1023, 0, 1022, 1]


def test_gain_error_of_set_a(tmp_path):
    """cf_a = 0.55 pF: set A (odd steps) gains 1.05/0.55 and subtracts 0.5/0.55 VREF.

    +0.3 V: V2 = 1.9091*0.3 - 0.4545 = 0.1182 (D2 = 0), V3 = 0.2364 (D3 = +1), V4 = -0.0033,
    then D4..D9 = 0 while the residue grows to V10 = -0.1840 (D10 = -1):
    N = 1024 + 512 + 128 - 1 = 1663, code 831 against the ideal 819.
    """
    assert model_run.run_levels([0.3], params(tmp_path, cf_a=0.55e-12)) == [831]
    # set B alone, cf_b = 0.55 pF: V2 = 0.1 (D2 = 0), V3 = 0.1909 (D3 = +1), V4 = -0.1182 (D4 = 0),
    # V5 = -0.2256 (D5 = -1), V6 = 0.0488, V7 = 0.0931, V8 = 0.1862 (D8 = +1), V9 = -0.0991 (D9 = 0),
    # V10 = -0.1982: N = 1024 + 512 + 128 - 32 + 4 - 1 = 1635, code 817
    assert model_run.run_levels([0.3], params(tmp_path, cf_b=0.55e-12)) == [817]


def test_offset_cancels_through_the_polarity_reversal(tmp_path):
    # 1 mV input-referred gives 2 mV at every step output; with one polarity -0.1 mV would read
    # as +1.9 mV (513), with the reversal after step 1 it moves the input by 4 uV only
    assert model_run.run_levels([-0.0001, 0.0019], params(tmp_path, vos_v=1e-3)) == [511, 513]


def test_comparator_offsets_absorbed(tmp_path):
    levels = [0.3, -0.0001, 0.126, -0.124, 0.4]
    ideal = model_run.run_levels(levels, params(tmp_path))
    shifted = model_run.run_levels(levels, params(tmp_path, cmp_hi_v=0.175, cmp_lo_v=-0.165))
    assert ideal == shifted == [819, 511, 641, 385, 921]


def test_final_decision_on_its_own_comparator(tmp_path):
    """-0.1 mV leaves V10 = -51.2 mV, which the comparators see as +51.2 mV (the residue is reversed from
    step 3 on): D10 = -1 (code 511) while the final comparator trips below it, D10 = +1 (512) above it. The
    upper comparator's offset no longer moves D10."""
    assert model_run.run_levels([-0.0001], params(tmp_path, cmp_zero_v=0.050)) == [511]
    assert model_run.run_levels([-0.0001], params(tmp_path, cmp_zero_v=0.053)) == [512]
    assert model_run.run_levels([-0.0001], params(tmp_path, cmp_zero_v=-0.053)) == [511]
    assert model_run.run_levels([-0.0001], params(tmp_path, cmp_hi_v=0.185)) == [511]


def test_final_comparator_outside_the_other_two_fails(tmp_path):
    with pytest.raises(ModelError):
        model_run.run_levels([0.3], params(tmp_path, cmp_zero_v=0.13))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text("cs_a 0.5p\n")
    with pytest.raises(ModelError):
        model_run.run_levels([0.3], str(path))
    path.write_text("cs_a\n")
    with pytest.raises(ModelError):
        model_run.run_levels([0.3], str(path))


def test_unknown_parameter_fails(tmp_path):
    path = tmp_path / "unknown.params"
    path.write_text("cs_a 5e-13\ncs_c 5e-13\n")
    with pytest.raises(ModelError):
        model_run.run_levels([0.3], str(path))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model_run.run_levels([0.3], str(tmp_path / "absent.params"))


def test_code_lines_read_strictly():
    assert model_run.parse_codes("code 1 511 -0.0001\ncode 0 819 0.3\n", 2) == ([819, 511], [0.3, -0.0001])
    with pytest.raises(ModelError):
        model_run.parse_codes("code 0 819 0.3\n", 2)
    with pytest.raises(ModelError):
        model_run.parse_codes("code 0 x 0.3\ncode 1 511 0\n", 2)
    with pytest.raises(ModelError):
        model_run.parse_codes("code 0 819 0.3\ncode 0 819 0.3\n", 1)
