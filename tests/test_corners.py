import pytest

from dicml.corners import Corner, CornerError, parse_corners


def test_corner_strings():
    assert parse_corners("tt,ss:1.62:125,ff:1.98:-40,sf,fs") == [
        Corner("tt", 1.8, 27), Corner("ss", 1.62, 125), Corner("ff", 1.98, -40),
        Corner("sf", 1.8, 27), Corner("fs", 1.8, 27)]


@pytest.mark.parametrize("text, message", [
    ("qq", "unknown process 'qq'"),
    ("tt:abc", "supply and temperature must be numbers"),
    ("tt:5", "supply 5.0 V out of range"),
    ("tt:1.8:300", "temperature 300.0 °C out of range"),
    ("tt:1.8:27:9", "is not a corner"),
    ("", "empty corner list"),
])
def test_bad_corner_is_a_clear_error(text, message):
    with pytest.raises(CornerError, match=message):
        parse_corners(text)


def test_lib_line_uses_the_combined_library_and_mismatch_section():
    line = Corner("ss").lib_line(mismatch=True)
    assert line.endswith("libs.tech/combined/sky130.lib.spice ss_mm")
