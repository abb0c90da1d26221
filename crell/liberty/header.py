"""The library header, read from the kit's own Liberty with liberty-parser.

Only the header is read (units, thresholds, operating conditions, voltage_map, nom_*):
the text before the first cell group.  No cell group of the kit's library is read here.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Group

from ..errors import CrellError

# header attributes taken from the kit (Liberty's own names)
TAKEN = ("technology", "delay_model", "bus_naming_style", "time_unit", "voltage_unit",
         "leakage_power_unit", "current_unit", "pulling_resistance_unit", "capacitive_load_unit",
         "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
         "default_input_pin_cap", "default_max_transition", "default_output_pin_cap",
         "default_leakage_power_density", "voltage_map", "input_threshold_pct_fall",
         "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
         "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
         "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "nom_process",
         "nom_voltage", "nom_temperature")


@lru_cache(maxsize=4)
def kit_header(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise CrellError(f"{path}: the kit's Liberty is missing (nokit)")
    with open(path) as f:
        head = []
        for line in f:
            if re.match(r"\s*cell\s*\(", line):
                break
            head.append(line)
    try:
        return parse_liberty("".join(head) + "}\n")
    except Exception as e:  # liberty-parser raises lark errors
        raise CrellError(f"{path}: cannot parse the library header: {e}") from None


@dataclass(frozen=True)
class Thresholds:
    """Delay and slew thresholds, in % of VDD, and the slew derate, as the kit's header gives them."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float       # slew_derate_from_library: a table's transition time x derate is the
                        # time between the slew thresholds (crell.benches.timing converts both ways)


def thresholds(header: Group) -> Thresholds:
    g = lambda k: float(header[k])
    return Thresholds(g("input_threshold_pct_rise"), g("input_threshold_pct_fall"),
                      g("output_threshold_pct_rise"), g("output_threshold_pct_fall"),
                      g("slew_lower_threshold_pct_rise"), g("slew_upper_threshold_pct_rise"),
                      g("slew_lower_threshold_pct_fall"), g("slew_upper_threshold_pct_fall"),
                      g("slew_derate_from_library"))


def units(header: Group) -> dict[str, float]:
    """SI scale of the library's time, capacitance and leakage power units."""
    def si(text: str) -> float:
        m = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", str(text).strip('"'))
        scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
        num, unit = float(m.group(1)), m.group(2)
        return num * scale[unit[:-1].lower() if len(unit) > 1 else ""]
    cap = header["capacitive_load_unit"]
    return {"time": si(header["time_unit"]), "leakage_power": si(header["leakage_power_unit"]),
            "capacitance": float(cap[0]) * {"ff": 1e-15, "pf": 1e-12}[str(cap[1]).strip('"').lower()]}
