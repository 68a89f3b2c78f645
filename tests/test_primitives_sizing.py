import pytest

from blocks.csdac9.sizing import SizingError
from blocks.primitives import sizing


def test_mirror_sigma_against_hand_number():
    # 1.1 x 3 /V x 12 mV um x sqrt((1 + 1/4) / (1 x 8 um x 6 um)) = 0.0396 V x 0.161374 = 0.63904 %
    assert sizing.mirror_sigma(3.0, 0.012, 8.0, 6.0, 1, gain=1.1) == pytest.approx(0.0063904, rel=1e-4)
    assert sizing.mirror_area(3.0, 0.012, 0.0063904, 1, gain=1.1) == pytest.approx(48.0, rel=1e-3)


def test_offset_sigma_against_hand_number():
    # 8.2 mV um x sqrt(2 / (4 x 16 um x 6 um)) = 8.2 mV x 0.0721688 = 0.591784 mV
    assert sizing.offset_sigma(0.0082, 16.0, 6.0, 4) == pytest.approx(0.591784e-3, rel=1e-5)
    assert sizing.offset_area(0.0082, 0.591784e-3, 4) == pytest.approx(96.0, rel=1e-4)


def test_segment_keeps_the_drawing_rules():
    drawn = sizing.segment("pfet_g5v0d10v5", 1.2, 45.0)
    assert drawn["fingers"] in (2, 4)
    assert 1.0 <= drawn["w"] / drawn["fingers"] <= 10.0
    assert drawn["l"] >= 1.0 and drawn["w"] * drawn["l"] >= 45.0


@pytest.mark.parametrize("call", [
    lambda: sizing.segment("pfet_g5v0d10v5", 100.0, 100.0),
    lambda: sizing.segment("pfet_g5v0d10v5", 0.01, 4.0),
    lambda: sizing.mirror_sigma(3.0, 0.012, 8.0, 6.0, 0),
    lambda: sizing.offset_sigma(0.0082, -16.0, 6.0),
    lambda: sizing.limit("missing_row"),
], ids=["too wide for 4 fingers", "narrower than 2 fingers", "no copies", "negative width", "unknown row"])
def test_bad_input_is_refused(call):
    with pytest.raises(SizingError):
        call()
