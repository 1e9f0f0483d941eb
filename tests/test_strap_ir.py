"""Tests of the strap calculation."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import strap_ir as s  # noqa: E402


def test_bit_map_has_binary_weights_and_one_spare():
    counts = {}
    for c in range(16):
        for r in range(16):
            counts[s.bitof(c, r)] = counts.get(s.bitof(c, r), 0) + 1
    assert [counts[b] for b in range(8)] == [1, 2, 4, 8, 16, 32, 64, 128]
    assert counts[None] == 1


def test_a_node_that_draws_current_falls_below_the_feed():
    # a current drawn at a row strap node pulls it below the feed, the reference
    net = s.Network(s.NET["VIN"], 0.1)
    v = net.drops({("u", 1, 0): 1e-3})
    assert v[net.names[("u", 1, 0)]] < 0
    assert v[0] == 0.0  # the feed is the reference


def test_no_resistance_gives_ideal_units():
    vin, vout = s.Network(s.NET["VIN"], 1e-9), s.Network(s.NET["VOUT"], 1e-9)
    for code in (1, 127, 128, 255):
        assert s.array_current(code, vin, vout) == pytest.approx(code * s.I0, rel=1e-9)


def test_drop_lowers_the_current_and_scales_with_sheet_resistance():
    codes = (1, 128, 255)
    dev = {}
    for rsh in (0.05, 0.1):
        vin, vout = s.Network(s.NET["VIN"], rsh), s.Network(s.NET["VOUT"], rsh)
        dev[rsh] = np.array([s.array_current(k, vin, vout) - k * s.I0 for k in codes])
    assert np.all(dev[0.1] < 0)  # VIN falls and VOUT rises where current flows: less current
    # the shortfall is linear in the strap resistance at these small drops: twice, not four times
    assert dev[0.1][-1] / dev[0.05][-1] == pytest.approx(2.0, rel=0.02)
