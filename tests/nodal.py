"""Nodal analysis of the small test networks"""
import numpy as np

Z0 = 50.0


def branch(matrix, a, b, admittance):
    """Stamp an admittance between nodes a and b, or from a to ground when b is None."""
    matrix[a, a] += admittance
    if b is not None:
        matrix[b, b] += admittance
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance


def two_port_s(matrix, ports, inner, z0=Z0):
    """Return the S matrix at the two ports, with the inner nodes reduced away."""
    reduced = (matrix[np.ix_(ports, ports)]
               - matrix[np.ix_(ports, inner)] @ np.linalg.solve(matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, ports)]))
    identity = np.eye(2)
    return np.linalg.solve(identity + z0 * reduced, identity - z0 * reduced)
