import pytest

from pumrix.operating_point import OperatingPointError, choose, main


def test_process_names_map_to_corners():
    assert choose("tt") == ("tt", "")
    assert choose("ss", "1.71", "85") == ("ss_hot", "--at vdd=1.71 --at temp=85")
    assert choose("ss", "1.71", "0") == ("ss_cold", "--at vdd=1.71 --at temp=0")
    assert choose("ff") == ("ff_cold", "")
    assert choose("ss_cold") == ("ss_cold", "")


@pytest.mark.parametrize("corner, vdd, temperature", [
    ("nokit", "", ""), ("sf", "", ""), ("tt", "1.62", ""), ("tt", "1.95", ""),
    ("tt", "", "-40"), ("tt", "", "125"), ("tt", "high", ""),
])
def test_outside_the_specification_stops(corner, vdd, temperature):
    with pytest.raises(OperatingPointError):
        choose(corner, vdd, temperature)


def test_error_names_what_is_allowed(capsys):
    assert main(["nokit"]) == 2
    message = capsys.readouterr().err
    assert "tt" in message and "ss" in message and "ff" in message
    assert main(["tt", "2.5"]) == 2
    assert "1.71 to 1.89" in capsys.readouterr().err
