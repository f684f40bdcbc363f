# ----------------------------------------------------------------
# test_trimcode.py  nominal trim code as deck parameters
# ----------------------------------------------------------------
import pytest

from tools.trimcode import parameters


def test_bits_in_order():
    text = parameters(0b10110)
    assert ".param trim4=1 trim3=0 trim2=1 trim1=1 trim0=0" in text


def test_out_of_range_code_fails():
    for code in (-1, 32, "16", None):
        with pytest.raises(ValueError):
            parameters(code)
