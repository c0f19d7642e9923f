import pytest

from mazetta.studies import res_tempco


def test_reads_every_temperature(cases):
    values = res_tempco.parse((cases / "res_tempco_good.out").read_text())
    assert values == {-40: 4596.773, 27: 4152.045, 125: 3677.082}


def test_change_from_room_temperature_has_the_right_sign(cases):
    change = res_tempco.change_pct(res_tempco.parse((cases / "res_tempco_good.out").read_text()))
    # hand calculation: 4596.773 / 4152.045 - 1 and 3677.082 / 4152.045 - 1
    assert change[-40] == pytest.approx(10.711, abs=0.001)
    assert change[125] == pytest.approx(-11.439, abs=0.001)


@pytest.mark.parametrize("case", ["res_tempco_missing_hot.out", "res_tempco_garbled.out"])
def test_refuses_incomplete_or_garbled_output(cases, case):
    with pytest.raises(ValueError):
        res_tempco.parse((cases / case).read_text())


def test_refuses_empty_output():
    with pytest.raises(ValueError):
        res_tempco.parse("")


def test_refuses_a_value_without_its_temperature():
    with pytest.raises(ValueError):
        res_tempco.parse("ohms = 4000\n")


def test_refuses_unknown_model_set(tmp_path):
    with pytest.raises(ValueError):
        res_tempco.run("nokit", "/opt/pdk", tmp_path)


def test_hand_calculation_of_the_ngspice_unit():
    # body 4021 ohm, heads 2 x 131.2 ohm, so 93.9 % of the unit follows tc1 and tc2
    assert res_tempco.hand_change_pct(125) == pytest.approx(-11.09, abs=0.02)
    assert res_tempco.hand_change_pct(-40) == pytest.approx(10.38, abs=0.02)
    assert res_tempco.hand_change_pct(27) == 0


def _values_with_hot_change(percent):
    return {-40: 4600.0, 27: 4000.0, 125: 4000.0 * (1 + percent / 100)}


@pytest.mark.parametrize("offset", [1.4, -1.4])
def test_hand_check_passes_just_inside(offset):
    hand = res_tempco.hand_change_pct(125)
    res_tempco.check_against_hand(_values_with_hot_change(hand + offset))


@pytest.mark.parametrize("offset", [1.6, -1.6])
def test_hand_check_fails_just_outside(offset):
    hand = res_tempco.hand_change_pct(125)
    with pytest.raises(ValueError):
        res_tempco.check_against_hand(_values_with_hot_change(hand + offset))


def test_hand_check_catches_a_swapped_sign():
    with pytest.raises(ValueError):
        res_tempco.check_against_hand(_values_with_hot_change(-res_tempco.hand_change_pct(125)))
