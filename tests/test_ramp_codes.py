import math

import pytest

from measure.errors import MeasurementError
from measure.ramp_codes import ALL_CODES, parse_codes, ramp_figures


def test_codes_are_read_sorted_and_all_gives_sixteen():
    assert parse_codes("15, 0,4,5") == (0, 4, 5, 15)
    assert parse_codes("all") == ALL_CODES == tuple(range(16))
    assert parse_codes(" ALL ") == ALL_CODES


@pytest.mark.parametrize("text, message", [
    ("0,4,16,15", "above 15"),
    ("0,4,4,15", "repeat"),
    ("4,8,15", "must hold 0 and 15"),
    ("0,4,8", "must hold 0 and 15"),
    ("0;4;15", "neither"),
    ("0,-4,15", "neither"),
    ("", "neither"),
])
def test_garbled_or_short_code_lists_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_codes(text)


def two_db_a_code(top=13.0):
    return {code: top - 2.0 * (15 - code) for code in (0, 4, 5, 8, 11, 14, 15)}


def test_span_and_steps_of_an_even_ramp():
    found = ramp_figures(two_db_a_code())
    assert found["span_db"] == pytest.approx(30.0)
    assert found["step_db"] == pytest.approx(2.0)
    assert found["falls"] == []


def test_step_is_the_largest_of_neighbours_near_full_output_in_either_order():
    # codes 4 and 5 lie 20 and 22 dB below code 15, so only 14 and 15 are judged
    outputs = two_db_a_code()
    outputs[14] = outputs[15] - 3.5
    found = ramp_figures(outputs)
    assert found["step_db"] == pytest.approx(3.5) and found["step_codes"] == (14, 15)

    # a jump of 4 dB between codes 4 and 5, once both lie within 20 dB, wins over 14 to 15's 2 dB
    outputs = {code: 13.0 - 1.0 * (15 - code) for code in (0, 4, 5, 8, 11, 14, 15)}
    outputs[4] = outputs[5] - 4.0
    found = ramp_figures(outputs)
    assert found["step_db"] == pytest.approx(4.0) and found["step_codes"] == (4, 5)
    outputs[14], outputs[4] = outputs[15] - 4.5, outputs[5] - 2.0
    assert ramp_figures(outputs)["step_codes"] == (14, 15)


def test_a_fall_is_counted_between_list_neighbours_and_keeps_its_sign():
    outputs = two_db_a_code()
    outputs[8] = outputs[11] + 0.1
    found = ramp_figures(outputs)
    assert found["falls"] == [(8, 11)]
    # a fall at the top also counts as a step of its size
    outputs = two_db_a_code()
    outputs[14] = outputs[15] + 1.0
    found = ramp_figures(outputs)
    assert found["falls"] == [(14, 15)] and found["step_db"] == pytest.approx(1.0)
    assert found["span_db"] == pytest.approx(30.0)


def test_missing_ends_garbled_outputs_or_no_neighbours_fail():
    outputs = two_db_a_code()
    del outputs[0]
    with pytest.raises(MeasurementError, match="no span"):
        ramp_figures(outputs)
    outputs = two_db_a_code()
    outputs[5] = math.nan
    with pytest.raises(MeasurementError, match="code 5"):
        ramp_figures(outputs)
    with pytest.raises(MeasurementError, match="no two neighbouring codes"):
        ramp_figures({0: -30.0, 8: 0.0, 15: 13.0})
