# ----------------------------------------------------------------------------
# truth.py: threshold and hysteresis sweep verdicts
# ----------------------------------------------------------------------------
from dataclasses import dataclass

RAIL_BAND = 0.10


@dataclass(frozen=True)
class Verdict:
    step:     int
    pin:      str
    vector:   tuple
    expected: int
    level:    float
    passed:   bool

    def describe(self):
        vector = "".join(str(v) for v in self.vector)
        state = "pass" if self.passed else "FAIL"
        return (f"step {self.step} {self.pin} -> {vector}: expected {self.expected}, "
                f"output {self.level:.3f} V {state}")


class SweepError(Exception):
    pass


def on_rail(level, expected, vdd, band=RAIL_BAND):
    """True when the level lies within band x VDD of the expected rail."""
    rail = vdd if expected else 0.0
    return abs(level - rail) <= band * vdd * (1 + 1e-12)


def judge(records, walk, vdd, band=RAIL_BAND):
    """One verdict per walk step; a missing or extra step fails the sweep."""
    truth = [r for r in records if r.kind == "truth"]
    if len(truth) != len(walk):
        raise SweepError(f"sweep has {len(truth)} parsed steps, the walk has {len(walk)}")
    verdicts = []
    for k, (record, step) in enumerate(zip(truth, walk)):
        if record.id != f"t{k}" or "level" not in record.values:
            raise SweepError(f"sweep step {k}: record {record.id} has no parsed level")
        level = record.values["level"]
        verdicts.append(Verdict(k, step.pin, step.vector, step.output, level,
                                on_rail(level, step.output, vdd, band)))
    return verdicts
