# Table interpolation
import numpy as np


class TableError(Exception):
    """A table that does not fit its index, holds holes, or is read outside its index."""


def _interval(index, value, axis):
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{axis} {value:.6g} lies outside the table ({index[0]:.6g} to {index[-1]:.6g})")
    position = int(np.searchsorted(index, value, side="right")) - 1
    return min(position, len(index) - 2)


def bilinear(index_1, index_2, table, value_1, value_2):
    """Liberty's interpolation between the four entries around a point; never extrapolates."""
    index_1, index_2, table = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(table, float)
    if table.shape != (len(index_1), len(index_2)) or len(index_1) < 2 or len(index_2) < 2:
        raise TableError(f"table of shape {table.shape} does not fit a {len(index_1)} x {len(index_2)} index")
    if np.isnan(table).any():
        raise TableError("table holds unmeasured entries")
    row, column = _interval(index_1, value_1, "index_1"), _interval(index_2, value_2, "index_2")
    x = (value_1 - index_1[row]) / (index_1[row + 1] - index_1[row])
    y = (value_2 - index_2[column]) / (index_2[column + 1] - index_2[column])
    corners = table[row:row + 2, column:column + 2]
    return float((1 - x) * (1 - y) * corners[0, 0] + (1 - x) * y * corners[0, 1]
                 + x * (1 - y) * corners[1, 0] + x * y * corners[1, 1])


def linear(index, values, value):
    """Linear interpolation of a one-dimensional table; never extrapolates."""
    index, values = np.asarray(index, float), np.asarray(values, float)
    if values.shape != (len(index),) or len(index) < 2:
        raise TableError(f"table of shape {values.shape} does not fit an index of {len(index)}")
    if np.isnan(values).any():
        raise TableError("table holds unmeasured entries")
    position = _interval(index, value, "index_1")
    share = (value - index[position]) / (index[position + 1] - index[position])
    return float((1 - share) * values[position] + share * values[position + 1])
