"""Rule table loader"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from xorkit import ROOT

RULES_PATH = ROOT / "tech" / "rules.toml"

REQUIRED = {
    "": ["grid"],
    "site": ["width", "row_height"],
    "rail": ["width"],
    "strip": ["height", "contact_pitch", "contact_offset", "psd_enclosure", "psd_overhang"],
    "ring": ["width", "contact_pitch", "psd_enclosure", "nmos_gate_spacing",
             "nmos_diffusion_spacing", "pmos_gate_spacing", "pmos_diffusion_spacing",
             "ptap_psd_to_row_psd", "ntap_nwell_enclosure", "ptap_nwell_space", "tie_reach"],
    "gate": ["length", "end_cap", "activ_space", "space", "bar_width", "contact_enclosure",
             "contact_activ_space"],
    "contact": ["size", "space", "activ_enclosure", "gate_space", "psd_overlap"],
    "activ": ["space", "extension"],
    "metal1": ["width", "space", "wide_space", "endcap", "min_area", "pin_width"],
    "via1": ["size", "space", "metal1_enclosure", "metal1_endcap"],
    "metal2": ["width", "space", "enclosure", "endcap", "min_area", "edge_setback"],
    "nwell": ["edge", "overhang", "kit_intrusion", "edge_inset"],
    "psd": ["row_band_edge", "min_area", "strip_half_height", "kit_intrusion"],
}


class RuleError(ValueError):
    pass


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _check_entry(name, entry, grid):
    if not isinstance(entry, dict) or "value" not in entry:
        raise RuleError(f"{name}: an entry needs a value")
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{name}: value {value!r} is not a number")
    if value <= 0:
        raise RuleError(f"{name}: value {value} is not positive")
    if not name.endswith("area") and not _on_grid(value, grid):
        raise RuleError(f"{name}: value {value} is off the {grid} um grid")
    if "source" in entry:
        if set(entry) != {"value", "source"}:
            raise RuleError(f"{name}: an entry with a source takes no rule")
        return float(value)
    for field in ("rule", "section", "min"):
        if field not in entry:
            raise RuleError(f"{name}: the entry names no {field}")
    if set(entry) != {"value", "rule", "section", "min"}:
        raise RuleError(f"{name}: unknown fields {sorted(set(entry) - {'value', 'rule', 'section', 'min'})}")
    if value < entry["min"] - 1e-9:
        raise RuleError(f"{name}: value {value} is below {entry['min']} of {entry['rule']} "
                        f"(section {entry['section']})")
    return float(value)


class Rules:
    """The rule table as plain numbers: rules.ring.width, rules.grid."""

    def __init__(self, values):
        self._values = values
        for group, entries in values.items():
            if group:
                setattr(self, group, _Group(group, entries))
        self.grid = values[""]["grid"]

    def snap(self, value):
        """Round up to the grid."""
        return math.ceil(round(value / self.grid, 6)) * self.grid


class _Group:
    def __init__(self, name, entries):
        self._name = name
        self.__dict__.update(entries)

    def __getattr__(self, key):
        raise RuleError(f"rule table has no {self._name}.{key}")


def load(path=RULES_PATH):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no rule table")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: garbled rule table: {error}") from error

    grid_entry = table.get("grid")
    if not isinstance(grid_entry, dict) or not isinstance(grid_entry.get("value"), (int, float)):
        raise RuleError(f"{path}: missing grid")
    grid = float(grid_entry["value"])

    values = {}
    for group, keys in REQUIRED.items():
        entries = table if not group else table.get(group)
        if not isinstance(entries, dict):
            raise RuleError(f"{path}: missing group [{group}]")
        values[group] = {}
        for key in keys:
            name = f"{group}.{key}" if group else key
            if key not in entries:
                raise RuleError(f"{path}: missing {name}")
            values[group][key] = _check_entry(name, entries[key], grid)
    return Rules(values)


@dataclass(frozen=True)
class Frame:
    """Heights of the frame in um above the lower VSS rail centre, and the ring legs' setback
    from the side edges. Every NMOS device sits in one ptap ring in the lower half and every
    PMOS device in one ntap ring in the upper half."""

    row: float
    strip_half: float
    nmos_bottom: float
    nmos_top: float
    ptap_leg_bottom: float
    ptap_top: float
    nwell_bottom: float
    ntap_bottom: float
    ntap_leg_top: float
    pmos_bottom: float
    pmos_top: float
    ntap_leg_bottom: float
    ntap_top: float
    nwell_step: float
    nwell_top: float
    side_setback: float

    @property
    def height(self):
        return 2 * self.row

    @property
    def nmos_window(self):
        return round(self.nmos_top - self.nmos_bottom, 6)

    @property
    def pmos_window(self):
        return round(self.pmos_top - self.pmos_bottom, 6)

    @property
    def upper_strip_bottom(self):
        return round(2 * self.row - self.strip_half, 6)


def frame(rules):
    """Derive the frame from the table."""
    ring, nwell = rules.ring, rules.nwell
    strip_half = rules.strip.height / 2
    row = rules.site.row_height

    # lower half: ptap ring from the VSS strip up to NW.f below the NWell
    nwell_bottom = row - strip_half - ring.ntap_nwell_enclosure
    ptap_top = nwell_bottom - ring.ptap_nwell_space
    ptap_leg_bottom = ptap_top - ring.width

    # upper half: ntap ring from the VDD strip up to NW.e inside the NWell, which keeps NW.f
    # from the upper VSS strip
    upper_strip_bottom = 2 * row - strip_half
    nwell_top = upper_strip_bottom - ring.ptap_nwell_space
    ntap_top = nwell_top - ring.ntap_nwell_enclosure
    ntap_leg_bottom = ntap_top - ring.width

    # side legs clear a kit NWell beside the lower row (NW.f) and sit NW.e inside the
    # NWell that steps in above the kit's upper-row band
    setback = rules.snap(max(nwell.kit_intrusion + ring.ptap_nwell_space,
                             nwell.edge_inset + ring.ntap_nwell_enclosure))

    result = Frame(
        row=row,
        strip_half=strip_half,
        nmos_bottom=round(strip_half + ring.nmos_gate_spacing, 6),
        nmos_top=round(ptap_leg_bottom - ring.nmos_gate_spacing, 6),
        ptap_leg_bottom=round(ptap_leg_bottom, 6),
        ptap_top=round(ptap_top, 6),
        nwell_bottom=round(nwell_bottom, 6),
        ntap_bottom=round(row - strip_half, 6),
        ntap_leg_top=round(row + strip_half, 6),
        pmos_bottom=round(row + strip_half + ring.pmos_gate_spacing, 6),
        pmos_top=round(ntap_leg_bottom - ring.pmos_gate_spacing, 6),
        ntap_leg_bottom=round(ntap_leg_bottom, 6),
        ntap_top=round(ntap_top, 6),
        nwell_step=round(2 * row - nwell.edge, 6),
        nwell_top=round(nwell_top, 6),
        side_setback=round(setback, 6),
    )

    # check what no single entry bounds
    ring_psd_edge = result.side_setback - ring.psd_enclosure
    if ring_psd_edge - rules.psd.kit_intrusion < ring.ptap_psd_to_row_psd - 1e-9:
        raise RuleError(f"ptap ring pSD {ring_psd_edge:.3f} um from the edge is closer than pSD.b "
                        f"to a kit pSD reaching {rules.psd.kit_intrusion} um in")
    if nwell.edge_inset < nwell.kit_intrusion - 1e-9:
        raise RuleError("the stepped NWell edge lies inside a kit NWell that reaches further in")
    if result.nwell_step - result.ntap_top > 0 or result.nwell_step < result.pmos_bottom:
        raise RuleError(f"NWell step at {result.nwell_step} lies outside the PMOS ring")
    for kind, window in (("NMOS", result.nmos_window), ("PMOS", result.pmos_window)):
        if window < rules.contact.size + 2 * rules.contact.activ_enclosure - 1e-9:
            raise RuleError(f"{kind} window {window} cannot hold a contact")
    return result


def fingers(total_width, window):
    """Fingers needed for a total width in a window, and the width each."""
    count = math.ceil(round(total_width / window, 6))
    return count, window
