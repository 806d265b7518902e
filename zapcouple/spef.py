# ---------------------------------------------------------------------------
# spef.py : SPEF net totals reader
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from .verdicts import CheckError


def read_spef(path):
    """Ground and coupling capacitance (fF) and resistance (ohm) of each net."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"SPEF {path} does not exist")
    units = {}
    nets = {}
    section = None
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//")[0].strip()
        if not text:
            continue
        unit = re.match(r"\*(C|R)_UNIT\s+(\S+)\s+(\S+)$", text)
        if unit:
            units[unit.group(1)] = (float(unit.group(2)), unit.group(3).upper())
            continue
        if text.startswith("*D_NET"):
            fields = text.split()
            try:
                stated = float(fields[2]) if len(fields) == 3 else None
            except ValueError:
                stated = None
            if stated is None:
                raise CheckError(f"{path}:{number}: unreadable *D_NET line '{text}'")
            current = nets.setdefault(fields[1], {"ground": 0.0, "coupling": 0.0, "resistance": 0.0,
                                                  "stated": stated})
            section = None
            continue
        if text in ("*CONN", "*CAP", "*RES"):
            section = text
            continue
        if text == "*END":
            current, section = None, None
            continue
        if current is None or section not in ("*CAP", "*RES"):
            continue
        fields = text.split()
        try:
            value = float(fields[-1])
        except ValueError:
            raise CheckError(f"{path}:{number}: unreadable value in '{text}'") from None
        if section == "*CAP" and len(fields) == 3:
            current["ground"] += value
        elif section == "*CAP" and len(fields) == 4:
            current["coupling"] += value
        elif section == "*RES" and len(fields) == 4:
            current["resistance"] += value
        else:
            raise CheckError(f"{path}:{number}: unreadable line '{text}'")
    if units.get("C") != (1.0, "FF") or units.get("R") != (1.0, "OHM"):
        raise CheckError(f"{path}: units {units} are not 1 FF and 1 OHM")
    if not nets:
        raise CheckError(f"{path}: no *D_NET")
    return nets
