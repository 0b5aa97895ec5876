# ==============================================================================
#  test_model.py   access and failure model, and its bench's parsing
# ==============================================================================

import math

import numpy as np
import pytest

from veecap import model, model_bench, model_decks

SUPPLIES = model.SUPPLIES


def blocks(**changes):
    """Block figures of a plain corner, flat in supply unless changed."""
    figures = {
        "cell_current": [40e-6, 50e-6, 60e-6],
        "rbl_current": [400e-6, 500e-6, 600e-6],
        "bl_capacitance": [40e-15] * 3,
        "rbl_capacitance": [100e-15] * 3,
        "control_delay": [800e-12] * 3,
        "decode_delay": [600e-12] * 3,
        "skew": [0.0] * 3,
        "trip_fast": [100e-12] * 3,
        "trip_margin": [400e-12] * 3,
        "output_delay": [400e-12] * 3,
        "write_pulse": [2000e-12] * 3,
        "offset_mean": [0.0] * 3,
        "offset_sigma": [10e-3] * 3,
        "snm_mean": [150e-3] * 3,
        "snm_sigma": [20e-3] * 3,
        "flip_mean": [800e-12] * 3,
        "flip_sigma": [100e-12] * 3,
        "qcrit": [20e-15, 22e-15, 24e-15],
    }
    figures.update(changes)
    return figures


# ------------------------------------------------------------------------------
#  Equations with known answers
# ------------------------------------------------------------------------------

def test_discharge_time_of_known_current_and_capacitance():
    # 20 fF through 0.6 V at 40 uA takes 300 ps
    assert model.discharge_time(20e-15, 0.6, 40e-6) == pytest.approx(300e-12, rel=1e-9)


def test_split_and_capacitance_invert_each_other():
    assert model.split(50e-6, 200e-12, 50e-15) == pytest.approx(0.2, rel=1e-9)
    assert model.capacitance(50e-6, 200e-12, 0.2) == pytest.approx(50e-15, rel=1e-9)


def test_gaussian_tail_known_values():
    # P(X < 0) for a mean 3 sigma above zero is 1.35e-3
    assert model.tail(3.0, 1.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.tail(0.0, 1.0) == pytest.approx(0.5)
    assert model.tail(-3.0, 1.0) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_split_failure_takes_the_sign_the_offset_leans_to():
    positive = model.split_failure(0.1, 0.02, 0.01)
    negative = model.split_failure(0.1, -0.02, 0.01)
    assert positive == negative == pytest.approx(model.tail(0.08, 0.01))
    assert model.split_failure(0.1, 0.02, 0.01) > model.split_failure(0.1, 0.0, 0.01)


def test_write_failure_grows_as_the_pulse_shrinks():
    assert model.write_failure(1e-9, 0.8e-9, 0.1e-9) == pytest.approx(model.tail(2.0, 1.0))
    assert model.write_failure(0.6e-9, 0.8e-9, 0.1e-9) == pytest.approx(1 - model.tail(2.0, 1.0))


def test_either_of_two_failures():
    assert model.either(0.1, 0.2) == pytest.approx(0.28)
    assert model.either(0.2, 0.1) == pytest.approx(0.28)


# ------------------------------------------------------------------------------
#  The model as a whole
# ------------------------------------------------------------------------------

def test_access_is_the_sum_of_its_stages():
    fitted = model.Model(blocks())
    # replica: 100 fF through 0.6 V at 500 uA is 120 ps, plus 100 ps of trip gates
    stages = fitted.stages(1.2)
    assert stages["develop"] == pytest.approx(220e-12, rel=1e-6)
    assert fitted.access(1.2) == pytest.approx(800e-12 + 600e-12 + 220e-12 + 400e-12, rel=1e-6)


def test_margin_mode_is_slower_by_its_tap():
    fitted = model.Model(blocks())
    assert fitted.access(1.2, 1) - fitted.access(1.2, 0) == pytest.approx(300e-12, rel=1e-6)


def test_split_from_cell_current_and_development():
    fitted = model.Model(blocks())
    # 50 uA for 220 ps into 40 fF
    assert fitted.split(1.2) == pytest.approx(50e-6 * 220e-12 / 40e-15, rel=1e-6)


def test_fit_passes_through_the_three_supplies():
    fitted = model.Model(blocks(control_delay=[1000e-12, 800e-12, 700e-12]))
    for supply, value in zip(SUPPLIES, [1000e-12, 800e-12, 700e-12]):
        assert fitted.at("control_delay", supply) == pytest.approx(value, rel=1e-9)


def test_read_failure_counts_snm_and_split():
    weak = model.Model(blocks(snm_mean=[20e-3] * 3))
    strong = model.Model(blocks())
    assert weak.read_failure(1.2) > strong.read_failure(1.2)
    assert weak.read_failure(1.2) == pytest.approx(model.tail(20e-3, 20e-3), rel=1e-3)


def test_access_error_sign_and_size():
    assert model.access_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.access_error_pct(1.8, 2.0) == pytest.approx(-10.0)


# ------------------------------------------------------------------------------
#  Bad block figures
# ------------------------------------------------------------------------------

def test_missing_block_figure_fails():
    figures = blocks()
    del figures["cell_current"]
    with pytest.raises(model.ModelError):
        model.Model(figures)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "garbled", None])
def test_garbled_block_figure_fails(value):
    with pytest.raises(model.ModelError):
        model.Model(blocks(cell_current=[40e-6, value, 60e-6]))


@pytest.mark.parametrize("name", ["offset_sigma", "snm_sigma", "flip_sigma"])
@pytest.mark.parametrize("value", [0.0, -1e-3, float("nan")])
def test_zero_or_non_finite_sigma_fails(name, value):
    with pytest.raises(model.ModelError):
        model.Model(blocks(**{name: [1e-3, value, 1e-3]}))


def test_wrong_number_of_supplies_fails():
    with pytest.raises(model.ModelError):
        model.Model(blocks(cell_current=[40e-6, 50e-6]))


def test_identical_samples_fail():
    with pytest.raises(model.ModelError):
        model.sample_statistics("offset", [0.01] * 20)


def test_too_few_samples_fail():
    with pytest.raises(model.ModelError):
        model.sample_statistics("offset", [0.01, 0.02])


def test_sample_statistics_known_answer():
    mean, sigma = model.sample_statistics("snm", [1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(2.5))


# ------------------------------------------------------------------------------
#  The bench's parsing and deck headers
# ------------------------------------------------------------------------------

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1 reltol=1e-3 method=gear rshunt=1e12
.param vdd=1.2
"""


def test_mismatch_header_swaps_every_mos_section_and_the_seed():
    text = model_decks.mismatch_header(HEADER, 77)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "res_typ_mismatch" not in text
    assert "seed=1 " not in text and "seed=77" in text


def test_mismatch_header_without_mos_section_fails():
    with pytest.raises(model_decks.DeckError):
        model_decks.mismatch_header(".lib /kit/models/cornerRES.lib res_typ\n", 5)


def test_parse_figures_reads_print_lines():
    found = model_bench.parse_figures("v1p20_cell_ua = 5.07e+01\nnoise line\nx = garbled\n")
    assert found == {"v1p20_cell_ua": 50.7}


def test_missing_deck_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.per_supply({"v1p08_cell_ua": 1.0, "v1p20_cell_ua": 2.0}, "current", "cell_ua")


def test_non_finite_deck_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.take({"v1p08_cell_ua": float("nan")}, "current", "v1p08_cell_ua")


def test_snm_columns_must_match_the_samples(tmp_path):
    path = tmp_path / "snm_q_v1p20.txt"
    np.savetxt(path, np.zeros((20, 3)), header="v-sweep a b", comments="")
    model_bench.read_columns(path, 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(path, 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(tmp_path / "absent.txt", 2)


# ------------------------------------------------------------------------------
#  Far tails
# ------------------------------------------------------------------------------

def test_log10_tail_matches_the_tail_where_both_are_exact():
    assert model.log10_tail(3.0, 1.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)


def test_log10_tail_far_beyond_double_range():
    # log10 P(Z > 40) is -349.4, where P itself is below the smallest double
    assert model.log10_tail(40.0, 1.0) == pytest.approx(-349.45, abs=0.05)


def test_log10_either_in_both_orders():
    assert model.log10_either(-3.0, -5.0) == pytest.approx(math.log10(1e-3 + 1e-5), abs=1e-9)
    assert model.log10_either(-5.0, -3.0) == pytest.approx(math.log10(1e-3 + 1e-5), abs=1e-9)


def test_read_failure_log10_follows_the_weaker_snm():
    weak = model.Model(blocks(snm_mean=[20e-3] * 3))
    assert weak.read_failure_log10(1.2) == pytest.approx(math.log10(model.tail(20e-3, 20e-3)), abs=1e-3)


def test_split_is_capped_at_the_supply():
    fitted = model.Model(blocks(trip_margin=[5e-9] * 3))
    assert fitted.split(1.2, 1) == pytest.approx(1.2)
