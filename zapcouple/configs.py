# ---------------------------------------------------------------------------
# configs.py : model corner, supply, temperature and ngspice options
# ---------------------------------------------------------------------------

from dataclasses import dataclass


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
    built: bool = False

    def model_lines(self, kit):
        models = kit.models_dir
        return "\n".join([
            f".lib {models}/cornerMOSlv.lib {self.section}",
            f".temp {self.temperature:g}",
            f".param vdd={self.vdd:g}",
        ])

    def option_line(self):
        return f".options method={self.method} reltol={self.reltol:g}"


# The drift configurations are defined and stand in signoff/pending until they are built.
# Each built one takes the header of the kit's shipped Liberty of its own supply and temperature.
CONFIGURATIONS = {
    c.name: c for c in [
        Configuration("tt",        "mos_tt", 1.20,  25.0, "typ_1p20V_25C", built=True),
        Configuration("ss",        "mos_ss", 1.08, 125.0, "slow_1p08V_125C", built=True),
        Configuration("ff",        "mos_ff", 1.32, -40.0, "fast_1p32V_m40C", built=True),
        Configuration("sf",        "mos_sf", 1.20,  25.0, "typ_1p20V_25C"),
        Configuration("fs",        "mos_fs", 1.20,  25.0, "typ_1p20V_25C"),
        Configuration("tt_cold",   "mos_tt", 1.20, -40.0, "typ_1p20V_25C"),
        Configuration("tt_hot",    "mos_tt", 1.20, 125.0, "typ_1p20V_25C"),
        Configuration("tt_gear",   "mos_tt", 1.20,  25.0, "typ_1p20V_25C", method="gear"),
        Configuration("tt_reltol", "mos_tt", 1.20,  25.0, "typ_1p20V_25C", reltol=1e-4),
        Configuration("tt_step",   "mos_tt", 1.20,  25.0, "typ_1p20V_25C", step_factor=5.0),
    ]
}


class ConfigurationError(Exception):
    pass


def built_names():
    return [name for name, config in CONFIGURATIONS.items() if config.built]


def defined_names():
    return [name for name, config in CONFIGURATIONS.items() if not config.built]


def _known():
    return (f"built: {', '.join(built_names())}; "
            f"defined but not built yet: {', '.join(defined_names()) or 'none'}")


def configuration(name):
    """A built configuration; one that is only defined is refused."""
    config = CONFIGURATIONS.get(name)
    if config is None:
        raise ConfigurationError(f"configuration '{name}' is not defined ({_known()})")
    if not config.built:
        raise ConfigurationError(f"configuration '{name}' is defined but not built yet ({_known()})")
    return config


def defined(name):
    """Any defined configuration, built or not, for studies that write no library."""
    config = CONFIGURATIONS.get(name)
    if config is None:
        raise ConfigurationError(f"configuration '{name}' is not defined ({_known()})")
    return config
