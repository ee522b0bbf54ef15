import pytest

from lumir.prbs import PERIOD, check, prbs7


def test_period_is_127():
    bits = prbs7(0x5A, 3 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD] == bits[2 * PERIOD:]
    for shift in range(1, PERIOD):
        assert bits[shift:shift + PERIOD] != bits[:PERIOD]


def test_balance():
    bits = prbs7(0x01)
    assert len(bits) == PERIOD
    assert bits.count(1) == 64
    assert bits.count(0) == 63


def test_first_bits_by_hand():
    # seed 0x7f: the seven bits before the first are all ones
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert prbs7(0x7F, len(expected)) == expected


def test_checker_agrees():
    bits = prbs7(0x33, 300)
    assert check(bits) == []
    bits[150] ^= 1
    assert 150 in check(bits)


@pytest.mark.parametrize("seed", [0, 128, -1, 1000])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs7(seed)


@pytest.mark.parametrize("seed", [1.0, "1", None, True])
def test_seed_that_is_not_an_int_fails(seed):
    with pytest.raises(TypeError):
        prbs7(seed)


def test_bad_count_fails():
    with pytest.raises(ValueError):
        prbs7(1, -1)
