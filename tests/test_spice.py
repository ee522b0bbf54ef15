import pytest

from lumir import spice


def test_header_without_seed_has_mismatch_off():
    text = spice.header("tt")
    assert ".param MC_MM_SWITCH=0" in text
    assert ".option seed=1" in text


def test_header_with_seed_switches_mismatch_on():
    text = spice.header("tt", seed=7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("name, process, res, vdd, temp", [
    ("ss_lowrc_hot", "ss", "low", 1.71, 105),
    ("ff_highrc_cold", "ff", "high", 1.89, -40),
    ("ff_lowv_hot", "ff", "nom", 1.71, 105),
])
def test_crossed_corner_headers(name, process, res, vdd, temp):
    text = spice.header(name)
    assert f"parameters_fet_{process}.spice" in text
    assert f"parameters_res_{res}.spice" in text
    assert f".param vdd={vdd}" in text
    assert f".temp {temp}" in text


def test_crossed_corners_are_six_and_new():
    crossed = spice.crossed_corners()
    assert len(crossed) == 6
    assert not set(crossed) & set(spice.corners())


def test_unknown_corner_raises():
    with pytest.raises(KeyError):
        spice.header("nokit_tt")
