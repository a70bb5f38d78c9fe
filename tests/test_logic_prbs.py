import numpy as np
import pytest

from bobsled import prbs


def test_prbs15_follows_its_polynomial():
    bits = prbs.prbs15(200)
    assert np.array_equal(bits[15:], bits[1:-14] ^ bits[:-15])


def test_prbs15_has_the_full_period():
    bits = prbs.prbs15(32767 + 64)
    assert np.array_equal(bits[32767:], bits[:64])
    for factor in (7, 31, 151):
        short = 32767 // factor
        assert not np.array_equal(bits[short:short + 64], bits[:64])
    assert bits[:32767].sum() == 16384


def test_prbs15_first_bits_from_the_all_ones_seed():
    assert list(prbs.prbs15(16)) == [0] * 14 + [1, 0]


def test_prbs7_is_unchanged():
    assert list(prbs.prbs7(10)) == [0] * 6 + [1, 0, 0, 0]


@pytest.mark.parametrize("seed", [0, 1 << 15, -1])
def test_prbs15_refuses_a_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs.prbs15(8, seed)
