# ---------------------------------------------------------------------------
# cells.py : bench cells, their functions and sensitised arcs
# ---------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

from .kit import KitError


@dataclass(frozen=True)
class Bench:
    cell: str
    path_pin: str
    side: tuple
    output: str
    sense: str


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple
    output: str
    function: str
    path_pin: str = None        # bench cells only
    side: tuple = ()            # side inputs tied so that the path pin controls the output

    @property
    def bench(self):
        if self.path_pin is None:
            raise KitError(f"cell {self.name} is a helper cell and has no structure")
        levels = dict(self.side)
        low = evaluate(self.function, {**levels, self.path_pin: 0})
        high = evaluate(self.function, {**levels, self.path_pin: 1})
        if low == high:
            raise KitError(f"cell {self.name}: the side inputs {self.side} do not sensitise {self.path_pin}")
        return Bench(self.name, self.path_pin, self.side, self.output, "positive" if high else "negative")

    @property
    def bench_arc(self):
        """The timing group of the path pin at the side state of the structure."""
        bench = self.bench
        found = [arc for arc in arcs(self) if arc.pin == bench.path_pin and arc.side_dict == dict(bench.side)]
        if len(found) != 1:
            raise KitError(f"cell {self.name}: {len(found)} timing groups of {bench.path_pin} at {bench.side}")
        return found[0]

    @property
    def bench_when(self):
        """The when of the structure's timing group, or None for an arc of one state."""
        arc = self.bench_arc
        return arc.when if arc.states > 1 else None


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple
    sense: str
    states: int

    @property
    def side_dict(self):
        return dict(self.side)

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side)

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.side)

    @property
    def tag(self):
        state = "".join(f"{pin}{level}" for pin, level in self.side)
        return f"{self.cell}__{self.pin}" + (f"__{state}" if state else "")


# Functions are written here in Liberty syntax; the logic check of signoff holds them to the
# transistors. A cell with a path pin is a bench cell, and the others drive and load the aggressor.
CELLS = {
    spec.name: spec for spec in [
        CellSpec("sg13g2_nand2_1", ("A", "B"), "Y", "!(A&B)", "A", (("B", 1),)),
        CellSpec("sg13g2_a21oi_2", ("A1", "A2", "B1"), "Y", "!((A1&A2)|B1)", "A1", (("A2", 1), ("B1", 0))),
        CellSpec("sg13g2_mux2_1",  ("A0", "A1", "S"), "X", "(A0&!S)|(A1&S)", "A0", (("A1", 0), ("S", 0))),
        CellSpec("sg13g2_xor2_1",  ("A", "B"), "X", "(A^B)", "A", (("B", 0),)),
        CellSpec("sg13g2_nor3_2",  ("A", "B", "C"), "Y", "!((A|B)|C)", "A", (("B", 0), ("C", 0))),
        CellSpec("sg13g2_buf_8",   ("A",),     "X", "A", "A", ()),
        CellSpec("sg13g2_buf_4",   ("A",),     "X", "A"),
        CellSpec("sg13g2_inv_1",   ("A",),     "Y", "!A"),
    ]
}

LIBRARY_CELLS = tuple(CELLS)
BENCH_CELLS = tuple(name for name, spec in CELLS.items() if spec.path_pin is not None)


def cell_spec(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KitError(f"cell {name} is not a library cell (known: {', '.join(CELLS)})") from None


def bench(name):
    if name not in BENCH_CELLS:
        raise KitError(f"cell {name} has no structure (built: {', '.join(BENCH_CELLS)})")
    return CELLS[name].bench


# function evaluation
def evaluate(function, levels):
    expression = function.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    expression = expression.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"not", "and", "or"}
    unknown = names - set(levels)
    if unknown:
        raise ValueError(f"function '{function}' uses unknown pins {sorted(unknown)}")
    return int(bool(eval(expression, {"__builtins__": {}}, {n: bool(levels[n]) for n in names})))


def arcs(spec):
    found = []
    for pin in spec.inputs:
        others = [other for other in spec.inputs if other != pin]
        states = []
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = evaluate(spec.function, {**side, pin: 0})
            high = evaluate(spec.function, {**side, pin: 1})
            if low != high:
                states.append((tuple(side.items()), "positive_unate" if high else "negative_unate"))
        for side, sense in states:
            found.append(Arc(spec.name, pin, spec.output, side, sense, len(states)))
    return found


# area from the kit LEF
def cell_area(kit, name):
    lef = kit._file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                      lef, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"cell {name} has no SIZE in the kit LEF")
    return round(float(match.group(1)) * float(match.group(2)), 4)
