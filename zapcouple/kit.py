# ---------------------------------------------------------------------------
# kit.py : IHP SG13G2 kit files, thresholds and wire values
# ---------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import libparse

KIT_NAME = "ihp-sg13g2"
CELL_LIBRARY = "sg13g2_stdcell"

THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

# Metal2 at minimum width, over Metal1 and under Metal3
RCX_RESISTANCE_ROW = "Metal 2 RESOVER 0"
RCX_PATTERN_ROW = "Metal 2 OVER 1 UNDER 3"
ITF_CONDUCTOR = "Metal2"

# Relative difference allowed between a header's supply or temperature and the corner's
CONDITION_TOLERANCE = 1e-6


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    delay_rise: float
    delay_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float

    @property
    def ramp_share(self):
        """Share of a straight full-swing ramp that the slew thresholds span, derated."""
        return (self.slew_upper_rise - self.slew_lower_rise) / self.slew_derate


@dataclass(frozen=True)
class WireValues:
    resistance_ohm_per_um: float
    coupling_ff_per_um: float
    ground_ff_per_um: float
    spacing_um: float
    width_um: float


class Kit:
    def __init__(self, name=KIT_NAME, root=None):
        if name != KIT_NAME:
            raise KitError(f"kit '{name}' is not supported; only {KIT_NAME} is")
        if root is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} does not exist")

    # kit files
    def _file(self, relative):
        path = self.root / relative
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
        return path

    @property
    def spiceinit(self):
        return self._file("libs.tech/ngspice/.spiceinit")

    @property
    def models_dir(self):
        return self._file("libs.tech/ngspice/models/cornerMOSlv.lib").parent

    @property
    def cell_netlist(self):
        return self._file(f"libs.ref/{CELL_LIBRARY}/spice/{CELL_LIBRARY}.spice")

    @property
    def cell_verilog(self):
        return self._file(f"libs.ref/{CELL_LIBRARY}/verilog/{CELL_LIBRARY}.v")

    @property
    def rcx_rules(self):
        return self._file("libs.tech/librelane/openrcx/IHP_rcx_patterns.rules")

    @property
    def itf(self):
        return self._file("libs.tech/parasitics/itf/sg13g2_typ.itf")

    def shipped_liberty(self, corner_lib):
        return self._file(f"libs.ref/{CELL_LIBRARY}/lib/{CELL_LIBRARY}_{corner_lib}.lib")

    # cell netlists
    def subckt(self, cell):
        text = self.cell_netlist.read_text()
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*",
                          text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise KitError(f"cell {cell} is not in {self.cell_netlist}")
        return match.group(0)

    def subckt_ports(self, cell):
        first = self.subckt(cell).splitlines()[0].split()
        return first[2:]

    # shipped Liberty header
    def shipped_header(self, corner_lib):
        path = self.shipped_liberty(corner_lib)
        return libparse.read_library(path, KitError), path

    def header_attributes(self, corner_lib):
        """Simple attributes of the library group, as written without quotes."""
        library, path = self.shipped_header(corner_lib)
        return simple_attributes(library, f"{path}: library"), path

    def thresholds(self, corner_lib):
        values, path = self.header_attributes(corner_lib)
        return parse_thresholds(values, path)

    def check_liberty_thresholds(self, liberty, corner_lib):
        """A Liberty that times the bench must measure at the thresholds of the corner's header."""
        given, expected = liberty_thresholds(liberty), self.thresholds(corner_lib)
        if given != expected:
            changed = [name for name, value in vars(expected).items() if vars(given)[name] != value]
            raise KitError(f"Liberty {liberty} has other thresholds than the kit's {corner_lib} header "
                           f"({', '.join(changed)}), so its tables would not match the ngspice measurements")

    def operating_conditions(self, corner_lib):
        """Name and group of the operating conditions that default_operating_conditions names."""
        library, path = self.shipped_header(corner_lib)
        values, _ = self.header_attributes(corner_lib)
        if "default_operating_conditions" not in values:
            raise KitError(f"{path}: default_operating_conditions is missing")
        name = values["default_operating_conditions"]
        groups = [group for group in library.get_groups("operating_conditions")
                  if [libparse.name(argument) for argument in group.args] == [name]]
        if len(groups) != 1:
            raise KitError(f"{path}: operating_conditions ({name}) is stated {len(groups)} times")
        return name, groups[0]

    def check_header_conditions(self, corner_lib, vdd, temperature):
        """The shipped header states the supply and temperature of the corner; a temperature
        of None is not held to the header, because the configuration writes its own."""
        values, path = self.header_attributes(corner_lib)
        name, group = self.operating_conditions(corner_lib)
        conditions = simple_attributes(group, f"{path}: operating_conditions ({name})")
        supply, heat = (vdd, "supply", "V"), (temperature, "temperature", "C")
        stated = [("nom_voltage",     "nom_voltage",     values,     supply),
                  ("nom_temperature", "nom_temperature", values,     heat),
                  (f"operating_conditions ({name}) voltage",     "voltage",     conditions, supply),
                  (f"operating_conditions ({name}) temperature", "temperature", conditions, heat)]
        if temperature is None:
            stated = [entry for entry in stated if entry[3] is supply]
        for attribute, key, found, (wanted, quantity, unit) in stated:
            corner = f"the corner's {quantity} of {wanted:.10g} {unit}"
            if key not in found:
                raise KitError(f"{path}: {attribute} is missing, so {corner} cannot be checked")
            try:
                value = float(found[key])
            except ValueError:
                value = math.nan
            if not abs(value - wanted) <= CONDITION_TOLERANCE * abs(wanted):
                raise KitError(f"{path}: {attribute} is {found[key]}, which differs from {corner}")

    # wire values
    def wire_values(self):
        rules = self.rcx_rules.read_text()
        resistance = _rcx_rows(rules, RCX_RESISTANCE_ROW, self.rcx_rules)
        pattern = _rcx_rows(rules, RCX_PATTERN_ROW, self.rcx_rules)
        width = _rcx_width(rules, RCX_PATTERN_ROW, self.rcx_rules)

        # resistance column is kohm per um in the rules
        resistance_ohm = resistance[0][3] * 1000.0
        minimum = min(pattern, key=lambda row: row[0])
        widest = max(pattern, key=lambda row: row[0])
        coupling = minimum[1] * 1000.0
        ground = (minimum[2] + widest[2]) * 1000.0
        if coupling <= 0 or ground <= 0 or resistance_ohm <= 0:
            raise KitError(f"{self.rcx_rules}: a Metal2 value is not positive")

        sheet, itf_width = self.itf_sheet()
        expected = sheet / itf_width
        if abs(resistance_ohm - expected) > 0.01 * expected:
            raise KitError(f"Metal2 resistance {resistance_ohm:.4f} ohm/um of the RCX rules "
                           f"differs from the ITF sheet value {expected:.4f} ohm/um")
        return WireValues(resistance_ohm, coupling, ground, minimum[0], width)

    def itf_sheet(self):
        text = self.itf.read_text()
        match = re.search(rf"^CONDUCTOR\s+{ITF_CONDUCTOR}\s*\{{([^}}]*)\}}", text, re.MULTILINE)
        if not match:
            raise KitError(f"{self.itf}: no CONDUCTOR {ITF_CONDUCTOR}")
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)))
        try:
            return float(fields["RPSQ"]), float(fields["WMIN"])
        except (KeyError, ValueError):
            raise KitError(f"{self.itf}: {ITF_CONDUCTOR} lacks RPSQ or WMIN") from None


def simple_attributes(group, where):
    """Simple attributes of one group by name, as written without quotes; a repeated one fails."""
    values = {}
    for attribute in group.attributes:
        if isinstance(attribute.value, list):
            continue
        if attribute.name in values:
            raise KitError(f"{where} states {attribute.name} more than once")
        values[attribute.name] = libparse.text(attribute.value)
    return values


def liberty_thresholds(path):
    library = libparse.read_library(path, KitError)
    return parse_thresholds(simple_attributes(library, f"{path}: library"), path)


def parse_thresholds(values, source="header"):
    numbers = {}
    for key in THRESHOLD_KEYS:
        if key not in values:
            raise KitError(f"{source}: threshold {key} is missing")
        try:
            numbers[key] = float(values[key])
        except ValueError:
            raise KitError(f"{source}: threshold {key} = '{values[key]}' is not a number") from None
        limit = 1.0 if key == "slew_derate_from_library" else 100.0
        if not 0.0 < numbers[key] <= limit:
            raise KitError(f"{source}: threshold {key} = {numbers[key]} is out of range")
    for edge in ("rise", "fall"):
        if numbers[f"slew_lower_threshold_pct_{edge}"] >= numbers[f"slew_upper_threshold_pct_{edge}"]:
            raise KitError(f"{source}: slew thresholds for {edge} are not in order")
    spans = [numbers[f"slew_upper_threshold_pct_{edge}"] - numbers[f"slew_lower_threshold_pct_{edge}"]
             for edge in ("rise", "fall")]
    if spans[0] != spans[1]:
        raise KitError(f"{source}: rise and fall slew thresholds span {spans[0]} and {spans[1]} %, "
                       "which one straight input ramp cannot meet")
    return Thresholds(
        input_rise=numbers["input_threshold_pct_rise"] / 100,
        input_fall=numbers["input_threshold_pct_fall"] / 100,
        delay_rise=numbers["output_threshold_pct_rise"] / 100,
        delay_fall=numbers["output_threshold_pct_fall"] / 100,
        slew_lower_rise=numbers["slew_lower_threshold_pct_rise"] / 100,
        slew_lower_fall=numbers["slew_lower_threshold_pct_fall"] / 100,
        slew_upper_rise=numbers["slew_upper_threshold_pct_rise"] / 100,
        slew_upper_fall=numbers["slew_upper_threshold_pct_fall"] / 100,
        slew_derate=numbers["slew_derate_from_library"],
    )


def _rcx_block(rules, row, source):
    match = re.search(rf"^{re.escape(row)}\s*\n(DIST count \d+ width ([\d.]+)\s*\n.*?)^END DIST",
                      rules, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{source}: no block '{row}'")
    return match


def _rcx_rows(rules, row, source):
    block = _rcx_block(rules, row, source).group(1)
    rows = []
    for line in block.splitlines()[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append(tuple(float(field) for field in fields))
        except ValueError:
            raise KitError(f"{source}: '{row}' has an unreadable line '{line}'") from None
        if len(rows[-1]) != 4:
            raise KitError(f"{source}: '{row}' line '{line}' does not have four columns")
    if not rows:
        raise KitError(f"{source}: '{row}' is empty")
    return rows


def _rcx_width(rules, row, source):
    text = _rcx_block(rules, row, source).group(2)
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{source}: '{row}' has an unreadable width '{text}'") from None
