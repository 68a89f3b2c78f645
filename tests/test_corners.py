import pytest

from blocks.csdac9.sizing import CORNERS, LIMITS, SizingError, read_corners


def test_corners_come_from_the_locked_limits():
    assert LIMITS.name == "csdac9.limits.toml"
    assert read_corners() == CORNERS
    assert (CORNERS["ss_hot"].process, CORNERS["ss_hot"].vdd, CORNERS["ss_hot"].temp) == ("ss", 3.0, 125.0)
    assert CORNERS["tt"].res == "nom"


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        read_corners(tmp_path / "none.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(SizingError, match="can't be read"):
        read_corners(path)


def test_corner_without_a_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(SizingError, match="vdd"):
        read_corners(path)


def test_missing_sizing_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(SizingError, match="ss_hot, ff_cold"):
        read_corners(path)
