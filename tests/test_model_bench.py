import re

import numpy as np
import pytest

from huerta_pa import model_bench
from huerta_pa.model_bench import grid, grid_source


def pwl_points(line):
    body = re.search(r"pwl\(v\(\w+\), (.*)\)", line).group(1)
    values = [float(word) for word in body.split(",")]
    return values[0::2], values[1::2]


def test_grid_joins_its_pieces_without_repeating_the_joint():
    axis = grid(((0.0, 1.0, 0.25), (1.0, 3.0, 1.0)))
    assert np.allclose(axis, [0.0, 0.25, 0.5, 0.75, 1.0, 2.0, 3.0])


@pytest.mark.parametrize("pieces", [
    ((0.0, 1.0, 0.3),),  # not a whole number of steps
    ((0.0, 1.0, 0.25), (1.5, 2.0, 0.25)),  # gap between pieces
    ((0.0, 1.0, 2.0),),  # step longer than the piece
])
def test_grid_refuses_pieces_that_do_not_tile(pieces):
    with pytest.raises(ValueError):
        grid(pieces)


def test_grid_source_puts_corners_only_where_the_step_changes():
    axis = grid(((-1.0, 0.2, 0.2), (0.2, 3.0, 0.05)))
    line = grid_source("gate", "gate", axis)
    assert line.startswith("bgate gate 0 v=pwl(v(gate_index), ")
    index, value = pwl_points(line)
    assert index == [0, 6, axis.size - 1]
    assert np.allclose(np.interp(np.arange(axis.size), index, value), axis, atol=1e-9)


def test_grid_source_of_one_point_is_a_constant():
    assert grid_source("drain", "drain", np.array([0.5])) == "bdrain drain 0 v=0.5\n"


def test_table_grids_hold_the_knee_check_and_the_bias_on_their_fine_pieces():
    drain = grid(model_bench.DRAIN_PIECES)
    gate = grid(model_bench.GATE_PIECES)
    assert np.any(np.isclose(drain, model_bench.KNEE_DRAIN_V, atol=1e-9))
    assert np.allclose(np.diff(drain[drain <= 1.5 + 1e-9]), 0.05)
    assert np.allclose(np.diff(gate[gate >= 0.2 - 1e-9]), 0.05)
    assert drain[0] == 0.0 and np.isclose(drain[-1], 6.5)
    assert gate[0] == -1.0 and np.isclose(gate[-1], 3.0)
