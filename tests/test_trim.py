import pytest

from alkvern import converter, trim
from alkvern.converter import ConverterError
from alkvern.trim import TrimError


def formula(raw, offset, gain):
    return min(1023, max(0, round((raw - offset) * gain / 8192))) if raw >= offset else 0


def test_words_put_trim_points_on_their_codes():
    (low, _), (high, _) = trim.trim_points()
    assert (low, high) == (51, 973)
    raw_low, raw_high = 40 + round(51 / 0.6), 40 + round(973 / 0.6)
    offset, gain = trim.words_from(raw_low, raw_high)
    assert formula(raw_low, offset, gain) == 51
    assert formula(raw_high, offset, gain) == 973


def test_words_refuse_swapped_points():
    with pytest.raises(Exception):
        trim.words_from(1700, 120)


def test_correction_by_the_logic_matches_its_formula(tmp_path):
    raws = [0, 39, 40, 41, 100, 900, 1706, 1750, 4095]
    for offset, gain in ((40, 4915), (13, 5210)):
        assert trim.corrected(raws, offset, gain, tmp_path) == [formula(raw, offset, gain) for raw in raws]


def test_conversion_reports_parse_and_refuse_garble():
    text = "conversion raw=120 data=52 at=3996.0\nconversion raw=1652 data=973 at=4996.0\n"
    assert converter.reports(text) == [(120, 52, 3996.0), (1652, 973, 4996.0)]
    with pytest.raises(ConverterError):
        converter.reports("conversion raw=12x data=5 at=1.0\n")
    with pytest.raises(ConverterError):
        converter.reports("conversion raw=12 data=5\n")


def test_input_steps_fall_inside_frames():
    text = converter.input_pwl([0.25, 1.15])
    times = [float(word[:-1]) for word in text.split()[0::2]]
    frame = converter.frame_start_ns()
    # the second input is applied half a frame into the first frame, after its track phase
    assert frame + 400 < times[-1] < frame + 600
    assert text.split()[-1] == "1.150000"


def test_power_window_is_the_frame_before_the_last():
    conversions = [(1, 1, 4026.0), (2, 2, 5026.0), (3, 3, 6026.0), (4, 4, 7026.0)]
    assert converter.power_window(conversions) == (5026.0, 6026.0)
    with pytest.raises(ConverterError):
        converter.power_window(conversions[:2])
    with pytest.raises(ConverterError):
        converter.power_window([(1, 1, 4026.0), (2, 2, 5526.0), (3, 3, 6026.0)])
