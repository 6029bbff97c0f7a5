"""Transistor-level test of the unary decoder: thermometer decoders, decode gates and latches."""

import math
from dataclasses import dataclass
from pathlib import Path

from necma import segmented, spice

PERIOD_NS = 5.0
EDGE_NS = 0.1
CLOCK_LEAD_NS = 2.0
SAMPLE_BEFORE_NS = 1.0
STEP_NS = 0.5
# a held input changes to every other value of each bit
HOLDS = ((21, 42), (42, 21), (0, 63), (63, 0))
HIGH_V = 1.6
LOW_V = 0.2


class DecodeError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    time_ns: float
    state: int
    clock: bool
    expected: int
    label: str


def schedule():
    """Input states, clock and sample times: every state with CLK high, then each hold with CLK low."""
    events = []
    samples = []
    time = 0.0
    for state in range(64):
        events.append((time, state, True))
        time += PERIOD_NS
        samples.append(Sample(time - SAMPLE_BEFORE_NS, state, True, state, f"state {state}, CLK high"))
    for held, applied in HOLDS:
        events.append((time, held, True))
        time += PERIOD_NS
        events.append((time, held, False))
        time += CLOCK_LEAD_NS
        events.append((time, applied, False))
        time += PERIOD_NS
        samples.append(Sample(time - SAMPLE_BEFORE_NS, applied, False, held,
                              f"state {held} held with CLK low while the inputs are {applied}"))
    return events, samples, time


def _pwl(points):
    return " ".join(f"{time:.4g}n {value:g}" for time, value in points)


def _wave(events, value_of, vdd):
    """PWL points of one input: each change starts at its event and takes EDGE_NS."""
    points = [(0.0, vdd * value_of(events[0]))]
    level = points[0][1]
    for event in events[1:]:
        target = vdd * value_of(event)
        if target != level:
            points += [(event[0], level), (event[0] + EDGE_NS, target)]
            level = target
    return points


def deck(design, process="tt", temperature=27, vdd=1.8):
    events, samples, stop = schedule()
    bits = segmented.ROW_BITS + segmented.COLUMN_BITS
    lines = [f"{design.name} decoder and latches over every unary state",
             spice.model_line(process), f".temp {temperature}",
             segmented.decode_chain(design).rstrip(),
             f"xdut vdd 0 {' '.join(bit.lower() for bit in bits)} clk {' '.join(f'q{cell}' for cell in range(1, 64))} "
             f"{design.name}_decode_chain",
             f"vsup vdd 0 {vdd}"]
    for position, bit in enumerate(bits):
        weight = 5 - position
        points = _wave(events, lambda event, weight=weight: (event[1] >> weight) & 1, vdd)
        lines.append(f"v{bit.lower()} {bit.lower()} 0 pwl({_pwl(points)})")
    lines.append(f"vclk clk 0 pwl({_pwl(_wave(events, lambda event: 1 if event[2] else 0, vdd))})")
    outputs = " ".join(f"v(q{cell})" for cell in range(1, 64))
    lines += [".control", f"tran {STEP_NS}n {stop:g}n", "linearize", f"wrdata decode.txt {outputs}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", samples


def levels(path):
    """Time in ns and the 63 latch outputs, as wrdata writes them."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1) if Path(path).is_file() else ():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * 63:
            raise DecodeError(f"{path}:{number}: expected {2 * 63} fields, found {len(fields)}")
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise DecodeError(f"{path}:{number}: unparsed line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DecodeError(f"{path}:{number}: a value is not finite")
        rows.append((values[0] * 1e9, values[1::2]))
    if not rows:
        raise DecodeError(f"{path} is missing or holds no data")
    return rows


def judge(rows, samples):
    """A list of faults: wrong cells on, or an output between the logic levels, at each sample."""
    faults = []
    times = [time for time, _ in rows]
    for sample in samples:
        if not times[0] <= sample.time_ns <= times[-1]:
            raise DecodeError(f"no data at {sample.time_ns} ns for {sample.label}")
        index = min(range(len(times)), key=lambda position: abs(times[position] - sample.time_ns))
        outputs = rows[index][1]
        undecided = [cell for cell, value in enumerate(outputs, 1) if LOW_V < value < HIGH_V]
        if undecided:
            faults.append(f"{sample.label}: cells {undecided} between {LOW_V} and {HIGH_V} V")
            continue
        on = [cell for cell, value in enumerate(outputs, 1) if value >= HIGH_V]
        expected = list(range(1, sample.expected + 1))
        if on != expected:
            wrong = sorted(set(on) ^ set(expected))
            faults.append(f"{sample.label}: {len(on)} cells on, expected {sample.expected}; cells {wrong} differ")
    return faults


def run(design, folder, process="tt"):
    text, samples = deck(design, process)
    spice.run(text, folder, outputs=("decode.txt",))
    return judge(levels(Path(folder) / "decode.txt"), samples)
