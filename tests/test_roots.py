import math

import pytest

from mazetta.roots import solve


@pytest.mark.parametrize("low, high", [(0.0, 2.0), (2.0, 0.0)])
def test_finds_a_root_from_either_end(low, high):
    assert solve(lambda x: x * x - 2, low, high) == pytest.approx(math.sqrt(2), abs=1e-9)


def test_finds_the_root_of_a_falling_function():
    assert solve(lambda x: math.exp(-x) - 0.5, 0.0, 5.0) == pytest.approx(math.log(2), abs=1e-9)


def test_an_end_that_is_a_root_is_returned():
    assert solve(lambda x: x - 1.0, 1.0, 3.0) == 1.0


def test_refuses_a_bracket_without_a_sign_change():
    with pytest.raises(ValueError):
        solve(lambda x: x * x + 1, -1.0, 1.0)


def test_stops_after_its_count_of_steps():
    calls = []

    def slow(x):
        calls.append(x)
        return x**9 - 1e-9

    solve(slow, 0.0, 1.0, steps=5)
    assert len(calls) == 2 + 5
