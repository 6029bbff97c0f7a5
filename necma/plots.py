"""DNL and INL per code of every mismatch sample, drawn from the linearity runs."""

import re
from pathlib import Path

from necma import measure

SAMPLE = re.compile(r"^(?P<where>.+)_sample_(?P<sample>\d+)$")
MAKE_SIGNOFF = "run make signoff first"


def samples(runs):
    """Per-code files of each condition's samples under a bench's run folder."""
    runs = Path(runs)
    if not runs.is_dir():
        raise measure.MeasureError(f"run folder {runs} not found; {MAKE_SIGNOFF}")
    groups = {}
    for folder in sorted(runs.iterdir()):
        match = SAMPLE.match(folder.name)
        if match and folder.is_dir():
            groups.setdefault(match.group("where"), []).append((int(match.group("sample")), folder / "codes.csv"))
    if not groups:
        raise measure.MeasureError(f"{runs} holds no sample folders; {MAKE_SIGNOFF}")
    return {where: [path for _, path in sorted(items)] for where, items in groups.items()}


def window(where, name):
    """The window a place's folder name gives, as in dnl_limit_0.5, or None."""
    match = re.search(rf"(?:^|_){name}_(-?[0-9.]+)(?:_|$)", where)
    return float(match.group(1)) if match else None


def draw(runs, out):
    """One PNG for each condition, DNL above and INL below, every sample a line."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for where, paths in samples(runs).items():
        figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
        for path in paths:
            dnl, inl = measure.read_codes(path)
            upper.plot(range(1, len(dnl) + 1), dnl, linewidth=0.6)
            lower.plot(range(len(inl)), inl, linewidth=0.6)
        for axis, name, key in ((upper, "DNL (LSB)", "dnl_limit"), (lower, "INL (LSB)", "inl_limit")):
            limit = window(where, key)
            if limit is not None:
                axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
                axis.axhline(-limit, color="black", linestyle="--", linewidth=0.8)
            axis.set_ylabel(name)
            axis.grid(True, linewidth=0.3)
        lower.set_xlabel("code")
        upper.set_title(f"{where.replace('_', ' ')}, {len(paths)} mismatch samples")
        figure.tight_layout()
        path = out / f"linearity_{where}.png"
        figure.savefig(path, dpi=120)
        plt.close(figure)
        written.append(path)
    return written


def selfcal_cells(runs, record):
    """Recovered and direct error of every cell in every self-measurement sample under runs, in LSB.

    Returns the cell names and, for each sample folder, its recovered errors,
    direct errors and gaps, in the order of the cells.
    """
    runs = Path(runs)
    if not runs.is_dir():
        raise measure.MeasureError(f"run folder {runs} not found; run the selfcal bench first")
    folders = sorted((folder for folder in runs.iterdir() if SAMPLE.match(folder.name) and folder.is_dir()),
                     key=lambda folder: (SAMPLE.match(folder.name).group("where"),
                                         int(SAMPLE.match(folder.name).group("sample"))))
    if not folders:
        raise measure.MeasureError(f"{runs} holds no sample folders; run the selfcal bench first")
    cells, found = None, {}
    for folder in folders:
        figures = measure.selfcal_figures(measure.read_readings(folder / "readings.txt"), record.bits,
                                          record.unary_bits)
        cells = figures["cells"]
        gaps = [found_value - direct for found_value, direct in zip(figures["recovered_lsb"], figures["direct_lsb"])]
        found[folder.name] = (figures["recovered_lsb"], figures["direct_lsb"], gaps)
    return cells, found


def worst_cells(cells, found, count=8):
    """Rows of the cells with the largest |gap| over the samples: cell, sample, recovered, direct, gap."""
    rows = []
    for index, cell in enumerate(cells):
        sample, (recovered, direct, gaps) = max(found.items(), key=lambda item: abs(item[1][2][index]))
        rows.append((cell, sample, recovered[index], direct[index], gaps[index]))
    return sorted(rows, key=lambda row: abs(row[4]), reverse=True)[:count]


def cell_grid(cells, values, order):
    """An 8 x 8 grid of each unary cell's value at its place in the order table; the binary place holds the
    value of the binary bit of larger magnitude."""
    by_cell = dict(zip(cells, values))
    binary = [value for cell, value in by_cell.items() if cell.startswith("b")]
    grid = []
    for row in order:
        line = []
        for number in row:
            if number == len(order) * len(order[0]):
                line.append(max(binary, key=abs) if binary else float("nan"))
            else:
                line.append(by_cell[f"u{number}"])
        grid.append(line)
    return grid


def draw_selfcal(runs, record, out):
    """selfcal_map.png from the readings of the samples under runs, and the rows of the worst cells."""
    cells, found = selfcal_cells(runs, record)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = selfcal_map(cells, found, record, out / "selfcal_map.png")
    return path, worst_cells(cells, found)


def selfcal_map(cells, found, record, path):
    """The largest |recovered| and |direct| error of each cluster over the samples in found, on the grid of the
    order table."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not record.order:
        raise measure.MeasureError(f"the design record of {record.name} has no order table")
    largest = []
    for part in (0, 1):
        largest.append([max((values[part][index] for values in found.values()), key=abs)
                        for index in range(len(cells))])
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.2))
    limit = max(abs(value) for values in largest for value in values)
    for axis, values, title in zip(axes, largest, ("recovered", "direct")):
        grid = cell_grid(cells, values, record.order)
        image = axis.imshow(grid, cmap="coolwarm", vmin=-limit, vmax=limit)
        for row, line in enumerate(record.order):
            for column, number in enumerate(line):
                axis.text(column, row, f"{grid[row][column]:.3f}", ha="center", va="center", fontsize=5.5)
        axis.set_title(f"{title} error (LSB)")
        axis.set_xticks(range(len(record.order[0])), [str(index + 1) for index in range(len(record.order[0]))])
        axis.set_yticks(range(len(record.order)), [str(index + 1) for index in range(len(record.order))])
    figure.colorbar(image, ax=axes, shrink=0.8)
    figure.suptitle(f"{record.name}: error of largest magnitude of each cluster over {len(found)} samples")
    path = Path(path)
    figure.savefig(path, dpi=130)
    plt.close(figure)
    return path
