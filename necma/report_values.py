"""Printed values of the report on self-correcting converters, read from its text copy into the comparison data."""

import hashlib
import re
import sys
from fractions import Fraction
from pathlib import Path

from necma import records

TITLE = ("Study on high-precision analog-to-digital and digital-to-analog converters "
         "using self-correction technique")
AUTHOR = "M. Hotta"
GENERATOR = "necma.report_values"
DEFAULT_OUT = Path("tests/fixtures/report_values.json")

CIRCLED = "①②③④⑤⑥⑦⑧⑨⑩"
COLUMNS = ("one comparator (non-binary)", "two comparators", "three comparators")

# An equation that is legible but cannot be taken as printed keeps its text
# and the reason, and the project does not use it.
GARBLED_EQUATIONS = {
    "1-5": "the right side reads -V_FS/2^k - 2p(k+1), which is negative at every step",
}
EQUATION_NOTES = {
    "1-6": ("it cannot be evaluated, because the report does not give p(k) of this search. "
            "The text calls it the value at step 1, but its left side reads q(2)"),
}


class ReportValuesError(Exception):
    pass


def section_of_lines(lines):
    """The section (such as 4(1)③) in force at every line."""
    chapter = part = item = ""
    found = []
    for line in lines:
        text = line.strip()
        heading = re.match(r"(\d)\.\s", text)
        if heading:
            chapter, part, item = heading.group(1), "", ""
        heading = re.match(r"\((\d)\)\s", text)
        if heading and chapter:
            part, item = heading.group(1), ""
        if text and text[0] in CIRCLED and part:
            item = text[0]
        found.append(f"{chapter}({part}){item}" if part else chapter)
    return found


class Reader:
    def __init__(self, text):
        self.text = text
        self.lines = text.splitlines()
        self.sections = section_of_lines(self.lines)

    def find(self, pattern, name):
        for index, line in enumerate(self.lines):
            match = re.search(pattern, line)
            if match:
                return match, self.sections[index]
        raise ReportValuesError(f"{name} not found in the report text (pattern {pattern!r})")


def number(text):
    value = float(text)
    return int(value) if value.is_integer() and "." not in text else value


def entry(printed, section, where, **more):
    result = {"printed": printed, "value": number(printed), "section": section, "where": where}
    result.update(more)
    return result


def fraction_value(numerator, denominator):
    return float(Fraction(int(numerator), int(denominator)))


def coefficient(text):
    """A coefficient written as \\frac{a}{b}, a plain number, a bare sign or nothing."""
    text = text.replace(" ", "")
    sign = -1.0 if text.startswith("-") else 1.0
    text = text.lstrip("+-")
    match = re.fullmatch(r"\\frac\{(\d+)\}\{(\d+)\}", text)
    if match:
        return sign * fraction_value(*match.groups())
    return sign * (float(text) if text else 1.0)


def redundancy_form(latex):
    match = re.fullmatch(
        r"q\(k\) = (?P<next>-?\s*(?:\\frac\{\d+\}\{\d+\})?)\s*p\(k\+1\) \+ (?P<constant>[\d.]+) \+ "
        r"(?P<sum>[\d.]*)\s*\\sum_\{i=k\+2\}\^M p\(i\)", latex)
    if not match:
        return None
    return {"next_weight": coefficient(match.group("next")), "constant": float(match.group("constant")),
            "sum_weight": coefficient(match.group("sum"))}


def second_step_form(latex):
    match = re.fullmatch(
        r"q\(2\) = \\frac\{(\d+)\}\{(\d+)\} V_\{FS\} (?P<sign>[-+]) "
        r"(?:\\frac\{(?P<top>\d+)\}\{(?P<bottom>\d+)\}|(?P<whole>\d+)) ?LSB", latex)
    if not match:
        return None
    lsb = (fraction_value(match.group("top"), match.group("bottom")) if match.group("top")
           else float(match.group("whole")))
    return {"full_scale_fraction": fraction_value(match.group(1), match.group(2)),
            "lsb_term": lsb if match.group("sign") == "+" else -lsb}


def one_comparator_form(latex):
    match = re.fullmatch(
        r"q\(2\) = \\frac\{(\d+)\}\{(\d+)\} V_\{FS\} (?P<sign>[-+]) (?P<weight>\d+)p\((?P<step>\d+)\)", latex)
    if not match:
        return None
    weight = float(match.group("weight"))
    return {"full_scale_fraction": fraction_value(match.group(1), match.group(2)),
            "p_weight": weight if match.group("sign") == "+" else -weight, "p_step": int(match.group("step"))}


def equations(reader):
    found = {}
    for line, section in zip(reader.lines, reader.sections):
        match = re.fullmatch(r"\$\$(.+?)\s*\\quad \((1-\d)\)\$\$", line.strip())
        if not match:
            continue
        latex, label = match.groups()
        record = {"printed": latex, "section": section, "where": f"equation {label}"}
        if label in GARBLED_EQUATIONS:
            record.update(readable=False, reason=GARBLED_EQUATIONS[label])
        else:
            form = redundancy_form(latex) or second_step_form(latex) or one_comparator_form(latex)
            record["readable"] = True
            if form:
                record["form"] = form
            if label in EQUATION_NOTES:
                record["note"] = EQUATION_NOTES[label]
        found[label] = record
    missing = [f"1-{index}" for index in range(1, 10) if f"1-{index}" not in found]
    if missing:
        raise ReportValuesError(f"equations {', '.join(missing)} not found in the report text")
    for label in ("1-1", "1-3"):
        if "form" not in found[label]:
            raise ReportValuesError(f"equation {label} does not read as a redundancy range: {found[label]['printed']}")
    for label in ("1-2", "1-4", "1-6"):
        if "form" not in found[label]:
            raise ReportValuesError(f"equation {label} does not read as q(2): {found[label]['printed']}")
    for label, pattern, form in (
            ("1-7", r"T_T\) = \(.*T_L\) \\times \(.*M\)", "T_T = T_L M"),
            ("1-8", r"A \\left\(1 - e\^\{-\\frac\{T_s\}\{\\tau\}\} \\right\) = A - B", "A (1 - exp(-T_s / tau)) = A - B"),
            ("1-9", r"T_L = (\d)T_s = \1\\tau \\ln \\frac\{A\}\{B\}", "T_L = N T_s = N tau ln(A / B)")):
        match = re.search(pattern, found[label]["printed"])
        if not match:
            raise ReportValuesError(f"equation {label} does not read as {form}: {found[label]['printed']}")
        found[label]["form"] = {"reads": form}
        if match.groups():
            found[label]["form"]["factor"] = int(match.group(1))
    return found


def first_step_cell(cell, section, where):
    """A cell of the first row of table 1, which should read as a fraction of V_FS."""
    match = re.fullmatch(r"\$\\approx \\frac\{(\d+)\}\{(\d+)\} V_\{FS\}\$", cell)
    if match:
        return {"printed": cell, "value": fraction_value(*match.groups()), "section": section, "where": where,
                "unit": "V_FS"}
    found = {"printed": cell, "readable": False, "section": section, "where": where}
    match = re.fullmatch(r"\$\\approx (\\frac\{(\d+)\}\{(\d+)\}) \\cdot (.+)\$", cell)
    if match:
        fraction, numerator, denominator, factor = match.groups()
        found["legible"] = {"printed": fraction, "value": fraction_value(numerator, denominator)}
        found["reason"] = f"{numerator}/{denominator} is legible, but the factor after it ({factor}) is garbled"
    else:
        found["reason"] = "the cell does not read as a fraction of V_FS"
    return found


def table_1(reader):
    title, section = reader.find(r"表 1\. (\d+)bit", "the title of table 1")
    start = reader.lines.index(title.string)
    rows = {}
    for line in reader.lines[start + 1:]:
        if line.startswith("("):
            break
        cells = line.split("\t")
        if len(cells) == 4 and cells[0].strip():
            rows[cells[0].strip()] = [cell.strip() for cell in cells[1:]]

    wanted = {"ステップ数": "steps", "変換時間": "conversion_time_tau", "消費電力比": "power_ratio",
              "1ステップ目の冗長性": "first_step_redundancy"}
    missing = [label for label in wanted if label not in rows]
    if missing:
        raise ReportValuesError(f"rows {', '.join(missing)} not found in table 1")

    table = {"bits": entry(title.group(1), section, "table 1, title"), "columns": list(COLUMNS)}
    for label, key in wanted.items():
        cells = []
        for column, cell in zip(COLUMNS, rows[label]):
            where = f"table 1, {key.replace('_', ' ')}, {column}"
            if key == "first_step_redundancy":
                cells.append(first_step_cell(cell, section, where))
                continue
            pattern = r"([\d.]+) τ" if key == "conversion_time_tau" else r"([\d.]+)"
            match = re.fullmatch(pattern, cell)
            if not match:
                raise ReportValuesError(f"table 1, {label}, {column}: {cell!r} is not a number")
            cells.append(entry(match.group(1), section, where))
        table[key] = cells
    return table


def values(reader):
    found = {}

    match, section = reader.find(r"研究課題名（英文）\s*(.+)", "the English title")
    found["title_printed"] = match.group(1).strip()

    match, section = reader.find(r"\$(\d)/(\d) V_\{FS\}\$ 、 \$(\d)/(\d) V_\{FS\}\$ 、 \$(\d)/(\d) V_\{FS\}\$",
                                 "the first-step references of the three-comparator search")
    parts = match.groups()
    found["three_first_references"] = {
        "printed": match.group(0), "section": section, "where": "text after equation 1-2", "unit": "V_FS",
        "value": [fraction_value(parts[index], parts[index + 1]) for index in (0, 2, 4)]}

    match, section = reader.find(r"\$T_s = \\tau \\ln \\frac\{A\}\{B\}\$", "the settling time T_s")
    found["settling_time"] = {"printed": match.group(0).strip("$"), "section": section, "where": "text after equation 1-8"}

    match, section = reader.find(r"(\d+) ビットを例として", "the resolution of the step-count example")
    found["example_bits"] = entry(match.group(1), section, "text before M_2")

    match, section = reader.find(r"M_2 = \\log_2\((\d)\^M - (\d)\) \\approx (\d+)", "M_2")
    found["m2"] = entry(match.group(3), section, "M_2", expression=match.group(0).split(" \\approx")[0],
                        base=int(match.group(1)), minus=int(match.group(2)))

    match, section = reader.find(r"\$(M_\d) = (\d)M = (\d+)\$", "M_3")
    found["m3"] = entry(match.group(3), section, "M_3", expression=f"{match.group(2)}M", factor=int(match.group(2)),
                        note=f"the line names M_3, but its equation reads {match.group(1)}")

    match, section = reader.find(r"比較器、SAR、DAC の各電力を設計値からそれぞれ (\d+)mW、(\d+)mW、(\d+)mW",
                                 "the block powers")
    for name, printed in zip(("comparator", "sar", "dac"), match.groups()):
        found[f"power_{name}_mw"] = entry(printed, section, "text before table 1")

    match, section = reader.find(r"比較器 1 個：比較器 2 個：比較器 3 個 = ([\d.]+) : ([\d.]+) : ([\d.]+)",
                                 "the power ratio in the text")
    found["power_ratio_text"] = [entry(printed, section, f"text before table 1, {column}")
                                 for printed, column in zip(match.groups(), COLUMNS)]

    match, section = reader.find(r"(\d+)ppm 精度まで誤差検出", "the detection limit of the current-mirror bench")
    found["mirror_detection_ppm"] = entry(match.group(1), section, "text")

    match, section = reader.find(r"\$(\d+)\\mu\\text\{A\} \\pm ([\d.]+)\\mu\\text\{A\}\$ \(誤差 ([\d.]+)%\)",
                                 "the reference current and its step")
    found["reference_current_ua"] = entry(match.group(1), section, "text")
    found["current_step_ua"] = entry(match.group(2), section, "text")
    found["current_step_percent"] = entry(match.group(3), section, "text")

    match, section = reader.find(r"約 ([\d.]+)nA になった", "the corrected current difference")
    found["residual_na"] = entry(match.group(1), section, "text")

    match, section = reader.find(r"ループ利得を (\d+)dB \((\d+)倍\)", "the loop gain")
    found["loop_gain_db"] = entry(match.group(1), section, "text")
    found["loop_gain"] = entry(match.group(2), section, "text")

    match, section = reader.find(
        r"\$(\d+) \\times 10\^\{(-\d+)\} / (\d+) = (\d+) \\times 10\^\{(-\d+)\} = (\d+)\\text\{ppm\}\$",
        "the detection limit 2e-3 / 400")
    found["detection_error"] = {"printed": f"{match.group(1)} \\times 10^{{{match.group(2)}}}",
                                "value": float(f"{match.group(1)}e{match.group(2)}"), "section": section,
                                "where": "text"}
    found["detection_gain"] = entry(match.group(3), section, "text")
    found["detection_limit"] = {"printed": f"{match.group(4)} \\times 10^{{{match.group(5)}}}",
                                "value": float(f"{match.group(4)}e{match.group(5)}"), "section": section,
                                "where": "text"}
    found["detection_limit_ppm"] = entry(match.group(6), section, "text")

    match, section = reader.find(r"約 \$([\d.]+)\\text\{nA\} / (\d+)\\mu\\text\{A\} = (\d+)\\text\{ppm\}\$",
                                 "the simulated residual")
    found["simulated_residual_na"] = entry(match.group(1), section, "text")
    found["simulated_current_ua"] = entry(match.group(2), section, "text")
    found["simulated_residual_ppm"] = entry(match.group(3), section, "text")

    match, section = reader.find(r"(\d+)ビット精度\(誤差約 (\d+)ppm\)", "the 18-bit target")
    found["target_bits"] = entry(match.group(1), section, "text")
    found["target_ppm"] = entry(match.group(2), section, "text", approximate=True)
    return found


def extract(text):
    reader = Reader(text)
    return {
        "about": (f"Generated by {GENERATOR} from the text copy of the report named in source. "
                  "Do not edit. A value with readable = false cannot be taken as printed, and its reason "
                  "says why. It has no value."),
        "source": {"title": TITLE, "author": AUTHOR, "sha256": hashlib.sha256(text.encode()).hexdigest()},
        "values": values(reader),
        "equations": equations(reader),
        "table_1": table_1(reader),
    }


def main(argv=None):
    return records.extraction_command(argv, GENERATOR, "report", extract, ReportValuesError, DEFAULT_OUT, indent=2)


if __name__ == "__main__":
    sys.exit(main())
