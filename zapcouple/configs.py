# ---------------------------------------------------------------------------
# configs.py : model corner, supply, temperature and ngspice options
# ---------------------------------------------------------------------------

from dataclasses import dataclass

BASE = "tt"     # the configuration of the baselines, against which every other one drifts


@dataclass(frozen=True)
class Configuration:
    name: str
    section: str
    vdd: float
    temperature: float
    shipped_lib: str
    method: str = "trap"
    reltol: float = 1e-3
    step_factor: float = 1.0
    timed_with: str = ""            # a configuration of ngspice options alone: the one whose Liberty times it
    own_conditions: bool = False    # the shipped header gives thresholds and units, not the temperature

    def model_lines(self, kit):
        models = kit.models_dir
        return "\n".join([
            f".lib {models}/cornerMOSlv.lib {self.section}",
            f".temp {self.temperature:g}",
            f".param vdd={self.vdd:g}",
        ])

    def option_line(self):
        return f".options method={self.method} reltol={self.reltol:g}"

    @property
    def liberty_name(self):
        """The configuration whose Liberty times this one."""
        return self.timed_with or self.name

    @property
    def header_temperature(self):
        """Temperature that the shipped header must state, or None where the configuration
        writes its own temperature and operating conditions over that header."""
        return None if self.own_conditions else self.temperature

    def describe(self):
        options = f"method {self.method}, reltol {self.reltol:g}"
        if self.step_factor != 1.0:
            options += f", every maximum step {self.step_factor:g} times that of the step rule"
        return f"{self.section}, {self.vdd:.2f} V, {self.temperature:g} C, {options}"


# The configurations of the architecture's table (section 8, Configurations, baselines and
# drift). Each takes thresholds and units from the kit's shipped Liberty of its supply and, but
# for tt_cold and tt_hot, its temperature: the kit ships no 1.20 V Liberty at -40 C or 125 C.
# Those that change only ngspice's options are timed with the tt Liberty.
CONFIGURATIONS = {
    c.name: c for c in [
        Configuration("tt",        "mos_tt", 1.20,  25.0, "typ_1p20V_25C"),
        Configuration("ss",        "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
        Configuration("ff",        "mos_ff", 1.32, -40.0, "fast_1p32V_m40C"),
        Configuration("sf",        "mos_sf", 1.20,  25.0, "typ_1p20V_25C"),
        Configuration("fs",        "mos_fs", 1.20,  25.0, "typ_1p20V_25C"),
        Configuration("tt_cold",   "mos_tt", 1.20, -40.0, "typ_1p20V_25C", own_conditions=True),
        Configuration("tt_hot",    "mos_tt", 1.20, 125.0, "typ_1p20V_25C", own_conditions=True),
        Configuration("tt_gear",   "mos_tt", 1.20,  25.0, "typ_1p20V_25C", method="gear", timed_with="tt"),
        Configuration("tt_reltol", "mos_tt", 1.20,  25.0, "typ_1p20V_25C", reltol=1e-4, timed_with="tt"),
        Configuration("tt_step",   "mos_tt", 1.20,  25.0, "typ_1p20V_25C", step_factor=5.0, timed_with="tt"),
    ]
}


class ConfigurationError(Exception):
    pass


def configuration(name):
    config = CONFIGURATIONS.get(name)
    if config is None:
        raise ConfigurationError(f"configuration '{name}' is not defined (defined: {', '.join(CONFIGURATIONS)})")
    return config


def with_liberty(name):
    """A configuration that has a Liberty of its own; one of ngspice's options alone is refused."""
    config = configuration(name)
    if config.timed_with:
        raise ConfigurationError(f"configuration '{name}' changes only ngspice's options, so it has no Liberty "
                                 f"of its own and is timed with the {config.timed_with} Liberty")
    return config
