# ---------------------------------------------------------------------------
# steps.py : agreement of stepped runs with the fine reference
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

REFERENCE_STEP_PS = 0.5
AGREEMENT_PCT = 0.2
AGREEMENT_PS = 0.5


class StepError(Exception):
    pass


@dataclass(frozen=True)
class Deviation:
    name: str
    value_ps: float
    reference_ps: float

    # bound of the allowance, whichever is larger
    bound_pct = AGREEMENT_PCT
    bound_ps = AGREEMENT_PS

    @property
    def change_ps(self):
        return self.value_ps - self.reference_ps

    @property
    def change_pct(self):
        return self.change_ps / abs(self.reference_ps) * 100.0

    @property
    def allowance_ps(self):
        return max(self.bound_pct / 100.0 * abs(self.reference_ps), self.bound_ps)

    @property
    def share(self):
        # share of the allowance used; above 1 is a miss
        return abs(self.change_ps) / self.allowance_ps

    @property
    def agrees(self):
        return abs(self.change_ps) <= self.allowance_ps

    def line(self):
        return (f"{self.name}: {self.value_ps:.4f} ps against {self.reference_ps:.4f} ps, "
                f"{self.change_ps:+.4f} ps ({self.change_pct:+.4f} %), allowed {self.allowance_ps:.4f} ps")


def deviation(name, value_ps, reference_ps):
    for label, number in (("value", value_ps), ("reference", reference_ps)):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise StepError(f"{name}: {label} {number!r} is not a finite number")
    if reference_ps == 0:
        raise StepError(f"{name}: reference is zero")
    return Deviation(name, float(value_ps), float(reference_ps))


def compare(values, references):
    """Deviation of every named value from its reference; a name missing on either side fails."""
    missing = sorted(set(values) ^ set(references))
    if missing:
        raise StepError(f"values and references differ in names: {', '.join(missing[:5])}")
    if not values:
        raise StepError("nothing to compare")
    return [deviation(name, values[name], references[name]) for name in sorted(values)]


def worst(deviations):
    """The deviation that uses the largest share of its allowance."""
    if not deviations:
        raise StepError("no deviation to pick a worst from")
    return max(deviations, key=lambda entry: entry.share)
