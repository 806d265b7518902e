# ---------------------------------------------------------------------------
# verdicts.py : outcomes and bounds of the independent checks
# ---------------------------------------------------------------------------

from dataclasses import dataclass


class CheckError(Exception):
    pass


@dataclass
class Outcome:
    name: str
    passed: bool
    detail: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'}  {self.name:<24} {self.detail}"


def within(value, reference, percent, absolute=0.0):
    """True when value is within percent of reference, or within absolute where that is larger."""
    bound = max(abs(reference) * percent / 100.0, absolute)
    return abs(value - reference) <= bound
