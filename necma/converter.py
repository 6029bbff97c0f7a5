"""The arithmetic of the report on self-correcting converters, printed beside the report's own values."""

import functools
import json
import math
import re
from dataclasses import dataclass, replace
from fractions import Fraction
from pathlib import Path

import numpy as np

DEFAULT_VALUES = Path("tests/fixtures/report_values.json")
BITS = 10

# The code edges and every threshold of both searches lie on multiples of
# 1/2 LSB. Inputs sit just either side of each 1/8 LSB, so the first failing
# error is found to within INPUT_OFFSET.
INPUT_SPACING = 1 / 8
INPUT_OFFSET = 1 / 1024
GROWTH_STEPS = 16
BISECTION_STEPS = 40
SIMULATION_TOLERANCE = 2 * INPUT_OFFSET

# a settling error below half an LSB at the last step, which has no redundancy
LAST_STEP_BOUND = 0.5

SOLVER_STEPS = 200
SETTLING_TOLERANCE = 1e-9

AGREES = "agrees"
EXPLAINED = "explained"
ESTIMATE = "printed kept"
UNREADABLE = "unreadable"
PRINTED = "printed only"
RESTATED = "restated"
CHECKED = "checked"
DIFFERS = "DIFFERS"
STATUSES = (AGREES, EXPLAINED, ESTIMATE, UNREADABLE, PRINTED, RESTATED, CHECKED, DIFFERS)

COMPARED = "compared"


class ConverterError(Exception):
    pass


# searches

@dataclass(frozen=True)
class Form:
    """q(k) = next_weight p(k+1) + constant + sum_weight (p(k+2) + ... + p(M)), in LSB."""
    next_weight: float
    constant: float
    sum_weight: float

    def __str__(self):
        return (f"q(k) = {self.next_weight:g} p(k+1) + {self.constant:g} "
                f"+ {self.sum_weight:g} (p(k+2) + ... + p(M))")


@dataclass(frozen=True)
class Search:
    name: str
    equation: str
    section: str
    bits: int = BITS
    form: Form = None

    @property
    def full_scale(self):
        return 2 ** self.bits

    def weight(self, step):
        """p(k) in LSB; p(M + 1) is the half-width of the last step's outcome."""
        if step == self.steps + 1:
            return self.last_weight
        if not 1 <= step <= self.steps:
            raise ConverterError(f"{self.name}: no step {step}")
        return 2.0 ** (self.steps - step)


@dataclass(frozen=True)
class ThreeComparators(Search):
    name: str = "three comparators"
    equation: str = "1-1"
    section: str = "4(1)①"
    moves: tuple = (-3, -1, 1, 3)
    last_weight: float = 0.5

    @property
    def steps(self):
        return self.bits - 1

    @property
    def start(self):
        return self.full_scale / 2

    def offsets(self, step):
        return (-self.weight(step), 0.0, self.weight(step))


@dataclass(frozen=True)
class TwoComparators(Search):
    name: str = "two comparators"
    equation: str = "1-3"
    section: str = "4(1)②"
    moves: tuple = (-1, 0, 1)
    last_weight: float = 1.0

    @property
    def steps(self):
        return self.bits

    # the centres are code centres, so the first one is half an LSB below V_FS / 2
    @property
    def start(self):
        return self.full_scale / 2 - 0.5

    def offsets(self, step):
        half = self.weight(step + 1) / 2
        return (-half, half)


def equation_form(data, label):
    return Form(*(field(data, "equations", label, "form", key) for key in ("next_weight", "constant", "sum_weight")))


def searches(data, bits=None):
    """Both binary searches, with q(k) by equations 1-1 and 1-3 as the comparison data reads them."""
    bits = int(value(data, "table_1", "bits")) if bits is None else bits
    return (ThreeComparators(bits=bits, form=equation_form(data, ThreeComparators.equation)),
            TwoComparators(bits=bits, form=equation_form(data, TwoComparators.equation)))


def redundancy(search, step):
    """q(k) in LSB by equation 1-1 or 1-3."""
    if search.form is None:
        raise ConverterError(f"{search.name}: no form of equation {search.equation} to evaluate")
    if not 1 <= step < search.steps:
        raise ConverterError(f"{search.name}: equation {search.equation} holds for steps 1 to {search.steps - 1}, "
                             f"not {step}")
    tail = sum(search.weight(index) for index in range(step + 2, search.steps + 1))
    form = search.form
    return form.next_weight * search.weight(step + 1) + form.constant + form.sum_weight * tail


# simulated search

def convert(search, inputs, step=0, error=0.0):
    """Codes of the inputs (in LSB), with every reference of one step moved by error (in LSB)."""
    moves = np.asarray(search.moves, dtype=float)
    centre = np.full(inputs.shape, search.start)
    for index in range(1, search.steps + 1):
        shift = error if index == step else 0.0
        above = np.zeros(inputs.shape, dtype=int)
        for offset in search.offsets(index):
            above += inputs >= centre + offset + shift
        centre = centre + moves[above] * search.weight(index + 1)
    return centre - 0.5


def input_grid(search):
    edges = np.arange(0, search.full_scale / INPUT_SPACING + 1) * INPUT_SPACING
    points = np.concatenate((edges + INPUT_OFFSET, edges - INPUT_OFFSET))
    return np.sort(points[(points >= 0) & (points < search.full_scale)])


def converts(search, inputs, step=0, error=0.0):
    return bool(np.array_equal(convert(search, inputs, step, error), np.floor(inputs)))


def survived_error(search, step, sign, inputs=None):
    """The largest settling error of one sign on step k that every input survives."""
    inputs = input_grid(search) if inputs is None else inputs
    if not converts(search, inputs):
        raise ConverterError(f"{search.name}: the search converts wrongly without any error")

    low, high = 0.0, 1.0
    for _ in range(GROWTH_STEPS):
        if not converts(search, inputs, step, sign * high):
            break
        low, high = high, 2 * high
    else:
        raise ConverterError(f"{search.name}, step {step}: every input survives an error of {low} LSB")

    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if converts(search, inputs, step, sign * middle):
            low = middle
        else:
            high = middle
    return low


def simulated_redundancy(search, step):
    return searched_redundancy(replace(search, form=None), step)


# keyed without the equation form, which the simulation does not use
@functools.lru_cache(maxsize=None)
def searched_redundancy(search, step):
    inputs = input_grid(search)
    return min(survived_error(search, step, sign, inputs) for sign in (1, -1))


# settling and conversion time

@dataclass(frozen=True)
class Settling:
    step: int
    amplitude: float
    bound: float

    @property
    def ratio(self):
        return self.amplitude / self.bound


def settling_time(ratio):
    """T_s / tau for a ratio A / B."""
    if not ratio > 1:
        raise ConverterError(f"A / B = {ratio} leaves no settling to do")
    return math.log(ratio)


def settling_time_solved(ratio):
    """T_s / tau from equation 1-8 itself, A (1 - exp(-T_s / tau)) = A - B, by bisection."""
    if not ratio > 1:
        raise ConverterError(f"A / B = {ratio} leaves no settling to do")
    amplitude, bound = ratio, 1.0
    low, high = 0.0, 1.0
    while amplitude * (1 - math.exp(-high)) < amplitude - bound:
        high *= 2
    for _ in range(SOLVER_STEPS):
        middle = (low + high) / 2
        if amplitude * (1 - math.exp(-middle)) < amplitude - bound:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def conversion_time(steps, ratio, factor=2):
    """T_T / tau = M T_L / tau, with T_L = factor T_s (equations 1-7 and 1-9)."""
    return steps * factor * settling_time(ratio)


def implied_ratio(time, steps, factor=2):
    return math.exp(time / (factor * steps))


def settling_steps(search):
    """A and B of every step: the largest move of the centre reference into the step, and q(k).

    The move into step 1 is from a previous code at either end of the range.
    The last step has no redundancy and is held to half an LSB.
    """
    found = []
    for step in range(1, search.steps + 1):
        if step == 1:
            amplitude = max(search.start, search.full_scale - 1 - search.start)
        else:
            amplitude = max(abs(move) for move in search.moves) * search.weight(step)
        bound = redundancy(search, step) if step < search.steps else LAST_STEP_BOUND
        found.append(Settling(step, amplitude, bound))
    return found


def longest_step(steps):
    if not steps:
        raise ConverterError("no steps to choose the longest from")
    return max(steps, key=lambda settling: settling.ratio)


# one-comparator step counts

def step_count_m2(steps, base=3, minus=1):
    return math.log2(base ** steps - minus)


# comparison data

def load(path=DEFAULT_VALUES):
    path = Path(path)
    if not path.is_file():
        raise ConverterError(f"comparison data {path} not found (python -m necma.report_values writes it)")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ConverterError(f"comparison data {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ConverterError(f"comparison data {path} is not a JSON object")
    for key in ("source", "values", "equations", "table_1"):
        if not isinstance(data.get(key), dict):
            raise ConverterError(f"comparison data {path} has no {key}")
    return data


def item(data, *keys):
    node = data
    for key in keys:
        try:
            node = node[key]
        except (KeyError, IndexError, TypeError):
            raise ConverterError(f"comparison data has no {'.'.join(str(key) for key in keys)}") from None
    return node


def number(found, name):
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise ConverterError(f"comparison data {name} is not a number ({found!r})")
    return float(found)


def field(data, *keys):
    return number(item(data, *keys), ".".join(str(key) for key in keys))


def entry_value(entry, name):
    if not isinstance(entry, dict):
        raise ConverterError(f"comparison data {name} is not an entry")
    if entry.get("readable") is False:
        raise ConverterError(f"comparison data {name} is marked unreadable")
    return number(entry.get("value"), name)


def value(data, *keys):
    return entry_value(item(data, *keys), ".".join(str(key) for key in keys))


def tolerance(entry):
    """Half a unit of the last printed digit, or exact where the print is not a plain number."""
    printed = str(entry.get("printed", ""))
    match = re.fullmatch(r"-?\d+(?:\.(\d+))?", printed)
    if not match:
        return 1e-9 * abs(float(entry["value"]))
    return 0.5 * 10.0 ** -len(match.group(1) or "") + 1e-9


def agrees(entry, computed):
    return abs(float(entry["value"]) - computed) <= tolerance(entry)


# report

@dataclass
class Row:
    quantity: str
    source: str
    printed: str
    computed: str
    difference: str
    status: str
    note: str = ""
    listed: bool = True
    kind: str = COMPARED


def source_of(entry):
    return f"{str(entry.get('where', '-')).split(',')[0]}, section {entry.get('section', '-')}"


def compared(quantity, entry, computed, digits=3, explanation=None, estimate=None):
    """A row of a printed value and the computed one.

    explanation is a (condition, note) pair for a known disagreement, and
    estimate a note for a computed value shown beside a printed one that is kept.
    """
    if isinstance(entry, dict) and entry.get("readable") is False:
        shown = "-" if computed is None else f"{computed:.{digits}f}"
        return Row(quantity, source_of(entry), UNREADABLE, shown, "-", UNREADABLE, entry.get("reason", ""))
    printed = entry_value(entry, quantity)
    if computed is None:
        return Row(quantity, source_of(entry), str(entry.get("printed")), "-", "-", PRINTED, "")
    difference = computed - printed
    if estimate is not None:
        status, note = ESTIMATE, estimate
    elif agrees(entry, computed):
        status, note = AGREES, ""
    elif explanation is not None and explanation[0]:
        status, note = EXPLAINED, explanation[1]
    else:
        status, note = DIFFERS, ""
    return Row(quantity, source_of(entry), str(entry.get("printed")), f"{computed:.{digits}f}",
               f"{difference:+.{digits}f}", status, note)


def judged(difference, limit, status):
    return status if abs(difference) <= limit else DIFFERS


def restated(quantity, entry, computed, digits, note):
    """A printed value beside a value rebuilt from itself, which no wrong print can change."""
    row = compared(quantity, entry, computed, digits=digits)
    row.status = RESTATED if agrees(entry, computed) else DIFFERS
    row.note, row.kind = note, RESTATED
    return row


def redundancy_block(search):
    lines = []
    rows = []
    source = f"equation {search.equation}, section {search.section}"
    for step in range(1, search.steps + 1):
        simulated = simulated_redundancy(search, step)
        last = step == search.steps
        if last:
            formula, formula_text = 0.0, "0 (last)"
        else:
            formula = redundancy(search, step)
            formula_text = f"{formula:.1f}"
        difference = simulated - formula
        if last:
            status = judged(difference, SIMULATION_TOLERANCE, CHECKED)
            row = Row(f"q({step}), {search.name}, last step", f"simulated search, section {search.section}", "-",
                      f"{simulated:.3f}", f"{difference:+.3f}", status,
                      "the simulated search against no redundancy at the last step", kind=CHECKED)
        else:
            status = judged(difference, SIMULATION_TOLERANCE, AGREES)
            row = Row(f"q({step}), {search.name}", source, formula_text, f"{simulated:.3f}", f"{difference:+.3f}",
                      status, "the simulated search against the equation", listed=status != AGREES)
        lines.append((str(step), f"{search.weight(step):g}", formula_text, f"{formula / search.full_scale:.4f}",
                      f"{simulated:.3f}", f"{difference:+.3f}", status))
        rows.append(row)
    title = (f"Redundancy q(k), {search.name}, {search.bits} bits in {search.steps} steps "
             f"(equation {search.equation}, section {search.section}), LSB\n"
             f"equation {search.equation} as read: {search.form}")
    headers = ("k", "p(k)", f"q(k) eq. {search.equation}", "q(k) / V_FS", "q(k) simulated", "difference", "status")
    return (title, headers, lines), rows


def one_comparator_row(data, quantity, label):
    entry = item(data, "equations", label)
    if not isinstance(entry, dict):
        raise ConverterError(f"comparison data equations.{label} is not an entry")
    if entry.get("readable") is False:
        return Row(quantity, source_of(entry), UNREADABLE, "-", "-", UNREADABLE, entry.get("reason", ""))
    fraction = field(data, "equations", label, "form", "full_scale_fraction")
    weight = field(data, "equations", label, "form", "p_weight")
    step = field(data, "equations", label, "form", "p_step")
    shown = Fraction(fraction).limit_denominator(1000)
    printed = f"{shown} V_FS {'-' if weight < 0 else '+'} {abs(weight):g} p({step:g})"
    return Row(quantity, source_of(entry), printed, "-", "-", PRINTED, str(entry.get("note", "")))


def equation_rows(data, three, two):
    rows = []
    for search, label in ((three, "1-2"), (two, "1-4")):
        printed = (field(data, "equations", label, "form", "full_scale_fraction") * search.full_scale
                   + field(data, "equations", label, "form", "lsb_term"))
        entry = {"printed": f"{printed:g}", "value": printed, "section": item(data, "equations", label, "section"),
                 "where": f"equation {label}"}
        computed = redundancy(search, 2)
        explanation = None
        if label == "1-4":
            simulated = simulated_redundancy(search, 2)
            explanation = (
                abs(computed - printed - 1.0) < 1e-9 and abs(simulated - computed) <= SIMULATION_TOLERANCE,
                f"equation 1-3 and the simulated search both give V_FS/16 + 1/2 LSB ({computed:g} LSB), "
                f"1 LSB above the printed 1-4, so 1-3 is followed")
        rows.append(compared(f"q(2), {search.name}, LSB", entry, computed, digits=1, explanation=explanation))

    rows.append(one_comparator_row(data, "q(k), one comparator", "1-5"))
    rows.append(one_comparator_row(data, "q(2), one comparator", "1-6"))
    return rows


def step_count_rows(data, three):
    m2 = item(data, "values", "m2")
    bits = value(data, "values", "example_bits")
    base, minus = int(field(data, "values", "m2", "base")), int(field(data, "values", "m2", "minus"))
    rows = [compared(f"M_2 = log2({base}^M - {minus}), M = {bits:g}", m2, step_count_m2(int(bits), base, minus),
                     digits=2)]

    m3 = item(data, "values", "m3")
    factor = int(field(data, "values", "m3", "factor"))
    printed = value(data, "values", "m3")
    literal = factor * bits
    own = factor * three.steps
    rows.append(compared(
        f"M_3 = {factor}M, M = {bits:g}", m3, literal, digits=0,
        explanation=(printed == own and printed != literal,
                     f"{printed:g} is {factor}M for M = {three.steps}, the step count of the three-comparator search. "
                     f"{printed:g} is followed, because table 1 counts {printed:g} steps and its one-comparator time "
                     f"is built on them")))
    return rows, own


def settling_block(data, three, two):
    factor = int(field(data, "equations", "1-9", "form", "factor"))
    lines = []
    rows = []
    longest = {}
    for search in (three, two):
        step = longest_step(settling_steps(search))
        longest[search.name] = step
        closed = settling_time(step.ratio)
        solved = settling_time_solved(step.ratio)
        status = judged(solved - closed, SETTLING_TOLERANCE, CHECKED)
        lines.append((search.name, str(step.step), f"{step.amplitude:g}", f"{step.bound:g}", f"{step.ratio:.3f}",
                      f"{closed:.4f}", f"{solved:.4f}", f"{factor * closed:.3f}", status))
        rows.append(Row(f"T_s / tau, {search.name}", "equations 1-8 and T_s = tau ln(A/B), section 4(1)④", "-",
                        f"{solved:.4f}", f"{solved - closed:+.1e}", status, "equation 1-8 solved against ln(A/B)",
                        kind=CHECKED))
    title = "Settling of the longest step (equations 1-8 and 1-9, section 4(1)④), A and B in LSB, times in tau"
    headers = ("search", "step", "A", "B = q(k)", "A/B", "T_s = ln(A/B)", "T_s from 1-8", f"T_L = {factor} T_s",
               "status")
    return (title, headers, lines), rows, longest, factor


def table_block(data, three, two, one_steps, longest, factor):
    columns = item(data, "table_1", "columns")
    if not isinstance(columns, list) or len(columns) != 3:
        raise ConverterError(f"comparison data table_1.columns must name three searches, not {columns!r}")
    computed_steps = (one_steps, two.steps, three.steps)
    searches_of = (None, two, three)
    lines = []
    rows = []
    for index, column in enumerate(columns):
        steps_entry = item(data, "table_1", "steps", index)
        time_entry = item(data, "table_1", "conversion_time_tau", index)
        power_entry = item(data, "table_1", "power_ratio", index)
        first_entry = item(data, "table_1", "first_step_redundancy", index)
        steps = value(data, "table_1", "steps", index)
        time = value(data, "table_1", "conversion_time_tau", index)

        rows.append(compared(f"steps, {column}", steps_entry, computed_steps[index], digits=0))

        implied = implied_ratio(time, steps, factor)
        rows.append(restated(f"T_T / tau from its own A/B = {implied:.3f}, {column}", time_entry,
                             conversion_time(steps, implied, factor), 2,
                             "the A/B is the one that the printed time implies"))

        search = searches_of[index]
        if search is None:
            own_ratio, own_time = None, None
        else:
            own_ratio = longest[search.name].ratio
            own_time = conversion_time(search.steps, own_ratio, factor)
            rows.append(compared(
                f"T_T / tau from A/B = {own_ratio:.2f} of q(k), {column}", time_entry, own_time, digits=2,
                estimate=(f"the A/B of q(k) (step {longest[search.name].step}) gives {own_time:.1f} tau. The printed "
                          f"time is kept, because the report does not give the amplitude A it took")))

        text_entry = item(data, "values", "power_ratio_text", index)
        rows.append(compared(f"power ratio, {column}", power_entry, value(data, "values", "power_ratio_text", index),
                             digits=2))
        rows[-1].note = f"against the ratio in the text of section {text_entry.get('section')}"

        first = None if search is None else redundancy(search, 1) / search.full_scale
        rows.append(compared(f"q(1) / V_FS, {column}", first_entry, first, digits=3))
        rows[-1].note = first_step_note(first_entry, first, f"table_1.first_step_redundancy.{index}")

        lines.append((column, f"{steps:g}", f"{time:g}", f"{implied:.3f}",
                      "-" if own_ratio is None else f"{own_ratio:.3f}",
                      "-" if own_time is None else f"{own_time:.1f}",
                      str(power_entry.get("printed"))))

    one_time = item(data, "table_1", "conversion_time_tau", 0)
    shared = conversion_time(value(data, "table_1", "steps", 0),
                             implied_ratio(value(data, "table_1", "conversion_time_tau", 2),
                                           value(data, "table_1", "steps", 2), factor), factor)
    row = compared(f"T_T / tau, {columns[0]}, from the A/B of the {columns[2]} column", one_time, shared, digits=2)
    row.note = "the two columns share one longest step"
    rows.append(row)

    title = (f"Table 1 ({value(data, 'table_1', 'bits'):g} bits, section {item(data, 'table_1', 'bits', 'section')}), "
             "times in tau")
    headers = ("search", "steps", "T_T printed", "A/B implied", "A/B of q(k)", "T_T of q(k)", "power ratio")
    return (title, headers, lines), rows


def first_step_note(entry, first, name):
    """The reason a first-row cell is unreadable, and what its legible fraction would mean."""
    if not isinstance(entry, dict) or entry.get("readable") is not False:
        return ""
    legible = entry.get("legible")
    if legible is None:
        return str(entry.get("reason", ""))
    if not isinstance(legible, dict):
        raise ConverterError(f"comparison data {name}.legible is not an entry")
    fraction = number(legible.get("value"), f"{name}.legible")
    if first is None:
        meaning = "No q(1) is computed for this search"
    else:
        meaning = f"Read as {fraction:.3f} V_FS, the cell would stand beside the computed {first:.3f} V_FS"
    return f"{entry.get('reason', '')}. {meaning}"


def detection_rows(data):
    rows = []
    error = value(data, "values", "detection_error")
    gain = value(data, "values", "detection_gain")
    gain_db = value(data, "values", "loop_gain_db")
    current = value(data, "values", "reference_current_ua")
    step = value(data, "values", "current_step_ua")
    exact_gain = 10 ** (gain_db / 20)

    rows.append(compared("loop gain 400, dB", item(data, "values", "loop_gain_db"),
                         20 * math.log10(value(data, "values", "loop_gain")), digits=2))
    rows.append(compared("loop gain of 52 dB", item(data, "values", "loop_gain"), exact_gain, digits=1,
                         estimate="52 dB is 398.1. The report takes 400, and so does the comparison"))
    rows.append(compared("2e-3 / 400", item(data, "values", "detection_limit"), error / gain, digits=9))
    rows.append(compared("2e-3 / 400, ppm", item(data, "values", "detection_limit_ppm"), error / gain * 1e6,
                         digits=3))
    rows.append(compared("2e-3 / 10^(52/20), ppm", item(data, "values", "detection_limit_ppm"),
                         error / exact_gain * 1e6, digits=3, estimate="with the exact gain of 52 dB"))
    rows.append(compared("step span 2 x 0.5 uA / 500 uA, %", item(data, "values", "current_step_percent"),
                         2 * step / current * 100, digits=2))
    rows[-1].note = f"one side of the step is {step / current * 100:g}%"
    rows.append(compared("2e-3 x 500 uA / 400, nA", item(data, "values", "residual_na"),
                         error * current / gain * 1e3, digits=3))
    rows.append(compared("2.5 nA / 500 uA, ppm", item(data, "values", "simulated_residual_ppm"),
                         value(data, "values", "simulated_residual_na") * 1e-9
                         / (value(data, "values", "simulated_current_ua") * 1e-6) * 1e6, digits=3))
    target_bits = value(data, "values", "target_bits")
    lsb_ppm = 2 ** -target_bits * 1e6
    rows.append(compared(f"2^-{target_bits:g}, ppm", item(data, "values", "target_ppm"), lsb_ppm, digits=3))
    rows[-1].note = f"the 5 ppm limit is {error / gain * 1e6 / lsb_ppm:.2f} steps of {target_bits:g} bits"
    entry = item(data, "values", "mirror_detection_ppm")
    rows.append(Row("detection limit of the current-mirror bench, ppm", source_of(entry), str(entry.get("printed")),
                    "-", "-", PRINTED, "a circuit simulation of the report, not recomputed"))
    return rows


def format_table(title, headers, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *lines)]
    text = [title, ""]
    text.append("  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip())
    text.append("  ".join("-" * width for width in widths))
    for line in lines:
        text.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    return "\n".join(text)


def compare(data):
    """Every comparison row, and the tables of the report command."""
    three, two = searches(data)
    blocks = []
    rows = []

    for search in (three, two):
        block, found = redundancy_block(search)
        blocks.append(block)
        rows.extend(found)
    rows.extend(equation_rows(data, three, two))
    found, one_steps = step_count_rows(data, three)
    rows.extend(found)
    block, found, longest, factor = settling_block(data, three, two)
    blocks.append(block)
    rows.extend(found)
    block, found = table_block(data, three, two, one_steps, longest, factor)
    blocks.append(block)
    rows.extend(found)
    rows.extend(detection_rows(data))
    return blocks, rows


def report(path=DEFAULT_VALUES):
    """The text of necma report, and whether every printed value is met or explained."""
    data = load(path)
    blocks, rows = compare(data)
    parts = [format_table(*block) for block in blocks]
    headers = ("quantity", "source", "printed", "computed", "difference", "status")
    listed = [row for row in rows if row.listed and row.kind == COMPARED]
    apart = [row for row in rows if row.kind != COMPARED]
    for title, shown in (
            (f"Comparison with the report ({data['source']['title']}, {data['source']['author']})", listed),
            ("Restated and checked rows, not counted as agreeing", apart)):
        lines = [(row.quantity, row.source, row.printed, row.computed, row.difference, row.status) for row in shown]
        parts.append(format_table(title, headers, lines))
    notes = [f"{row.quantity}: {row.note}" for row in listed + apart if row.note]
    if notes:
        parts.append("Notes\n\n" + "\n".join(notes))
    counts = {status: sum(row.status == status for row in rows) for status in STATUSES}
    parts.append(", ".join(f"{count} {status}" for status, count in counts.items()))
    return "\n\n".join(parts), counts[DIFFERS] == 0
