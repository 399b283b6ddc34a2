"""Loop bench arithmetic"""

import pytest

from model.bench import bits
from model.loopbench import pump_code


@pytest.mark.parametrize("kvco, code", [(-200e6, 6), (-560e6, 1), (-76.5e6, 15), (-2e9, 0)])
def test_pump_code_holds_gain_product(kvco, code):
    # Icp x |Kvco| / N near 510 uA MHz/V at N = 15, Icp = 10 uA + 5 uA x code
    assert pump_code(kvco) == code


def test_pump_code_ignores_sign_of_gain():
    assert pump_code(200e6) == pump_code(-200e6)


def test_bits_least_significant_first():
    assert bits(6, 3) == [0, 1, 1]
    assert bits(1, 4) == [1, 0, 0, 0]
