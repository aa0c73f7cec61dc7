"""vetref tester trim procedure"""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass, field

# Trim range and limits
CODES = 32  # TRIM[4:0], offset binary
MID_CODE = 16
TARGET = 0.600  # V
STEP_NOMINAL = 2.000e-3  # V per code
STEP_MIN = 1.5e-3  # V per code; below this the trim is flat or inverted
STEP_MAX = 2.5e-3  # V per code
VDD_MAX = 1.98  # V; no reading of the test pin can exceed the supply
TRIMMED_MAX = 3.0e-3  # V; the specification's output after trim, 0.600 V within 3 mV

# Codes read for the step: the two ends span all five segments and divide the
# reading error by 31.
STEP_CODES = (0, CODES - 1)


class TrimError(Exception):
    """The tester refuses the part or its readings."""


class MissingReadingError(TrimError):
    """No reading at a code (None, NaN or absent)."""


class GarbledReadingError(TrimError):
    """A reading that is not a plausible voltage."""


class StepError(TrimError):
    """Measured step not positive or far from nominal."""


class TrimRangeError(TrimError):
    """The target lies outside the trim range, and the end code reads beyond 3 mV of it."""


@dataclass
class TrimResult:
    code: int  # chosen code
    error: float  # V; test-pin reading at the chosen code minus the target
    step: float  # V per code, measured
    estimate: float  # code that the mid reading and the step predict
    log: list = field(default_factory=list)  # (code, volts) in reading order
    beyond: bool = False  # the target lay beyond the end code's reading, within the limit

    @property
    def readings(self):
        return len(self.log)


def check_reading(code, volts):
    """Return volts as a float, or raise for a missing or garbled reading."""
    if volts is None:
        raise MissingReadingError(f"no reading at code {code}")
    if isinstance(volts, bool) or not isinstance(volts, numbers.Real):
        raise GarbledReadingError(f"reading at code {code} is not a number: {volts!r}")
    volts = float(volts)
    if math.isnan(volts):
        raise MissingReadingError(f"reading at code {code} is NaN")
    if not (0.0 < volts < VDD_MAX):
        raise GarbledReadingError(
            f"reading at code {code} is {volts!r} V, outside 0 to {VDD_MAX} V")
    return volts


def measure_step(v_low, v_high, code_low=STEP_CODES[0], code_high=STEP_CODES[1]):
    """step = (V(code_high) - V(code_low)) / (code_high - code_low), checked."""
    step = (v_high - v_low) / (code_high - code_low)
    if not (STEP_MIN <= step <= STEP_MAX):
        raise StepError(
            f"measured step {step * 1e3:.3f} mV is outside "
            f"{STEP_MIN * 1e3:.1f} to {STEP_MAX * 1e3:.1f} mV")
    return step


def nearest_code(v_mid, step, target=TARGET):
    """code* = 16 + (target - V(16)) / step, rounded half up and held to 0..31."""
    estimate = MID_CODE + (target - v_mid) / step
    code = math.floor(estimate + 0.5)  # half up, not Python's half to even
    return min(max(code, 0), CODES - 1), estimate


def beyond_end(code, volts, target=TARGET):
    """Whether the target lies beyond an end code's reading, outside the trim range."""
    return (code == 0 and volts > target) or (code == CODES - 1 and volts < target)


def choose_code(read, target=TARGET):
    """Choose the trim code from test-pin readings; read(code) returns volts."""
    log = []
    cache = {}

    def reading(code):
        if code not in cache:
            cache[code] = check_reading(code, read(code))
            log.append((code, cache[code]))
        return cache[code]

    # Step from the two ends
    v_low = reading(STEP_CODES[0])
    v_high = reading(STEP_CODES[1])
    step = measure_step(v_low, v_high)

    # Estimate from mid code
    code, estimate = nearest_code(reading(MID_CODE), step, target)

    # Best of the estimate and its neighbours
    candidates = [c for c in (code - 1, code, code + 1) if 0 <= c < CODES]
    best = min(candidates, key=lambda c: (abs(reading(c) - target), c))

    # Refuse beyond the range by the end code's own reading, which is what the part will hold;
    # the estimate rests on the mid reading and the mean step.
    beyond = beyond_end(best, cache[best], target)
    if beyond and abs(cache[best] - target) > TRIMMED_MAX:
        raise TrimRangeError(
            f"target needs code {estimate:.2f}, beyond 0 to {CODES - 1}, and code {best} reads "
            f"{(cache[best] - target) * 1e3:+.2f} mV from it, beyond {TRIMMED_MAX * 1e3:.0f} mV")
    return TrimResult(code=best, error=cache[best] - target, step=step,
                      estimate=estimate, log=log, beyond=beyond)


def table_reader(table):
    """A read function over a table: a dict {code: volts} or a list of 32 readings."""
    if isinstance(table, dict):
        readings = dict(table)
    elif isinstance(table, (list, tuple)):
        if len(table) != CODES:
            raise GarbledReadingError(f"a list of readings needs {CODES} entries, not {len(table)}")
        readings = dict(enumerate(table))
    else:
        raise GarbledReadingError(f"not a table of readings: {type(table).__name__}")

    def read(code):
        if code not in readings:
            raise MissingReadingError(f"the table has no reading at code {code}")
        return readings[code]

    return read


def read_csv(path):
    """Table {code: volts} from a file of code,volts lines; '#' lines are comments."""
    table = {}
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("#") or (not table and text.replace(" ", "") == "code,volts"):
            continue
        fields = [f.strip() for f in text.split(",")]
        if len(fields) != 2:
            raise GarbledReadingError(f"{path}:{number}: expected code,volts: {line!r}")
        try:
            code = int(fields[0])
            volts = float(fields[1]) if fields[1] else None
        except ValueError:
            raise GarbledReadingError(f"{path}:{number}: not a code and a voltage: {line!r}") from None
        if not 0 <= code < CODES:
            raise GarbledReadingError(f"{path}:{number}: code {code} outside 0 to {CODES - 1}")
        if code in table:
            raise GarbledReadingError(f"{path}:{number}: second reading at code {code}")
        table[code] = volts
    if not table:
        raise MissingReadingError(f"{path}: no readings")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim code from test-pin readings (code,volts CSV).")
    parser.add_argument("file", help="CSV of code,volts")
    parser.add_argument("--target", type=float, default=TARGET, help="target output, V")
    args = parser.parse_args(argv)
    try:
        result = choose_code(table_reader(read_csv(args.file)), args.target)
    except (TrimError, OSError) as error:
        print(f"refused: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"predicted trimmed error = {result.error * 1e3:+.2f} mV "
          f"(test-pin reading at code {result.code} minus {args.target:.3f} V)")
    print(f"step = {result.step * 1e3:.3f} mV, estimate = {result.estimate:.2f}, "
          f"readings = {result.readings} at codes {' '.join(str(c) for c, _ in result.log)}")
    if result.beyond:
        print(f"note: the target lies beyond code {result.code}'s reading, which is within "
              f"{TRIMMED_MAX * 1e3:.0f} mV of it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
