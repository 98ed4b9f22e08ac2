"""Compression point of a recorded sweep"""

import numpy as np
import pytest

from vband.measure import MeasureError
from vband.p1db import p1db


def compressed(inputs_dbm, gain_db, p1db_dbm):
    # gain that falls as the input power grows, exactly 1 dB down at p1db_dbm
    ratio = 10 ** ((np.asarray(inputs_dbm) - p1db_dbm) / 10)
    return gain_db - 10 * np.log10(1 + ratio * (10 ** 0.1 - 1))


def test_known_compression_point():
    inputs = np.arange(-50, -19, 2.0)
    assert p1db(inputs, compressed(inputs, 20, -27)) == pytest.approx(-27, abs=0.3)


def test_order_of_levels_does_not_matter():
    inputs = np.arange(-50, -19, 2.0)[::-1]
    assert p1db(inputs, compressed(inputs, 20, -33)) == pytest.approx(-33, abs=0.3)


def test_no_compression_in_range_fails():
    inputs = np.arange(-50, -19, 2.0)
    with pytest.raises(MeasureError):
        p1db(inputs, np.full(inputs.size, 20.0))


def test_garbled_levels_fail():
    with pytest.raises(MeasureError):
        p1db([-50, -48, float("nan")], [20, 20, 19])
