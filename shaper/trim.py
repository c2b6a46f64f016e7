import math
from dataclasses import dataclass, field
from pathlib import Path

TONE_LOW_HZ = 4.167e6
TONE_HIGH_HZ = 6.0e6
BITS = 5


class TrimError(ValueError):
    pass


class OutOfRangeError(TrimError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    difference_db: float
    steps: list = field(default_factory=list)


def difference_db(a_low, a_high):
    """Level at the low tone over the level at the high tone, in dB."""
    for name, value in (("a_low", a_low), ("a_high", a_high)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"{name} = {value!r} is not a positive amplitude")
    return 20 * math.log10(a_low / a_high)


def _direction(difference):
    # a higher code raises the centre, and the centre is below the target while the low tone is louder
    return "below" if difference > 0 else "above"


def search(measure, bits=BITS):
    """Binary search for the code that levels the two tones; measure(code) returns (a_low, a_high)."""
    steps = []

    def evaluate(code):
        a_low, a_high = measure(code)
        difference = difference_db(a_low, a_high)
        steps.append((code, difference))
        return difference

    # ends of the range
    low, high = 0, (1 << bits) - 1
    d_low, d_high = evaluate(low), evaluate(high)
    if d_low == 0:
        return TrimResult(low, d_low, steps)
    if d_high == 0:
        return TrimResult(high, d_high, steps)
    if (d_low > 0) == (d_high > 0):
        end, difference = (low, d_low) if abs(d_low) < abs(d_high) else (high, d_high)
        raise OutOfRangeError(
            f"stopped at code {end}: the centre is still {_direction(difference)} the target "
            f"({difference:+.3f} dB between {TONE_LOW_HZ / 1e6:g} and {TONE_HIGH_HZ / 1e6:g} MHz)"
        )

    # bisection on the sign
    while high - low > 1:
        middle = (low + high) // 2
        d_middle = evaluate(middle)
        if d_middle == 0:
            return TrimResult(middle, d_middle, steps)
        if (d_middle > 0) == (d_low > 0):
            low, d_low = middle, d_middle
        else:
            high, d_high = middle, d_middle

    if abs(d_high) < abs(d_low):
        return TrimResult(high, d_high, steps)
    return TrimResult(low, d_low, steps)


class TesterLog:
    """measure() from a tester log with a header line and rows of code, a_low and a_high."""

    HEADER = ["code", "a_low", "a_high"]

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TrimError(f"{self.path}: no such file")
        lines = [
            (number, line.split("#")[0].split())
            for number, line in enumerate(self.path.read_text().splitlines(), start=1)
        ]
        lines = [(number, fields) for number, fields in lines if fields]
        if not lines or [name.lower() for name in lines[0][1]] != self.HEADER:
            raise TrimError(f"{self.path}: the first line must be the header {' '.join(self.HEADER)}")

        self.rows = {}
        for number, fields in lines[1:]:
            if len(fields) != 3:
                raise TrimError(f"{self.path}, line {number}: {len(fields)} fields, expected 3")
            try:
                code = int(fields[0])
                a_low, a_high = float(fields[1]), float(fields[2])
            except ValueError:
                raise TrimError(f"{self.path}, line {number}: not a number in {' '.join(fields)!r}") from None
            if code in self.rows:
                raise TrimError(f"{self.path}, line {number}: code {code} is repeated")
            self.rows[code] = (a_low, a_high)
        if not self.rows:
            raise TrimError(f"{self.path}: no rows")

    def __call__(self, code):
        if code not in self.rows:
            raise TrimError(f"{self.path}: code {code} is not in the log")
        return self.rows[code]
