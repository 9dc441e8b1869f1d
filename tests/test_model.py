import math
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from wetmark import model
from wetmark.measure import MeasureError
from waves import pair, write

CASES = Path(__file__).parent / "cases"


# UNIQUENESS

def test_fair_bits_give_half():
    bits = np.random.default_rng(3).integers(0, 2, size=(1000, 128))
    # One chip pair's distance has a sigma of 0.5/sqrt(128); the mean over 1,000 chips is far tighter.
    assert model.uniqueness(bits) == pytest.approx(0.5, abs=0.005)


def test_equal_and_opposite_chips():
    chip = np.random.default_rng(4).integers(0, 2, size=128)
    assert model.uniqueness(np.array([chip, chip, chip])) == 0
    assert model.uniqueness(np.array([chip, 1 - chip])) == 1


def test_biased_bits_fall_below_half():
    bits = np.random.default_rng(5).random((1000, 128)) < 0.8
    assert model.uniqueness(bits) == pytest.approx(2 * 0.8 * 0.2, abs=0.01)


def test_one_chip_fails():
    with pytest.raises(model.ModelError):
        model.uniqueness(np.zeros((1, 128)))


def test_hamming_histograms_known_answer():
    reference = np.array([[0, 0, 0, 0], [1, 1, 1, 1], [1, 1, 0, 0]])
    other = np.array([[0, 0, 0, 1], [1, 1, 1, 1], [0, 0, 1, 1]])
    between, within = model.hamming_histograms(reference, [other])
    # Pairs: chips 1-2 differ in 4 bits, 1-3 and 2-3 in 2 each. Within: 1, 0 and 4 bits.
    assert between.tolist() == [0, 0, 2, 0, 1]
    assert within.tolist() == [1, 1, 0, 0, 1]
    _, twice = model.hamming_histograms(reference, [other, reference])
    assert twice.tolist() == [4, 1, 0, 0, 1]


def test_hamming_histograms_fail_on_bad_input():
    with pytest.raises(model.ModelError):
        model.hamming_histograms(np.zeros((1, 4)), [np.zeros((1, 4))])
    with pytest.raises(model.ModelError):
        model.hamming_histograms(np.zeros((3, 4)), [np.zeros((3, 5))])
    with pytest.raises(model.ModelError):
        model.hamming_histograms(np.zeros((3, 4)), [])


# AGREEMENT

def test_step_sensitivity_known_answer():
    per_volt, systematic = model.step_sensitivity((-410e-12 + 5e-12, 5.9e-3), (410e-12 + 5e-12, -5.9e-3))
    assert per_volt * 1e-3 == pytest.approx(-69.49e-12, rel=1e-3)
    assert systematic == pytest.approx(5e-12, rel=1e-6)


def test_step_sensitivity_either_order():
    first, second = (-400e-12, 6e-3), (380e-12, -6e-3)
    assert model.step_sensitivity(first, second) == pytest.approx(model.step_sensitivity(second, first))


def test_equal_steps_fail():
    with pytest.raises(model.ModelError):
        model.step_sensitivity((-400e-12, 6e-3), (-380e-12, 6e-3))


def test_factor_of_two_and_sign_are_caught():
    assert model.agreement_error(-72e-9, -72e-9) == 0
    assert model.agreement_error(-144e-9, -72e-9) == pytest.approx(100)
    assert model.agreement_error(-36e-9, -72e-9) == pytest.approx(50)
    assert model.agreement_error(72e-9, -72e-9) == pytest.approx(200)
    with pytest.raises(model.ModelError):
        model.agreement_error(-72e-9, 0.0)


# PHASE MODEL

def triangle(high_a=0.66, high_b=0.66, conductance=0.0, variants=1, low_a=0.3, low_b=0.3):
    level = np.linspace(0.0, 1.2, 13)
    return model.Oscillators(
        level=level, up=np.full(13, 10e-6), down=np.full(13, 10e-6), conductance=np.full(13, conductance),
        capacitance=0.4e-12, high=np.tile([high_a, high_b], (variants, 1)), low=np.tile([low_a, low_b], (variants, 1)),
        delay_high=1e-9, delay_low=1e-9, up_scale=np.ones((variants, 2)), down_scale=np.ones((variants, 2)),
        cap_scale=np.ones((variants, 2)))


def test_free_period_of_a_triangle():
    # 0.36 V at 25 mV/ns each way plus 1 ns past each threshold, which adds 25 mV of swing at each end.
    edges_a, edges_b = model.pair_transient(triangle(high_b=0.65), window=400e-9)[0]
    period = 2 * (0.36 + 2 * 0.025) / 25e6
    assert np.mean(np.diff(edges_a)[-3:]) == pytest.approx(period, rel=2e-3)
    assert np.mean(np.diff(edges_a)[-3:]) - np.mean(np.diff(edges_b)[-3:]) == pytest.approx(2 * 0.01 / 25e6, rel=0.02)


def test_locked_lead_follows_the_threshold_with_sign():
    lower_b = model.settled_leads(model.pair_transient(triangle(high_b=0.659, conductance=8e-6)))
    lower_a = model.settled_leads(model.pair_transient(triangle(high_a=0.659, conductance=8e-6)))
    assert lower_b[0] < 0 < lower_a[0]
    assert lower_a[0] == pytest.approx(-lower_b[0], rel=1e-3)


def test_lead_goes_as_one_over_the_coupler():
    lead = {conductance: model.settled_leads(model.pair_transient(triangle(high_b=0.659, conductance=conductance)))[0]
            for conductance in (8e-6, 16e-6, 32e-6)}
    assert lead[8e-6] - lead[16e-6] == pytest.approx(2 * (lead[16e-6] - lead[32e-6]), rel=0.05)


# VOTE

def test_vote_known_answers():
    assert model.voted_error(np.array([0.0]), 10e-12)[0] == pytest.approx(0.5)
    one = stats.norm.cdf(-1.0)
    expected = sum(math.comb(7, k) * one ** k * (1 - one) ** (7 - k) for k in range(4, 8))
    assert model.voted_error(np.array([10e-12, -10e-12]), 10e-12) == pytest.approx([expected, expected])
    assert model.voted_error(np.array([100e-12]), 10e-12)[0] < 1e-15


# BLOCK RUN OUTPUTS

def test_printed_values_and_missing_ones():
    values = model.printed("v(vl) = 2.98e-01\ntrip_hi             =  6.554280e-01\nNote: done\n")
    assert values == {"v(vl)": 0.298, "trip_hi": 0.655428}
    with pytest.raises(model.ModelError):
        model.needed(values, ["v(vl)", "v(vh)"], "run.log")


def test_garbled_value_fails():
    with pytest.raises(model.ModelError):
        model.printed("trip_hi = 6.5e-01e3\n")


def test_sweep_recovers_mirror_and_coupler(tmp_path):
    level = np.linspace(0.25, 0.7, 46)
    mirror = 10e-6 - 2e-6 * (level - 0.25)
    conductance = 12e-6 - 20e-6 * (level - 0.25)
    rows = []
    for difference in (-0.02, 0.02):
        capb = level + difference
        # CAPA takes the mirror and the coupler's G·(VB - VA); VDIFF carries CAPB's own current.
        into_a = -mirror - conductance * difference
        into_b = -mirror + conductance * difference
        current_diff = -into_b
        current_capa = -(into_a - current_diff)
        rows.append(np.column_stack([level, level, level, capb, level, current_capa, level, current_diff]))
    np.savetxt(tmp_path / "sweep.txt", np.vstack(rows))
    found_level, found_mirror, found_conductance = model.sweep(tmp_path / "sweep.txt")
    assert found_level == pytest.approx(level)
    assert found_mirror == pytest.approx(mirror, rel=1e-9)
    assert found_conductance == pytest.approx(conductance, rel=1e-9)


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        model.sweep(CASES / "model_garbled_sweep.txt")


def test_sweep_with_nan_fails():
    with pytest.raises(MeasureError, match="columns of numbers"):
        model.sweep(CASES / "model_nan_sweep.txt")


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.oscillator_figures(tmp_path / "oscillator.txt")
    with pytest.raises((model.ModelError, OSError)):
        model.dc_figures(tmp_path)


def test_pair_run_lead_and_step(tmp_path):
    time, vdd, qa, qb, _, _ = pair(period=37e-9, lead=-414e-12, cycles=14)
    write(tmp_path / "pair_step.txt", [time, vdd, np.full_like(time, 0.66), np.full_like(time, 0.654), qa, qb])
    lead, difference = model.pair_figures(tmp_path / "pair_step.txt")
    assert lead == pytest.approx(-414e-12, abs=2e-12)
    assert difference == pytest.approx(0.006)


def test_settled_unsettled_and_short_pair_runs(tmp_path):
    def run(cycles, lead_start=None):
        time, vdd, qa, qb, _, _ = pair(period=37e-9, lead=-414e-12, cycles=cycles, lead_start=lead_start)
        write(tmp_path / "pair_step.txt", [time, vdd, np.full_like(time, 0.66), np.full_like(time, 0.654), qa, qb])
        return model.pair_figures(tmp_path / "pair_step.txt")

    assert run(20, lead_start=-100e-12)[0] == pytest.approx(-414e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        run(14, lead_start=-100e-12)
    with pytest.raises(MeasureError):
        run(6)


def twins(path, vha=0.66, vhb=0.66, top=0.70, bottom=0.26, period=38e-9, cycles=8, vla=0.3, vlb=0.3):
    """Free-running twins: triangles from bottom to top, QA and QB high while charging, thresholds held."""
    time = np.arange(0, cycles * period, 20e-12)
    phase = (time % period) / period
    cap = np.where(phase < 0.5, bottom + (top - bottom) * 2 * phase, top - (top - bottom) * 2 * (phase - 0.5))
    q = np.where(phase < 0.5, 1.2, 0.0)
    columns = [time, np.full_like(time, 1.2), np.full_like(time, vla), np.full_like(time, vlb),
               np.full_like(time, vha), np.full_like(time, vhb), cap, cap, q, q]
    write(path, columns)
    return model.oscillator_figures(path)


def test_twins_known_figures(tmp_path):
    figures = twins(tmp_path / "oscillator.txt")
    assert figures["period"] == pytest.approx(38e-9, rel=1e-4)
    assert figures["top"] == pytest.approx(0.70, abs=1e-3)
    assert figures["bottom"] == pytest.approx(0.26, abs=1e-3)
    # 0.44 V in 19 ns each way.
    assert figures["slope_up"] == pytest.approx(0.44 / 19e-9, rel=1e-3)
    assert figures["slope_down"] == pytest.approx(0.44 / 19e-9, rel=1e-3)


def test_twins_at_two_thresholds_fail(tmp_path):
    with pytest.raises(MeasureError):
        twins(tmp_path / "oscillator.txt", vhb=0.654)
    with pytest.raises(MeasureError):
        twins(tmp_path / "oscillator.txt", vla=0.306)


def test_twins_threshold_is_a_mean_over_time(tmp_path):
    # A 10 mV kick on VHA and VHB for 0.2 ns after each rising edge of Q, drawn with 1 ps points against 20 ps
    # elsewhere. Over time it adds 10 mV x 0.2/38, about 0.05 mV; a mean over the points would add about 1 mV.
    period = 38e-9
    coarse = np.arange(0, 8 * period, 20e-12)
    fine = (np.arange(8)[:, None] * period + np.arange(0, 0.2e-9, 1e-12)[None, :]).ravel()
    time = np.unique(np.concatenate([coarse, fine]))
    phase = (time % period) / period
    cap = np.where(phase < 0.5, 0.26 + 0.44 * 2 * phase, 0.70 - 0.44 * 2 * (phase - 0.5))
    q = np.where(phase < 0.5, 1.2, 0.0)
    high = 0.66 + np.where((time % period) < 0.2e-9, 0.01, 0.0)
    write(tmp_path / "oscillator.txt", [time, np.full_like(time, 1.2), np.full_like(time, 0.3),
                                        np.full_like(time, 0.3), high, high, cap, cap, q, q])
    figures = model.oscillator_figures(tmp_path / "oscillator.txt")
    assert figures["vh"] == pytest.approx(0.66 + 0.01 * 0.2 / 38, abs=0.1e-3)
    assert figures["vl"] == pytest.approx(0.3, abs=1e-6)


def test_twins_without_split_lower_threshold_fail(tmp_path):
    time = np.arange(0, 8 * 38e-9, 20e-12)
    flat = np.full_like(time, 0.3)
    write(tmp_path / "oscillator.txt", [time, np.full_like(time, 1.2), flat, flat, flat, flat, flat, flat, flat])
    with pytest.raises(MeasureError):
        model.oscillator_figures(tmp_path / "oscillator.txt")


def test_garbled_oscillator_run_fails():
    with pytest.raises(MeasureError):
        model.oscillator_figures(CASES / "model_garbled_oscillator.txt")


def three_runs(folder, cross=0.0):
    """Nominal twins, VH 6 mV lower and VL 6 mV higher, each step also moving the other threshold by cross."""
    nominal = twins(folder / "nominal.txt")
    # VH: 0.9 of the step at the top, nothing at the bottom, 80 ps/mV. VL: 0.95 at the bottom, 0.05 at the top,
    # -80 ps/mV. Every period is a whole number of 40 ps, so both turning points fall on the 20 ps samples, and
    # each edge of Q is read to within one sample.
    upper = twins(folder / "upper.txt", vha=0.654, vhb=0.654, vla=0.3 + cross, vlb=0.3 + cross,
                  top=0.70 - 0.9 * 0.006 + 0.05 * cross, bottom=0.26 + 0.95 * cross,
                  period=38e-9 - 80e-9 * 0.006 - 80e-9 * cross)
    lower = twins(folder / "lower.txt", vha=0.66 + cross, vhb=0.66 + cross, vla=0.306, vlb=0.306,
                  top=0.70 + 0.9 * cross + 0.05 * 0.006, bottom=0.26 + 0.95 * 0.006,
                  period=38e-9 + 80e-9 * cross - 80e-9 * 0.006)
    return nominal, upper, lower


@pytest.mark.parametrize("cross", [0.0, 1e-3, -1e-3])
def test_threshold_response_known_answer(tmp_path, cross):
    response = model.threshold_response(*three_runs(tmp_path, cross))
    assert response["top_share"] == pytest.approx(0.9, abs=0.005)
    assert response["bottom_share"] == pytest.approx(0.0, abs=0.005)
    assert response["period_per_volt"] * 1e-3 == pytest.approx(80e-12, rel=0.03)
    assert response["low_bottom_share"] == pytest.approx(0.95, abs=0.005)
    assert response["low_top_share"] == pytest.approx(0.05, abs=0.005)
    assert response["low_period_per_volt"] * 1e-3 == pytest.approx(-80e-12, rel=0.03)


def test_threshold_response_needs_each_step_in_its_place(tmp_path):
    nominal, upper, lower = three_runs(tmp_path)
    for runs in ((nominal, lower, upper), (nominal, nominal, lower), (nominal, upper, nominal)):
        with pytest.raises(MeasureError):
            model.threshold_response(*runs)
    # A lower step that moved VH by half its own size is no lower step.
    skewed = twins(tmp_path / "skewed.txt", vha=0.663, vhb=0.663, vla=0.306, vlb=0.306)
    with pytest.raises(MeasureError):
        model.threshold_response(nominal, upper, skewed)


def test_central_difference_of_a_line():
    # A lead of -100 ps/mV, read at +1 mV and -1 mV: a slope taken over h instead of 2 h would be twice as large.
    assert model.central_difference(-100e-12, 100e-12, 1e-3) == pytest.approx(-100e-9)
    assert model.central_difference(100e-12, -100e-12, 1e-3) == pytest.approx(100e-9)


def triangle_block(conductance=8e-6, low_bottom_share=1.0, low_top_share=0.0):
    return {"level": np.linspace(0.0, 1.2, 13), "up": np.full(13, 10e-6), "down": np.full(13, 10e-6),
            "conductance": np.full(13, conductance), "capacitance": 0.4e-12, "trip_high": 0.66, "trip_low": 0.3,
            "delay_high": 1e-9, "delay_low": 1e-9, "top_share": 1.0, "bottom_share": 0.0,
            "low_top_share": low_top_share, "low_bottom_share": low_bottom_share}


def test_weight_is_the_lead_of_one_pair_per_volt():
    weights, nominal, _ = model.lead_weights(triangle_block())
    one_pair = model.settled_leads(model.pair_transient(triangle(high_a=0.66 + 1e-3, high_b=0.66, conductance=8e-6)))
    assert nominal == pytest.approx(0.0, abs=1e-13)
    assert weights["high"] == pytest.approx(one_pair[0] / 1e-3, rel=0.02)


def test_lower_weight_follows_its_own_shares():
    weights, _, _ = model.lead_weights(triangle_block())
    one_pair = model.settled_leads(model.pair_transient(triangle(low_a=0.3 + 1e-3, conductance=8e-6)))
    # A higher VLA narrows A's swing, so A leads.
    assert one_pair[0] > 0
    assert weights["low"] == pytest.approx(one_pair[0] / 1e-3, rel=0.02)
    half, _, _ = model.lead_weights(triangle_block(low_bottom_share=0.5))
    assert half["low"] == pytest.approx(0.5 * weights["low"], rel=0.02)
    assert half["high"] == pytest.approx(weights["high"], rel=1e-6)


@pytest.mark.parametrize("conductance", [4e-6, 8e-6])
def test_weight_ratio_is_cosh_of_half_the_coupling(conductance):
    # A triangle of 0.41 V each way at 25 mV/ns, so T = 32.8 ns, and alpha = 2 g T / C is 0.66 and 1.31. At 2.6
    # the phase model gives 1.86 against a cosh of 1.99.
    weights, _, _ = model.lead_weights(triangle_block(conductance=conductance))
    alpha = 2 * conductance * 32.8e-9 / 0.4e-12
    assert model.weight_ratio(weights) == pytest.approx(math.cosh(alpha / 2), rel=0.05)


def test_weight_ratio_sign_and_missing_weight():
    assert model.weight_ratio({"high": -70e-9, "low": 84e-9}) == pytest.approx(1.2)
    assert model.weight_ratio({"high": 70e-9, "low": 84e-9}) == pytest.approx(-1.2)
    for high in (0.0, math.nan):
        with pytest.raises(model.ModelError):
            model.weight_ratio({"high": high, "low": 84e-9})


# KIT FILES

def test_kit_coefficients_are_read(tmp_path):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(
        ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
        ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_factuo_mm  = 0.0033\n"
        ".param sg13g2_lv_nmos_dw_mm      = 4e-9\n.param sg13g2_lv_nmos_dl_mm      = 2e-9\n"
        ".param sg13g2_lv_pmos_dw_mm      = 5e-9\n.param sg13g2_lv_pmos_dl_mm      = 3e-9\n")
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(
        ".subckt cap_cmim PLUS MINUS\n.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'\n.ends cap_cmim\n")
    kit = model.mismatch_coefficients(tmp_path)
    assert kit["nmos_vt"] == pytest.approx(3.9e-9)
    assert kit["pmos_beta"] == pytest.approx(3.3e-9)
    assert kit["nmos_dl"] == pytest.approx(2e-9)
    assert kit["pmos_dw"] == pytest.approx(5e-9)
    assert kit["mim"] == pytest.approx(1e-8)


def test_width_and_length_terms_add_to_the_current_factor():
    kit = {"nmos_vt": 3.9e-9, "nmos_beta": 5e-9, "nmos_dw": 4e-9, "nmos_dl": 2e-9,
           "pmos_vt": 2.2e-9, "pmos_beta": 3.3e-9, "pmos_dw": 4e-9, "pmos_dl": 2e-9, "mim": 1e-8}
    netlist = ("\n.subckt comp_hi A\nXMINP a b c d sg13_lv_nmos w=1u l=0.13u\nXMLD1 a b c d sg13_lv_pmos w=4u l=1u\n.ends\n"
               ".subckt comp_lo A\nXMINP a b c d sg13_lv_pmos w=4u l=1u\nXMLD1 a b c d sg13_lv_nmos w=4u l=1u\n.ends\n")
    core = (".subckt core A\nXMCPA1 a b c d sg13_lv_pmos w=3u l=2.5u\nXMCNA1 a b c d sg13_lv_nmos w=1.5u l=5u\n"
            "XCA1 a b cap_cmim w=7u l=7u\n.ends\n")
    sigmas = model.device_sigmas(netlist, core, kit)
    vt, beta = sigmas["hi_input"]
    # 1/0.13 um: area term 0.005/sqrt(0.13) = 1.387%, width 0.4%, length 1.538%.
    assert vt == pytest.approx(3.9e-3 / math.sqrt(0.13), rel=1e-6)
    assert beta == pytest.approx(math.sqrt(0.013868 ** 2 + 0.004 ** 2 + 0.015385 ** 2), rel=1e-3)
    # 1.5/5 um: area term 0.1826%, width 0.2667%, length 0.04%; the width term alone would leave 0.27%.
    assert sigmas["discharge"][1] == pytest.approx(math.sqrt(1.8257e-3 ** 2 + 2.6667e-3 ** 2 + 0.4e-3 ** 2), rel=1e-3)


def test_kit_without_a_coefficient_fails(tmp_path):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    (tmp_path / "capacitors_mod_mismatch.lib").write_text("")
    with pytest.raises(model.ModelError):
        model.mismatch_coefficients(tmp_path)


def test_condition_header():
    header = "* tt\n.temp 27\n.param vdd=1.2\n"
    assert model.condition_header(header, -40, 1.08) == "* tt\n.temp -40\n.param vdd=1.08\n"
    with pytest.raises(model.ModelError):
        model.condition_header("* tt\n.param vdd=1.2\n", -40, 1.08)


def test_geometry_from_a_netlist():
    netlist = ".subckt comp_hi VDD VSS\nXMINP D1 INP TAIL VSS sg13_lv_nmos w=8u l=0.5u ; input\n.ends comp_hi\n"
    assert model.geometry(netlist, "comp_hi", "XMINP") == pytest.approx((8e-6, 0.5e-6))
    with pytest.raises(model.ModelError):
        model.geometry(netlist, "comp_hi", "XMLD1")


# BLOCK-RUN LOGS

OP_START = "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\n"


def test_operating_point_found_by_a_later_method_passes():
    assert model.log_faults(OP_START + "Note: Source stepping completed\n") == []
    assert model.log_faults(OP_START + "Warning: source stepping failed\nNote: Transient op started\n"
                            "Note: Transient op finished successfully\n") == []


def test_operating_point_not_found_fails():
    assert model.log_faults(OP_START + "Warning: source stepping failed\n") == ["Warning: source stepping failed"]
    faults = model.log_faults(OP_START + "Warning: source stepping failed\nNote: Transient op started\n"
                              "Warning: Transient op failed\n")
    assert faults == ["Warning: source stepping failed", "Warning: Transient op failed"]


def test_later_success_does_not_hide_another_fault():
    text = "Error: timestep too small\n" + OP_START + "Warning: source stepping failed\n" \
           "Note: Transient op finished successfully\n"
    assert model.log_faults(text) == ["Error: timestep too small"]


# VRES CODES

def write_sweep(path, conductance, level=np.linspace(0.25, 0.7, 46)):
    mirror = 10e-6 - 2e-6 * (level - 0.25)
    rows = []
    for difference in (-0.02, 0.02):
        into_a = -mirror - conductance * difference
        current_diff = mirror - conductance * difference
        rows.append(np.column_stack([level, level, level, level + difference, level, -(into_a - current_diff),
                                     level, current_diff]))
    np.savetxt(path, np.vstack(rows))


DC_LOG = {"v(vl)": 0.3, "v(vh)": 0.66, "v(vres)": 1.08, "v(inh)": 0.655, "v(inl)": 0.305,
          "@n.xhigh.xminp.nsg13_lv_nmos[gm]": 1e-4, "@n.xhigh.xminp.nsg13_lv_nmos[ids]": 5e-6,
          "@n.xhigh.xmld1.nsg13_lv_pmos[gm]": 3e-5, "@n.xlow.xminm.nsg13_lv_pmos[gm]": 1e-4,
          "@n.xlow.xminm.nsg13_lv_pmos[ids]": 5e-6, "@n.xlow.xmld1.nsg13_lv_nmos[gm]": 3e-5,
          "@n.xlow.xmld1.nsg13_lv_nmos[ids]": 5e-6, "v(xlow.s1)": 0.05,
          "@n.xbias.xmref1.nsg13_lv_nmos[gm]": 1e-4, "@n.xbias.xmref1.nsg13_lv_nmos[ids]": 1e-5,
          "@n.xpbias.xmpd1.nsg13_lv_pmos[gm]": 1e-4, "@n.xpbias.xmpd1.nsg13_lv_pmos[ids]": 1e-5}


def dc_folder(folder, codes=(6e-6, 7e-6, 8e-6, 9e-6)):
    (folder / "run.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in DC_LOG.items()))
    for code, conductance in enumerate(codes):
        suffix = f"_code{code}" if code else ""
        for kind in ("charge", "discharge"):
            write_sweep(folder / f"sweep_{kind}{suffix}.txt", conductance)
        if code:
            (folder / f"vres_code{code}.txt").write_text(f"vres_code{code} = {1.08 + 0.04 * code:.6e}\n")


def test_coupler_of_every_code_is_read(tmp_path):
    dc_folder(tmp_path)
    figures = model.dc_figures(tmp_path)
    assert [float(np.mean(value)) for value in figures["conductance_codes"]] == pytest.approx([6e-6, 7e-6, 8e-6, 9e-6])
    assert figures["vres_codes"] == pytest.approx([1.08, 1.12, 1.16, 1.20])
    assert figures["conductance"] is figures["conductance_codes"][0]


def test_missing_code_output_fails(tmp_path):
    dc_folder(tmp_path)
    (tmp_path / "vres_code2.txt").unlink()
    with pytest.raises(model.ModelError):
        model.dc_figures(tmp_path)
    dc_folder(tmp_path)
    (tmp_path / "sweep_discharge_code3.txt").unlink()
    with pytest.raises((MeasureError, OSError)):
        model.dc_figures(tmp_path)


def test_code_swept_over_other_levels_fails(tmp_path):
    dc_folder(tmp_path)
    write_sweep(tmp_path / "sweep_charge_code1.txt", 7e-6, level=np.linspace(0.3, 0.75, 46))
    with pytest.raises(MeasureError, match="other levels"):
        model.dc_figures(tmp_path)


def leads_at(reference, **others):
    conditions = {model.REFERENCE: np.asarray(reference, dtype=float)}
    for condition in model.FLIP_CONDITIONS:
        conditions[condition] = np.asarray(others.get(model.label(condition), reference), dtype=float)
    return conditions


def test_drift_picks_the_worst_condition_in_either_order():
    reference = np.full(100, 100e-12)
    three, five = reference.copy(), reference.copy()
    three[:3] = -100e-12
    five[:5] = -100e-12
    first = leads_at(reference, **{"m40C_1.08V": three, "125C_1.08V": five})
    second = leads_at(reference, **{"m40C_1.08V": five, "125C_1.08V": three})
    for leads in (first, second):
        drift, _ = model.drift_and_vote(leads, model.FLIP_CONDITIONS[0], 10e-12)
        assert drift == pytest.approx(0.05)


def test_vote_of_the_corner_known_answer():
    # Leads at zero lose half the votes, and read as zeros against a reference of ones; leads at ten times the
    # jitter lose none.
    leads = leads_at(np.full(10, 100e-12), **{"125C_1.32V": np.concatenate([np.zeros(4), np.full(6, 100e-12)])})
    drift, voted = model.drift_and_vote(leads, (125.0, 1.32), 10e-12)
    assert drift == pytest.approx(0.4)
    assert voted == pytest.approx(0.2, rel=1e-6)
    _, voted = model.drift_and_vote(leads, model.REFERENCE, 10e-12)
    assert voted < 1e-15


def test_drift_without_a_condition_fails():
    leads = leads_at(np.full(10, 100e-12))
    del leads[(125.0, 1.08)]
    with pytest.raises(model.ModelError):
        model.drift_and_vote(leads, model.REFERENCE, 10e-12)


# LADDER TAP OF THE THRESHOLD DIVIDERS

SMALL_LADDER = """.subckt ladder VDD VSS PD VSEL0 VSEL1 VL VH VRES
XR1 VL VSS VSS rppd w=0.5u l=2u
XR2 VH VL VSS rppd w=0.5u l=2u
XR3 top VH VSS rppd w=0.5u l=4u
XDEC_VL VL VSS cap_cmim w=5u l=10u
XDEC_VH VH VSS cap_cmim w=10u l=20u
.ends ladder
"""


def test_ladder_tap_known_answer():
    tap = model.ladder_tap(SMALL_LADDER)
    assert tap == pytest.approx({"width": 0.5, "length": 8.0, "share": 0.5, "decoupling": 200.0,
                                 "low_share": 0.25, "low_decoupling": 50.0})
    project = model.ladder_tap((Path(__file__).parents[1] / "cells" / "ladder.sp").read_text())
    assert project["share"] == pytest.approx(33 / 60)
    assert project["low_share"] == pytest.approx(15 / 60)
    assert project["length"] == pytest.approx(216.0)


def test_broken_or_uneven_ladder_fails():
    for broken in (SMALL_LADDER.replace("XR2 VH VL", "XR2 VH n9"), SMALL_LADDER.replace("w=0.5u l=4u", "w=1u l=4u"),
                   SMALL_LADDER.replace("XDEC_VH", "XDEC_VX"), SMALL_LADDER.replace("XDEC_VL", "XDEC_VX"),
                   SMALL_LADDER.replace("XR3 top VH", "XR3 top n2"),
                   SMALL_LADDER.replace("XR1 VL VSS", "XR1 n1 VSS").replace("XR2 VH VL", "XR2 VH n1")):
        with pytest.raises(model.ModelError):
            model.ladder_tap(broken)


def test_decks_get_half_the_tap(tmp_path):
    tap = model.ladder_tap(SMALL_LADDER)
    run = model.Run("pair_lower", "pair_step.sp", 27.0, 1.2, shares=(0.5, 0.495))
    text = model.deck_text(run, tmp_path / "header.spice", tmp_path / "cells.spice", tap)
    assert (".param model_tap_width=0.5000u model_tap_length=16.0000u model_tap_side=10.0000u "
            "model_tap_low_side=5.0000u") in text
    assert ".param model_share_b=0.495000" in text


def test_oscillator_deck_gets_both_steps(tmp_path):
    tap = model.ladder_tap(SMALL_LADDER)
    runs = {run.name: run for run in model.block_runs((27.0, 1.2), tap["share"], tap["low_share"])}
    text = {name: model.deck_text(runs[name], tmp_path / "h.spice", tmp_path / "c.spice", tap)
            for name in ("oscillator_27C_1.2V", "oscillator_step_27C_1.2V", "oscillator_low_step_27C_1.2V")}
    assert ".param model_low_share_a=0.250000\n.param model_low_share_b=0.250000" in text["oscillator_27C_1.2V"]
    assert ".param model_share_b=0.495000" in text["oscillator_step_27C_1.2V"]
    assert ".param model_low_share_b=0.250000" in text["oscillator_step_27C_1.2V"]
    assert ".param model_share_a=0.500000" in text["oscillator_low_step_27C_1.2V"]
    assert ".param model_low_share_a=0.255000\n.param model_low_share_b=0.255000" in text["oscillator_low_step_27C_1.2V"]
