import dataclasses
import math

import pytest

from gersc import characterise, model
from gersc.measure import MeasureError


def ideal(**changes):
    """A lossless stage: only the charge sharing of 2:1 remains."""
    values = dict(
        vin=3.0, vref=0.6, cfly=10e-12, c_top=0.0, c_bottom=0.0, settling=1.0, q_drive=0.0, q_clock=0.0,
        i_bias=0.0, i_comp_low=0.0, i_comp_high=0.0, q_call=0.0, offset=0.0,
        ratios=[0.6 / (1.1 + (code - 8) * 0.005) for code in range(16)], r_string=1e18,
        release=[(2e-3, 100e-9), (5e-3, 80e-9), (10e-3, 60e-9)], noise=50e-6, trip_edge=100e-6)
    values.update(changes)
    return model.Parameters(**values).check()


# EFFICIENCY

def test_lossless_stage_reaches_the_2vout_over_vin_bound():
    parameters = ideal()
    vout = model.operating_point(parameters, 10e-6)["vout"]
    assert model.efficiency(parameters, 10e-6) == pytest.approx(100 * 2 * vout / 3.0, rel=1e-9)


def test_drive_loss_is_vin_times_burst_rate_times_charge():
    parameters = ideal(q_drive=1e-12)
    result = model.losses(parameters, 10e-6)
    vout = result["vout"]
    rate = 10e-6 / (2 * 10e-12 * (3.0 - 2 * vout))
    assert result["burst_rate"] == pytest.approx(rate, rel=1e-9)
    assert result["terms"]["drive"] == pytest.approx(3.0 * rate * 1e-12, rel=1e-9)


def test_losses_add_up_to_the_charge_drawn_from_vin():
    parameters = ideal(c_top=30e-15, c_bottom=90e-15, settling=0.95, q_drive=0.8e-12, q_clock=40e-15,
                       i_bias=90e-9, i_comp_low=330e-9, i_comp_high=270e-9, q_call=0.4e-12, r_string=11e6)
    result = model.losses(parameters, 10e-6)
    call_rate = result["burst_rate"] / result["bursts"]
    duty = min(1.0, call_rate * result["bursts"] / model.CLOCK_HZ)
    i_comparator = 330e-9 + (270e-9 - 330e-9) * duty
    charge_in = model.burst_charges(parameters, result["vout"])[0]
    drawn = 3.0 * (result["burst_rate"] * (charge_in + 0.8e-12) + model.CLOCK_HZ * 40e-15 + 90e-9
                   + i_comparator + call_rate * 0.4e-12)
    assert model.input_power(parameters, 10e-6) == pytest.approx(drawn, rel=1e-9)


def test_plates_take_their_charge_from_the_right_rail():
    parameters = ideal(c_top=30e-15, c_bottom=90e-15)
    charge_in, charge_out = model.burst_charges(parameters, 1.1)
    flying = 10e-12 * 0.8
    assert charge_in == pytest.approx(flying + 30e-15 * 1.9, rel=1e-12)
    assert charge_out == pytest.approx(2 * flying + 30e-15 * 1.9 - 90e-15 * 1.1, rel=1e-12)


def test_lighter_load_is_less_efficient():
    parameters = ideal(i_bias=90e-9, i_comp_low=330e-9, i_comp_high=300e-9, q_clock=40e-15)
    assert model.efficiency(parameters, 1e-6) < model.efficiency(parameters, 10e-6)


# OUTPUT AND ERRORS

def test_threshold_follows_offset_sign():
    assert model.threshold(ideal(offset=1e-3), 8) == pytest.approx(0.601 / (0.6 / 1.1), rel=1e-12)
    assert model.threshold(ideal(offset=-1e-3), 8) < model.threshold(ideal(), 8)


def test_trim_reach_and_step():
    low, high, step = model.trim_reach(ideal())
    assert low == pytest.approx(-0.040, abs=1e-9)
    assert high == pytest.approx(0.035, abs=1e-9)
    assert step == pytest.approx(0.005, abs=1e-9)


def test_mean_output_sits_above_threshold_and_ripple_holds_the_step():
    parameters = ideal()
    point = model.operating_point(parameters, 10e-6)
    step = model.burst_charges(parameters, point["vout"])[1] / model.C_LOAD
    assert point["bursts"] == 1
    assert point["ripple"] > step
    assert point["trip"] < point["vout"] < point["trip"] + step


def test_late_release_gives_a_second_burst():
    slow = ideal(release=[(2e-3, 400e-9), (5e-3, 350e-9), (10e-3, 300e-9)])
    assert model.operating_point(slow, 10e-6)["bursts"] == 2
    assert model.operating_point(ideal(), 10e-6)["bursts"] == 1


def test_release_interpolates_between_overdrives():
    parameters = ideal()
    assert model.release_time(parameters, 3.5e-3) == pytest.approx(90e-9, rel=1e-12)
    assert model.release_time(parameters, 1e-3) == pytest.approx(100e-9)
    assert model.release_time(parameters, 20e-3) == pytest.approx(60e-9)


def test_noise_ratio():
    assert model.noise_ratio(ideal(noise=150e-6, trip_edge=100e-6)) == pytest.approx(1.5)
    with pytest.raises(model.ModelError):
        model.noise_ratio(ideal(noise=math.nan))


# BAD PARAMETERS

@pytest.mark.parametrize("change", [
    {"cfly": math.nan}, {"q_drive": -1e-12}, {"vin": 0.0}, {"ratios": [0.5] * 15},
    {"release": [(5e-3, 80e-9), (2e-3, 100e-9)]}, {"settling": None},
])
def test_bad_parameter_is_refused(change):
    values = dataclasses.asdict(ideal())
    values.update(change)
    with pytest.raises(model.ModelError):
        model.Parameters(**values).check()


def test_no_charge_moves_with_the_output_at_half_the_input():
    with pytest.raises(model.ModelError):
        model.burst_charges(ideal(vin=2.2), 1.1)


# BLOCK FIGURES

def test_plate_split_recovers_known_capacitances():
    cfly, top, bottom, own, vin_own = 10e-12, 30e-15, 90e-15, 20e-15, 8e-15
    values = {"c_none": own, "c_phase2": cfly + top + own, "c_both_out": top + bottom + own,
              "c_vin_none": vin_own, "c_vin_phase1": cfly + top + vin_own, "c_out_phase1": cfly + bottom + own}
    found = characterise.plate_capacitances(values)
    assert found["cfly"] == pytest.approx(cfly, rel=1e-9)
    assert found["c_top"] == pytest.approx(top, rel=1e-6)
    assert found["c_bottom"] == pytest.approx(bottom, rel=1e-6)


def test_plate_split_refuses_negative_plates():
    values = {"c_none": 0, "c_phase2": 10e-12, "c_both_out": 0.1e-12, "c_vin_none": 0,
              "c_vin_phase1": 9e-12, "c_out_phase1": 10e-12}
    with pytest.raises(MeasureError):
        characterise.plate_capacitances(values)


def test_log_figures_take_the_last_value_and_skip_garbled_ones():
    text = "q_out = 1.5e-11\nnoise = \ngain = abc\nq_out = 1.6e-11\n  ratio_8 = 0.5457\n"
    values = characterise.figures(text)
    assert values == {"q_out": 1.6e-11, "ratio_8": 0.5457}
    with pytest.raises(MeasureError, match="noise"):
        characterise.need(values, ["q_out", "noise"], "deck")


def test_trip_state_needs_y_inside_its_swing_with_gain_and_the_running_bias():
    good = {"y_op": 2.3, "gain": 17000.0, "i_bias_op": 95e-9}
    characterise.trip_state(good, 3.0, 94e-9)
    with pytest.raises(MeasureError, match="Y sits"):
        characterise.trip_state({**good, "y_op": 2.95}, 3.0, 94e-9)
    with pytest.raises(MeasureError, match="Y sits"):
        characterise.trip_state({**good, "gain": 1.3}, 3.0, 94e-9)
    with pytest.raises(MeasureError, match="bias"):
        characterise.trip_state({**good, "i_bias_op": 380e-9}, 3.0, 94e-9)
    with pytest.raises(MeasureError, match="bias"):
        characterise.trip_state({**good, "i_bias_op": 40e-9}, 3.0, 94e-9)
