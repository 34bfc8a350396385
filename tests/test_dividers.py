import numpy as np
import pytest

from tomvara import dividers


def test_latest_picks_the_edge_at_or_before():
    edges = np.array([1.0, 2.0, 3.0])
    assert dividers.latest(edges, np.array([2.5, 3.0, 1.0])).tolist() == [2.0, 3.0, 1.0]


def test_latest_refuses_an_effect_before_any_cause():
    with pytest.raises(dividers.DividerError):
        dividers.latest(np.array([1.0, 2.0]), np.array([0.5]))
