"""Switching order of the unary cells of dac8s under the gradient models of the paper on magic-square layout."""

import argparse
import itertools
import json
import math
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from necma import design as design_record
from necma.grid import OrderError, check_grid

TITLE = "DA converter linearity improvement with layout technique using magic square"
DEFAULT_VALUES = Path("tests/fixtures/magic_square_values.json")
DEFAULT_OUT = Path("build/order")
DEFAULT_DESIGN = Path("designs/dac6.toml")
PFET = "sky130_fd_pr__pfet_01v8"

SIZE = 8
MAGIC_SUM = SIZE * (SIZE * SIZE + 1) // 2
ANGLES = tuple(range(0, 181, 5))

RANDOM_SEED = 1
SPREAD_SEED = 2
DRAWS = 1000
SEARCH_SEED = 1
SEARCH_STEPS = 40000

# The search scores an order by the 16-norm of every INL value, a smooth stand-in
# for the largest, with the quadratic model weighted against the linear one.
QUADRATIC_WEIGHT = 0.5
NORM = 16
START_TEMPERATURE = 0.02

# figures 19 and 21 give no ratio of the two gradients, so the project takes 2 to 1
COMBINED = {"linear larger": (1.0, 0.5), "quadratic larger": (0.5, 1.0)}
RATIOS = (0.25, 0.5, 1.0, 2.0, 4.0)
PERCENTILES = (5, 50, 95)
AGREE_SHARE = 0.9

# quadrants top left, top right, bottom left and bottom right. Figure 13 is not
# in the text, so the two squares of each kind are placed diagonally opposite.
PLACEMENT = ("A1", "B1", "B2", "A2")

# equal figures of two orders can differ in their last bits
TOLERANCE = 1e-9

# unit row
ROW_DRAIN_V = 0.9
ROW_PEAK_SHIFT_V = 3e-3


# gradient models

def coordinates(size):
    """Cell centres in pitches from the middle of the grid, x along a row and y up."""
    offsets = np.arange(size) - (size - 1) / 2
    x = np.tile(offsets, (size, 1))
    return x, -x.T


def peak_one(errors):
    """Zero mean and a largest error of exactly 1."""
    errors = np.asarray(errors, dtype=float)
    errors = errors - errors.mean()
    peak = np.abs(errors).max()
    if not peak > 0:
        raise OrderError("the gradient is flat over the grid")
    return errors / peak


def linear_errors(size, angle_deg):
    theta = math.radians(angle_deg)
    x, y = coordinates(size)
    return peak_one(round(math.cos(theta), 12) * x + round(math.sin(theta), 12) * y)


def quadratic_errors(size):
    x, y = coordinates(size)
    return peak_one(x ** 2 + y ** 2)


def combined_errors(size, angle_deg, linear_peak, quadratic_peak):
    return linear_peak * linear_errors(size, angle_deg) + quadratic_peak * quadratic_errors(size)


# grids and INL

def check_magic(grid, name="square"):
    grid = check_grid(grid, name)
    size = grid.shape[0]
    target = size * (size * size + 1) // 2
    lines = [(f"row {index + 1}", grid[index, :]) for index in range(size)]
    lines += [(f"column {index + 1}", grid[:, index]) for index in range(size)]
    lines += [("main diagonal", np.diag(grid)), ("other diagonal", np.diag(grid[:, ::-1]))]
    for label, line in lines:
        if int(line.sum()) != target:
            raise OrderError(f"{name}: {label} sums to {int(line.sum())}, not {target}")
    return grid


def check_concentric(grid, name="square"):
    """Every ring taken off leaves a magic square, down to the 2 x 2 centre, which cannot be one."""
    grid = check_magic(grid, name)
    size = grid.shape[0]
    cells = size * size
    for ring in range(1, (size - 2) // 2):
        inner = grid[ring:size - ring, ring:size - ring]
        width = size - 2 * ring
        target = width * (cells + 1) // 2
        sums = [("row", inner.sum(1)), ("column", inner.sum(0)),
                ("diagonal", np.array([np.trace(inner), np.trace(inner[:, ::-1])]))]
        for label, values in sums:
            for index, value in enumerate(values):
                if int(value) != target:
                    rings = f"{ring} ring{'s' if ring > 1 else ''}"
                    raise OrderError(f"{name}: with the outer {rings} removed, {label} {index + 1} of the "
                                     f"{width} x {width} square sums to {int(value)}, not {target}")
    return grid


def sequence(grid):
    """Flat cell indices in switching order."""
    return np.argsort(np.asarray(grid).ravel(), kind="stable")


def inl(grid, errors):
    """Endpoint INL after each step, in units of the peak cell error.

    The cell currents are I (1 + d e) with e the errors of the model. With errors
    of zero mean this is d times the endpoint INL in LSB at any amplitude d.
    """
    ordered = np.asarray(errors, dtype=float).ravel()[sequence(grid)]
    return np.concatenate([[0.0], np.cumsum(ordered - ordered.mean())])


def endpoint_inl(currents):
    """Endpoint INL in LSB of cell currents given in switching order."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise OrderError("endpoint INL needs at least two cell currents")
    totals = np.concatenate([[0.0], np.cumsum(currents)])
    lsb = totals[-1] / currents.size
    if not lsb > 0:
        raise OrderError("the cells carry no current in total")
    return totals / lsb - np.arange(currents.size + 1)


def peak(curve):
    return float(np.abs(curve).max())


def worst_angle(angles, values):
    """The angle of the largest value; the first of values equal within the tolerance."""
    if len(angles) != len(values) or not len(angles):
        raise OrderError(f"{len(angles)} angles against {len(values)} values")
    largest = max(values)
    index = next(position for position, value in enumerate(values) if value >= largest - TOLERANCE)
    return angles[index], float(values[index])


# orders

def regular(size=SIZE):
    return np.arange(1, size * size + 1).reshape(size, size)


def random_walk(size=SIZE, seed=RANDOM_SEED):
    return (np.random.default_rng(seed).permutation(size * size) + 1).reshape(size, size)


def four_square(square, placement=PLACEMENT, sequence_names=("A1", "A2", "B1", "B2"), turn=1):
    """The fully unary scheme of four squares: A1 and A2 are the square, B1 and B2 the square turned 90 degrees
    to the left (turn 1), and the k-th number of every square switches in the order of sequence_names."""
    square = check_grid(square, "square")
    size = square.shape[0]
    kinds = {"A": square, "B": np.rot90(square, turn)}
    grid = np.zeros((2 * size, 2 * size), dtype=int)
    quadrants = ((0, 0), (0, 1), (1, 0), (1, 1))
    if sorted(placement) != sorted(sequence_names):
        raise OrderError(f"placement {placement} does not hold the squares {sequence_names}")
    for (row, column), name in zip(quadrants, placement):
        step = sequence_names.index(name) + 1
        grid[row * size:(row + 1) * size, column * size:(column + 1) * size] = 4 * (kinds[name[0]] - 1) + step
    return check_grid(grid, "four-square order")


def model_rows(size, quadratic_weight=1.0):
    rows = [linear_errors(size, angle).ravel() for angle in ANGLES]
    rows.append(quadratic_weight * quadratic_errors(size).ravel())
    return np.array(rows)


def _power(values):
    squared = values * values
    for _ in range(int(math.log2(NORM)) - 1):
        squared = squared * squared
    return squared


def search(size=SIZE, seed=SEARCH_SEED, steps=SEARCH_STEPS):
    """An order of low INL under the linear model at every angle and the quadratic one.

    Annealing over swaps of two steps, from a random order, with a fixed seed and count of steps.
    """
    errors = model_rows(size, QUADRATIC_WEIGHT)
    count = size * size
    rng = np.random.default_rng(seed)
    order = rng.permutation(count)
    sums = np.cumsum(errors[:, order], axis=1)
    columns = _power(sums).sum(axis=0)
    total = float(columns.sum())
    best_total, best_order = total, order.copy()

    for step in range(steps):
        temperature = START_TEMPERATURE * (1 - step / steps)
        first, second = sorted(int(value) for value in rng.integers(0, count, 2))
        draw = rng.random()
        if first == second:
            continue

        # a swap of steps first and second moves the partial sums between them only
        change = errors[:, order[second]] - errors[:, order[first]]
        trial = sums[:, first:second] + change[:, None]
        trial_columns = _power(trial).sum(axis=0)
        trial_total = total - float(columns[first:second].sum()) + float(trial_columns.sum())
        rise = trial_total ** (1 / NORM) - total ** (1 / NORM)
        if rise <= 0 or (temperature > 0 and draw < math.exp(-rise / temperature)):
            order[first], order[second] = order[second], order[first]
            sums[:, first:second] = trial
            columns[first:second] = trial_columns
            total = trial_total
            if total < best_total:
                best_total, best_order = total, order.copy()

    grid = np.empty(count, dtype=int)
    grid[best_order] = np.arange(1, count + 1)
    return check_grid(grid.reshape(size, size), "searched order")


# sweeps

@dataclass
class Sweep:
    name: str
    grid: np.ndarray
    linear: np.ndarray
    quadratic: float
    combined: dict = field(default_factory=dict)

    def at(self, angle):
        return float(self.linear[ANGLES.index(angle)])

    def worst(self):
        return worst_angle(ANGLES, self.linear)


def sweep(name, grid):
    grid = check_grid(grid, name)
    size = grid.shape[0]
    linear = np.array([peak(inl(grid, linear_errors(size, angle))) for angle in ANGLES])
    quadratic = peak(inl(grid, quadratic_errors(size)))
    combined = {}
    for label, (linear_peak, quadratic_peak) in COMBINED.items():
        values = [peak(inl(grid, combined_errors(size, angle, linear_peak, quadratic_peak))) for angle in ANGLES]
        combined[label] = np.array(values)
    return Sweep(name, grid, linear, quadratic, combined)


def spread(size, draws=DRAWS, seed=SPREAD_SEED, chunk=100):
    """Largest INL of random orders: linear and combined at every angle (draws x angles), and quadratic."""
    rows = model_rows(size)
    combined = {label: np.array([combined_errors(size, angle, *peaks).ravel() for angle in ANGLES])
                for label, peaks in COMBINED.items()}
    rng = np.random.default_rng(seed)
    orders = np.array([rng.permutation(size * size) for _ in range(draws)])
    linear, quadratic = [], []
    mixed = {label: [] for label in COMBINED}
    for start in range(0, draws, chunk):
        part = orders[start:start + chunk]
        sums = np.abs(np.cumsum(rows[:, part], axis=2)).max(axis=2)
        linear.append(sums[:-1].T)
        quadratic.append(sums[-1])
        for label, table in combined.items():
            mixed[label].append(np.abs(np.cumsum(table[:, part], axis=2)).max(axis=2).T)
    return {"linear": np.vstack(linear), "quadratic": np.concatenate(quadratic),
            "combined": {label: np.vstack(values) for label, values in mixed.items()}}


# the paper's values

NAMES = {"concentric": "concentric", "symmetric": "symmetric", "random_walk": "random walk"}


def load_values(path=DEFAULT_VALUES):
    path = Path(path)
    if not path.is_file():
        raise OrderError(f"paper values {path} not found (python -m necma.paper_values writes them)")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except json.JSONDecodeError as error:
        raise OrderError(f"{path}: not JSON ({error})") from None
    if data.get("source", {}).get("title", "").lower() != TITLE.lower():
        raise OrderError(f"{path}: source is not the paper '{TITLE}'")
    squares = {}
    for name in ("concentric", "symmetric"):
        entry = data.get("squares", {}).get(name)
        if not isinstance(entry, dict) or "rows" not in entry:
            raise OrderError(f"{path}: no {name} square")
        where = f"{path}: {name} square ({entry.get('where', 'figure ?')}, section {entry.get('section', '?')})"
        if not entry.get("readable", False):
            raise OrderError(f"{where} has unreadable cells: {entry.get('unreadable_cells', entry.get('reason'))}")
        grid = check_magic(entry["rows"], where)
        if grid.shape != (SIZE, SIZE):
            raise OrderError(f"{where} is {grid.shape[0]} x {grid.shape[1]}, not {SIZE} x {SIZE}")
        squares[name] = check_concentric(grid, where) if name == "concentric" else grid
    data["grids"] = squares

    scheme = data.get("scheme", {})
    try:
        turn = scheme["b_turn"]
        names = tuple(scheme["sequence"]["squares"])
    except (KeyError, TypeError):
        raise OrderError(f"{path}: the four-square scheme of section 5.1 is incomplete") from None
    if turn.get("degrees") != 90 or turn.get("direction") not in ("left", "right"):
        raise OrderError(f"{path}: square B is turned {turn.get('direction')} {turn.get('degrees')} degrees, "
                         "not 90 degrees")
    if sorted(names) != ["A1", "A2", "B1", "B2"]:
        raise OrderError(f"{path}: the switching sequence {names} does not take A1, A2, B1 and B2 in turn")
    data["turn"] = 1 if turn["direction"] == "left" else -1
    data["sequence_names"] = names
    angles = [entry["angle_deg"] for entry in data.get("inl_figures", {}).values() if "angle_deg" in entry]
    if not angles or any(angle not in ANGLES for angle in angles):
        raise OrderError(f"{path}: the angles of the paper's INL figures ({angles}) are not in the sweep")
    data["paper_angles"] = tuple(sorted(angles))

    findings = data.get("findings")
    if not isinstance(findings, dict) or not findings:
        raise OrderError(f"{path}: no findings of sections 5.2 and 6")
    models = ["linear", "quadratic"] + [f"combined_{label.replace(' ', '_')}" for label in COMBINED]
    for key, entry in findings.items():
        claim = entry.get("claim", {}) if isinstance(entry, dict) else {}
        if claim.get("model") not in models or claim.get("better") not in NAMES or claim.get("worse") not in NAMES:
            raise OrderError(f"{path}: finding {key} has no claim the study can judge: {claim}")
    return data


# study

CASES = {"8 x 8": "the unary array of dac8s, one square",
         "16 x 16": "the fully unary 8-bit scheme of section 5.1, four squares"}


@dataclass
class Study:
    values: dict
    sweeps: dict
    own: np.ndarray
    spreads: dict
    placements: list
    placement_names: list
    findings: list
    shortfalls: list


def orders(values, own):
    grids = values["grids"]
    names, turn = values["sequence_names"], values["turn"]
    first = {"regular": regular(SIZE), "random walk": random_walk(SIZE), "concentric": grids["concentric"],
             "symmetric": grids["symmetric"], "own": own}
    second = {"regular": regular(2 * SIZE), "random walk": random_walk(2 * SIZE)}
    for name in ("concentric", "symmetric", "own"):
        second[name] = four_square(first[name], PLACEMENT, names, turn)
    return {"8 x 8": first, "16 x 16": second}


def shortfalls(sweeps):
    """Where the project's order is worse than the best of the others."""
    own = sweeps["own"]
    others = [item for name, item in sweeps.items() if name != "own"]
    found = []
    for index, angle in enumerate(ANGLES):
        best = min(others, key=lambda item: item.linear[index])
        if own.linear[index] > best.linear[index] + TOLERANCE:
            found.append(f"linear at {angle} deg: {own.linear[index]:.3f} against {best.linear[index]:.3f} "
                         f"({best.name})")
    best = min(others, key=lambda item: item.quadratic)
    if own.quadratic > best.quadratic + TOLERANCE:
        found.append(f"quadratic: {own.quadratic:.3f} against {best.quadratic:.3f} ({best.name})")
    return found


def _figures(item, model, angles):
    """Worst INL over the angles and at each of the paper's angles, under one model."""
    if model == "quadratic":
        return {"worst": item.quadratic}
    values = item.linear if model == "linear" else item.combined[_combined_label(model)]
    result = {"worst": float(values.max())}
    for angle in angles:
        result[angle] = float(values[ANGLES.index(angle)])
    return result


def _combined_label(model):
    return model.replace("combined_", "").replace("_", " ")


def _spread_values(spread_table, model):
    if model == "quadratic":
        return {"worst": spread_table["quadratic"]}
    values = spread_table["linear"] if model == "linear" else spread_table["combined"][_combined_label(model)]
    return {"worst": values.max(axis=1), **{angle: values[:, ANGLES.index(angle)] for angle in ANGLES}}


def _by_angle(item, model):
    """An order's largest INL at every angle of the sweep, or its one quadratic figure."""
    if model == "quadratic":
        return np.array([item.quadratic])
    return item.linear if model == "linear" else item.combined[_combined_label(model)]


def _spread_by_angle(spread_table, model):
    if model == "quadratic":
        return spread_table["quadratic"][:, None]
    return spread_table["linear"] if model == "linear" else spread_table["combined"][_combined_label(model)]


@dataclass
class Finding:
    key: str
    section: str
    printed: str
    model: str
    better: str
    worse: str
    case: str
    figures: dict
    draws: dict
    draws_every_angle: float | None
    placements: tuple
    status: str
    partial: tuple = ()


def judge(key, entry, case, sweeps, spread_table, angles, placement_sweeps=None):
    claim = entry["claim"]
    model, better, worse = claim["model"], NAMES[claim["better"]], NAMES[claim["worse"]]
    figures = {name: _figures(sweeps[name], model, angles) for name in (better, worse)}
    holds = {point: figures[better][point] < figures[worse][point] - TOLERANCE for point in figures[better]}

    draws, draws_every_angle = {}, None
    if "random walk" in (better, worse):
        other = worse if better == "random walk" else better
        table = _spread_values(spread_table, model)
        for point in figures[other]:
            random = table[point]
            if better == "random walk":
                share = random < figures[other][point] - TOLERANCE
            else:
                share = figures[other][point] < random - TOLERANCE
            draws[point] = float(np.mean(share))
        if model != "quadratic":
            random, fixed = _spread_by_angle(spread_table, model), _by_angle(sweeps[other], model)
            held = random < fixed - TOLERANCE if better == "random walk" else fixed < random - TOLERANCE
            draws_every_angle = float(np.mean(held.all(axis=1)))

    # placements at which the finding holds at every angle, at some and at none
    placements, partial = (), []
    if placement_sweeps:
        counts = [0, 0, 0]
        for index, sweeps_at in enumerate(placement_sweeps):
            first, second = _by_angle(sweeps_at[better], model), _by_angle(sweeps_at[worse], model)
            held = first < second - TOLERANCE
            counts[0 if held.all() else 1 if held.any() else 2] += 1
            if held.any() and not held.all():
                partial.append((index, tuple((ANGLES[point], float(first[point]), float(second[point]))
                                             for point in np.flatnonzero(held))))
        placements = tuple(counts)

    shares = list(draws.values()) or [1.0]
    if all(holds.values()) and min(shares) >= AGREE_SHARE:
        status = "agrees"
    elif not any(holds.values()) and (not draws or max(shares) <= 1 - AGREE_SHARE):
        status = "disagrees"
    else:
        status = "depends on the draw" if draws else "depends on the angle"
    if placements:
        every, some, none = placements
        total = sum(placements)
        if status == "agrees" and every < total:
            status = "depends on the placement" if none else \
                f"agrees at {every} of {total} placements, depends on the angle at {some}"
        elif status == "disagrees" and none < total:
            status = "depends on the placement" if every else \
                f"disagrees at {none} of {total} placements, depends on the angle at {some}"
    return Finding(key, entry["section"], entry["printed"], model, better, worse, case, figures, draws,
                   draws_every_angle, placements, status, tuple(partial))


def run(values_path=DEFAULT_VALUES, steps=SEARCH_STEPS, draws=DRAWS):
    values = load_values(values_path)
    own = search(SIZE, SEARCH_SEED, steps)
    grids = orders(values, own)
    sweeps = {case: {name: sweep(name, grid) for name, grid in items.items()} for case, items in grids.items()}
    spreads = {case: spread(grid_size, draws) for case, grid_size in (("8 x 8", SIZE), ("16 x 16", 2 * SIZE))}

    names, turn = values["sequence_names"], values["turn"]
    placements, placement_names = [], list(itertools.permutations(names))
    for placement in placement_names:
        placements.append({name: sweep(name, four_square(values["grids"][name], placement, names, turn))
                           for name in ("concentric", "symmetric")}
                          | {"random walk": sweeps["16 x 16"]["random walk"]})

    findings = []
    for key, entry in values["findings"].items():
        for case in CASES:
            findings.append(judge(key, entry, case, sweeps[case], spreads[case], values["paper_angles"],
                                  placements if case == "16 x 16" else None))
    return Study(values, sweeps, own, spreads, placements, placement_names, findings, shortfalls(sweeps["8 x 8"]))


def crossover(study, case="8 x 8", ratios=RATIOS):
    """Worst INL over the angles of the concentric square and the random walk drawn, against the ratio
    of the quadratic peak to the linear one."""
    size = SIZE if case == "8 x 8" else 2 * SIZE
    rows = []
    for ratio in ratios:
        row = [ratio]
        for name in ("concentric", "random walk", "symmetric", "own"):
            grid = study.sweeps[case][name].grid
            row.append(max(peak(inl(grid, combined_errors(size, angle, 1.0, ratio))) for angle in ANGLES))
        rows.append(row)
    return rows


# text

def _table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


def order_table(study, case, angles):
    header = ["order", "worst linear", "at angle"] + [f"at {angle} deg" for angle in angles] + \
        ["quadratic"] + [f"combined, {label}" for label in COMBINED]
    rows = []
    for name, item in study.sweeps[case].items():
        angle, value = item.worst()
        rows.append([name, f"{value:.3f}", f"{angle} deg"] + [f"{item.at(angle):.3f}" for angle in angles] +
                    [f"{item.quadratic:.3f}"] + [f"{item.combined[label].max():.3f}" for label in COMBINED])
    table = study.spreads[case]
    columns = [table["linear"].max(axis=1)] + [table["linear"][:, ANGLES.index(angle)] for angle in angles] + \
        [table["quadratic"]] + [table["combined"][label].max(axis=1) for label in COMBINED]
    for percent in PERCENTILES:
        figures = [f"{np.percentile(column, percent):.3f}" for column in columns]
        rows.append([f"random, {percent}th percentile", figures[0], "-"] + figures[1:])
    return _table(header, rows)


def share_text(share):
    """A share in percent to 0.1%, or finer where a share short of 1 would print as 100.0%
    or one above 0 as 0.0%."""
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 <= share <= 1:
        raise OrderError(f"share {share!r} is not a number from 0 to 1")
    for digits in range(1, 17):
        text = f"{100 * share:.{digits}f}"
        if (float(text) == 100) == (share == 1) and (float(text) == 0) == (share == 0):
            return f"{text}%"
    raise OrderError(f"share {share!r} cannot be told from 0 or 1")


def _claim(item):
    return f"{item.model.replace('_', ' ')}: {item.better} beats {item.worse}"


def partial_table(study, item):
    header = ["top left", "top right", "bottom left", "bottom right", "angles at which it holds (better / worse)"]
    rows = [list(study.placement_names[index]) +
            [", ".join(f"{angle} deg {first:.3f} / {second:.3f}" for angle, first, second in held)]
            for index, held in item.partial]
    return _table(header, rows)


def finding_table(study, angles):
    header = ["finding", "section", "case", "figures (better / worse)", "draws", "draws, every angle",
              "placements (every / some / no angle)", "status"]
    rows = []
    for item in study.findings:
        points = ["worst"] + [angle for angle in angles if angle in item.figures[item.better]]
        figures = ", ".join(f"{'worst' if point == 'worst' else f'{point} deg'} "
                            f"{item.figures[item.better][point]:.3f} / {item.figures[item.worse][point]:.3f}"
                            for point in points)
        draws = ", ".join(share_text(item.draws[point]) for point in points) if item.draws else "-"
        every = "-" if item.draws_every_angle is None else share_text(item.draws_every_angle)
        placements = " / ".join(str(count) for count in item.placements) if item.placements else "-"
        rows.append([_claim(item), item.section, item.case, figures, draws, every, placements, item.status])
    return _table(header, rows)


def grid_text(grid):
    width = len(str(grid.size))
    return "\n".join(" ".join(str(int(value)).rjust(width) for value in row) for row in grid)


def report(study, steps=SEARCH_STEPS):
    angles = study.values["paper_angles"]
    parts = [f"Switching orders under the gradient models of '{TITLE}', section 3.",
             f"INL in units of the peak cell error; linear model at {ANGLES[0]} to {ANGLES[-1]} deg "
             f"in {ANGLES[1] - ANGLES[0]} deg steps.",
             f"random walk seed {RANDOM_SEED}; own order searched with seed {SEARCH_SEED} over {steps} steps; "
             f"draws: share of {len(study.spreads['8 x 8']['quadratic'])} random orders (seed {SPREAD_SEED}) "
             "for which the finding holds at each point and at every angle; placements: quadrant placements "
             "of section 5.1 at which it holds at every angle, at some angles and at none.",
             ""]
    for case, text in CASES.items():
        parts += [f"{case}: {text}", order_table(study, case, angles), ""]
    parts += ["Findings of sections 5.2 and 6", finding_table(study, angles), ""]
    for item in study.findings:
        if item.partial and not item.draws:
            parts += [f"{item.case}, {_claim(item)}: placements at which it holds at some angles only",
                      partial_table(study, item), ""]
    header = ["quadratic / linear peak", "concentric", "random walk", "symmetric", "own"]
    for case in CASES:
        rows = [[f"{row[0]:g}"] + [f"{value:.3f}" for value in row[1:]] for row in crossover(study, case)]
        parts += [f"{case}, combined model: worst INL over the angles", _table(header, rows), ""]
    parts += ["Own order (place 64 holds bits 1 and 0 and the reference cell)", grid_text(study.own), ""]
    if study.shortfalls:
        parts += ["own order worse than the best of the others:"] + [f"  {text}" for text in study.shortfalls]
    else:
        parts.append("own order: no worse than the best of the others under the linear model at every angle "
                     "and under the quadratic model")
    return "\n".join(parts)


def record_text(grid, steps=SEARCH_STEPS):
    rows = ",\n".join("  [" + ", ".join(str(int(value)) for value in row) + "]" for row in grid)
    return ("# switching order of the unary cells of dac8s, generated by necma order\n"
            "# place 64 holds bits 1 and 0 and the reference cell\n"
            "[switching_order]\n"
            f"seed = {SEARCH_SEED}\n"
            f"steps = {steps}\n"
            f"rows = [\n{rows},\n]\n")


def draw(study, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for case in CASES:
        figure, axis = plt.subplots(figsize=(8, 5))
        for name, item in study.sweeps[case].items():
            axis.plot(ANGLES, item.linear, marker=".", linewidth=1,
                      label=f"{name} (quadratic {item.quadratic:.2f})")
        axis.set_yscale("log")
        axis.set_xlabel("angle of the linear gradient (deg)")
        axis.set_ylabel("largest |INL| (peak cell error)")
        axis.set_title(f"{case}: linear gradient, equation 3")
        axis.set_xticks(range(0, 181, 30))
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=8)
        figure.tight_layout()
        path = out / f"inl_angle_{case.replace(' ', '')}.png"
        figure.savefig(path, dpi=120)
        plt.close(figure)
        written.append(path)
    return written


# ngspice cross-check

def unit_gm_id(design_path=DEFAULT_DESIGN):
    path = Path(design_path)
    if not path.is_file():
        raise OrderError(f"design record {path} not found")
    try:
        value = tomllib.loads(path.read_text())["prediction"]["unit_gm_id"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError):
        raise OrderError(f"{path}: no [prediction] unit_gm_id") from None
    if not isinstance(value, (int, float)) or not value > 0:
        raise OrderError(f"{path}: unit_gm_id = {value!r} is not a positive number")
    return float(value)


def threshold_errors(shifts_v, gm_id):
    """Current errors that a rise of |Vt| gives each unit, to first order."""
    return -gm_id * np.asarray(shifts_v, dtype=float)


def row_shifts(count=SIZE, peak_v=ROW_PEAK_SHIFT_V):
    """A |Vt| gradient along a row, zero in the middle and peak_v at the last unit."""
    x, _ = coordinates(count)
    return peak_v * x[0] / x[0].max()


def row_deck(record, shifts_v, drain_v=ROW_DRAIN_V, process="tt", temperature=27):
    from necma import spice

    unit, diode = record.unit_source, record.bias_diode
    lines = [f"* row of {len(shifts_v)} unit sources of {record.name} with a threshold gradient",
             spice.model_line(process), f".temp {temperature}",
             f"vsup vdd 0 {record.vdd_v}", f"ibias bias 0 {record.unit_current_a:g}",
             f"xdiode bias bias vdd vdd {PFET} w={diode.w_um} l={diode.l_um}"]
    # the kit's subcircuit sets delvto inside itself and takes no such parameter, so
    # each shift is a source in series with the gate, which moves vsg as a |Vt| rise would
    for index, shift in enumerate(shifts_v):
        lines += [f"vshift{index} g{index} bias {shift:.9e}",
                  f"xunit{index} d{index} g{index} vdd vdd {PFET} w={unit.w_um} l={unit.l_um}",
                  f"vdrain{index} d{index} 0 {drain_v}"]
    lines += [".control", "op"]
    for index in range(len(shifts_v)):
        lines.append(f"print i(vdrain{index}) {'>' if index == 0 else '>>'} op.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(path, count):
    path = Path(path)
    if not path.is_file():
        raise OrderError(f"operating point {path} not found")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r"^\s*i\(vdrain(\d+)\)\s*=\s*(\S+)\s*$", line, re.I)
        if not match:
            raise OrderError(f"{path}:{number}: unparsed line {line!r}")
        try:
            values[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise OrderError(f"{path}:{number}: unparsed value {line!r}") from None
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise OrderError(f"{path}: no current for units {missing}")
    currents = np.array([values[index] for index in range(count)])
    if not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise OrderError(f"{path}: a unit carries no current into its drain source: {currents}")
    return currents


@dataclass
class RowCheck:
    shifts_v: np.ndarray
    currents_a: np.ndarray
    simulated: np.ndarray
    model: np.ndarray
    simulated_inl: float
    model_inl: float


def row_check(record, gm_id, folder, peak_v=ROW_PEAK_SHIFT_V):
    from necma import spice

    shifts = row_shifts(SIZE, peak_v)
    folder = Path(folder)
    spice.run(row_deck(record, shifts), folder, outputs=("op.txt",))
    currents = read_currents(folder / "op.txt", len(shifts))
    simulated = currents / currents.mean() - 1
    model = threshold_errors(shifts, gm_id)
    order = np.arange(1, SIZE + 1).reshape(1, SIZE)
    return RowCheck(shifts, currents, simulated, model, peak(endpoint_inl(currents)),
                    peak(inl(order, model)))


def row_text(check, gm_id):
    header = ["unit", "|Vt| shift (mV)", "current (uA)", "error, ngspice (%)", "error, model (%)"]
    rows = [[index + 1, f"{1e3 * shift:+.3f}", f"{1e6 * current:.5f}", f"{100 * simulated:+.3f}",
             f"{100 * model:+.3f}"]
            for index, (shift, current, simulated, model) in
            enumerate(zip(check.shifts_v, check.currents_a, check.simulated, check.model))]
    return "\n".join([f"row of {SIZE} units, gm/ID {gm_id:.2f} /V from the design record",
                      _table(header, rows),
                      f"largest |INL| of the row, regular order: ngspice {check.simulated_inl:.4f} LSB, "
                      f"model {check.model_inl:.4f} LSB"])


# command

def add_arguments(parser):
    parser.add_argument("--values", default=str(DEFAULT_VALUES), help="the paper's values")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder of the plots and the order table")
    parser.add_argument("--spice", action="store_true", help="also run the row of unit sources in ngspice")
    parser.add_argument("--design", default=str(DEFAULT_DESIGN), help="the record whose unit the row takes")
    return parser


def command(arguments):
    from necma import spice

    try:
        study = run(arguments.values)
        print(report(study))
        out = Path(arguments.out)
        for path in draw(study, out):
            print(f"wrote {path}")
        table = out / "switching_order.toml"
        table.write_text(record_text(study.own))
        print(f"wrote {table}")
        if arguments.spice:
            record = design_record.load(arguments.design)
            gm_id = unit_gm_id(arguments.design)
            with tempfile.TemporaryDirectory() as folder:
                print()
                print(row_text(row_check(record, gm_id, folder), gm_id))
    except (OrderError, design_record.DesignError, spice.SpiceError) as error:
        print(f"necma: {error}", file=sys.stderr)
        return 2
    return 1 if study.shortfalls else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="necma order",
                                     description="switching orders of the unary array under the paper's gradients")
    add_arguments(parser)
    return command(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
