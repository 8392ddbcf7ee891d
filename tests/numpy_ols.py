#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tests/numpy_ols.py : synthetic least-squares designs fitted by numpy
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import numpy

SEED = 20261223

# the ill-conditioned design must stay where QR and SVD agree to 1e-12
CONDITION_RANGE = (1e3, 1e4)

# ---------------------------------------------------------------------------
# Designs
# ---------------------------------------------------------------------------


def line(rng):
    x = rng.uniform(0.0, 10.0, 40)
    return "line", ["x"], [2.5, 0.8], 0.5, numpy.column_stack([x])


def factorial(rng):
    replicates = 10
    levels = (-1.0, 1.0)
    column_g = numpy.repeat([g for g in levels for _ in levels], replicates)
    column_l = numpy.repeat([l for _ in levels for l in levels], replicates)
    x = numpy.column_stack([column_g, column_l, column_g * column_l])
    return "factorial", ["G", "L", "GxL"], [4.0, 0.5, -1.25, 0.3], 0.4, x


def continuous(rng):
    size = 60
    x = numpy.column_stack([rng.normal(0.0, 1.0, size), rng.uniform(-5.0, 5.0, size), rng.normal(20.0, 3.0, size)])
    return "continuous", ["A", "B", "C"], [1.0, 2.0, -0.5, 0.25], 0.3, x


def collinear(rng):
    size = 50
    first = rng.normal(0.0, 1.0, size)
    second = first + 1e-3 * rng.normal(0.0, 1.0, size)
    return "collinear", ["P", "Q"], [1.0, 3.0, -2.0], 0.005, numpy.column_stack([first, second])


DESIGNS = [line, factorial, continuous, collinear]

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------


def fit(y, x):
    # estimates
    estimate, _, rank, singular = numpy.linalg.lstsq(x, y, rcond=None)
    observations, parameters = x.shape
    if rank != parameters:
        raise SystemExit(f"numpy_ols.py: design of rank {rank} for {parameters} terms")

    # residual variance
    residual = y - x @ estimate
    squared_error = float(residual @ residual)
    variance = squared_error / (observations - parameters)

    # The diagonal of inv(X'X) from the singular value decomposition sums only
    # positive terms, where inv(X'X) itself would square the condition number.
    _, values, right = numpy.linalg.svd(x, full_matrices=False)
    unscaled = (right.T ** 2) @ (1.0 / values ** 2)
    std_error = numpy.sqrt(variance * unscaled)

    # ratios
    total = float(((y - y.mean()) ** 2).sum())
    return {
        "estimate": estimate,
        "std_error": std_error,
        "t_ratio": estimate / std_error,
        "r_squared": numpy.array([1.0 - squared_error / total]),
        "condition": float(singular[0] / singular[-1]),
    }


def numbers(values):
    return " ".join(repr(float(value)) for value in values)


def block(rng, design):
    name, terms, known, sigma, regressors = design(rng)

    # response
    x = numpy.column_stack([numpy.ones(len(regressors)), regressors])
    y = x @ numpy.array(known) + rng.normal(0.0, sigma, len(x))
    fitted = fit(y, x)

    # text
    lines = [f"design {name}", f"sigma {numbers([sigma])}", "terms " + " ".join(terms), f"known {numbers(known)}"]
    lines += [f"row {numbers([response, *row])}" for response, row in zip(y, regressors)]
    lines += [f"{figure} {numbers(fitted[figure])}" for figure in ("estimate", "std_error", "t_ratio", "r_squared")]
    lines.append("end")
    return name, len(y), fitted["condition"], lines


def measured(path):
    """Designs of measured rows: a name, terms, rows of response and regressors."""
    designs = []
    name, terms, rows = None, None, []
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            words = text.split()
            if not words:
                raise SystemExit(f"numpy_ols.py: {path} line {number} is blank")
            keyword, rest = words[0], words[1:]
            if keyword == "design" and name is None and len(rest) == 1:
                name = rest[0]
            elif keyword == "terms" and name is not None and terms is None and rest:
                terms = rest
            elif keyword == "row" and terms is not None and len(rest) == len(terms) + 1:
                rows.append([float(value) for value in rest])
            elif keyword == "end" and rows:
                designs.append((name, terms, numpy.array(rows)))
                name, terms, rows = None, None, []
            else:
                raise SystemExit(f"numpy_ols.py: {path} line {number}: unexpected '{text.strip()}'")
    if name is not None or not designs:
        raise SystemExit(f"numpy_ols.py: {path} ends inside a design or holds none")
    return designs


def measured_block(name, terms, rows):
    y = rows[:, 0]
    x = numpy.column_stack([numpy.ones(len(rows)), rows[:, 1:]])
    fitted = fit(y, x)
    lines = [f"design {name}", "terms " + " ".join(terms)]
    lines += [f"row {numbers(row)}" for row in rows]
    lines += [f"{figure} {numbers(fitted[figure])}" for figure in ("estimate", "std_error", "t_ratio", "r_squared")]
    lines.append("end")
    return lines


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="Synthetic least-squares designs fitted by numpy")
    parser.add_argument("--output", required=True, help="reference text to write")
    parser.add_argument("--rows", help="measured designs to fit in place of the synthetic ones")
    arguments = parser.parse_args()

    if arguments.rows:
        text = [f"# numpy_ols.py numpy {numpy.__version__} rows {arguments.rows}"]
        for name, terms, rows in measured(arguments.rows):
            print(f"numpy_ols.py: {name}, {len(rows)} measured observations")
            text += measured_block(name, terms, rows)
        write(arguments.output, text)
        return

    rng = numpy.random.default_rng(SEED)
    text = [f"# numpy_ols.py numpy {numpy.__version__} seed {SEED}"]
    for design in DESIGNS:
        name, observations, condition, lines = block(rng, design)
        print(f"numpy_ols.py: {name}, {observations} observations, condition number of X {condition:.4g}")
        if design is collinear and not CONDITION_RANGE[0] <= condition <= CONDITION_RANGE[1]:
            raise SystemExit(f"numpy_ols.py: condition number {condition:.4g} is outside {CONDITION_RANGE}")
        text += lines

    write(arguments.output, text)
    print(f"numpy_ols.py: {len(DESIGNS)} designs written to {arguments.output}")


def write(path, text):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


if __name__ == "__main__":
    sys.exit(main())
