"""Loader of the row template in rules/template.toml."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "rules" / "template.toml"

# SG13G2 layout rules that the template depends on, in um
KIT = {
    "Act.a": 0.15, "Act.b": 0.21, "Act.d": 0.122, "Gat.d": 0.07,
    "Cnt.a": 0.16, "Cnt.c": 0.07,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.d": 0.09,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c": 0.01, "V1.c1": 0.05,
    "M2.a": 0.20, "M2.b": 0.21, "M2.c": 0.005, "M2.c1": 0.05, "M2.d": 0.144,
    "NW.a": 0.62, "NW.b1": 1.80, "NW.c": 0.31, "NW.d": 0.31, "NW.e": 0.24, "NW.f": 0.24,
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c": 0.18, "pSD.i": 0.30, "pSD.c1": 0.03, "pSD.d": 0.18, "pSD.d1": 0.03, "pSD.j": 0.30,
    "grid": 0.005,
}

SCHEMA = {
    "row": {"height": float, "site": str, "site_width": float, "symmetry": str, "kit_height": float},
    "rails": {"width": float},
    "tracks": {"pitch": float, "vertical_pitch": float, "vertical_offset": float, "sb": int, "s": int, "pin_end": float},
    "contact_zone": {"activ_from_rail": float, "activ_height": float},
    "bands": {"nmos": list, "guard_ring": list, "pocket": list, "row_nwell_bottom": float, "pmos": list,
              "metal_from_sleep_track": float},
    "wells": {"nwell_top": float, "pocket_side_clearance": float, "psd": list},
    "devices": {"length": float, "pmos_fold_above": float, "nmos_fold_above": float, "pocket_pmos_width": float,
                "column_pitch": float},
    "taps": {"latch_up_distance": float, "tap_pitch": float},
}


class TemplateError(ValueError):
    pass


def nm(value):
    return round(value * 1000)


@dataclass(frozen=True)
class Template:
    values: dict
    path: Path

    def __getitem__(self, key):
        section, name = key.split(".")
        return self.values[section][name]

    @property
    def height(self):
        return self["row.height"]

    @property
    def tracks(self):
        return round(self.height / self["tracks.pitch"])

    def track_y(self, index):
        return index * self["tracks.pitch"]

    @property
    def sb_y(self):
        return self.track_y(self["tracks.sb"])

    @property
    def s_y(self):
        return self.track_y(self["tracks.s"])

    def contact_zone(self, side):
        """(bottom, top) of the contact-zone Activ next to the VSS ("bottom") or VDD ("top") rail."""
        near, height = self["contact_zone.activ_from_rail"], self["contact_zone.activ_height"]
        if side == "bottom":
            return near, near + height
        return self.height - near - height, self.height - near


def _typed(raw, path):
    values = {}
    for section, keys in SCHEMA.items():
        if section not in raw or not isinstance(raw[section], dict):
            raise TemplateError(f"{path}: missing section [{section}]")
        values[section] = {}
        for key, kind in keys.items():
            if key not in raw[section]:
                raise TemplateError(f"{path}: missing {section}.{key}")
            value = raw[section][key]
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise TemplateError(f"{path}: {section}.{key} must be {kind.__name__}, not {value!r}")
            if kind is list:
                if len(value) != 2 or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value):
                    raise TemplateError(f"{path}: {section}.{key} must be [low, high] in um, not {value!r}")
                value = [float(v) for v in value]
                if value[0] >= value[1]:
                    raise TemplateError(f"{path}: {section}.{key} is empty or reversed: {value}")
            if kind is float and (not math.isfinite(value) or value < 0):
                raise TemplateError(f"{path}: {section}.{key} must be a positive number, not {value!r}")
            values[section][key] = value
        if unknown := set(raw[section]) - set(keys):
            raise TemplateError(f"{path}: unknown keys in [{section}]: {', '.join(sorted(unknown))}")
    if unknown := set(raw) - set(SCHEMA):
        raise TemplateError(f"{path}: unknown sections: {', '.join(sorted(unknown))}")
    return values


def via_pad():
    """Long and short side of the kit's Via1 pad on Metal1, in um."""
    return KIT["V1.a"] + 2 * KIT["V1.c1"], KIT["V1.a"] + 2 * KIT["V1.c"]


def _on_grid(value, step):
    return nm(value) % nm(step) == 0


def required_height(t):
    """The least row height that holds the band stack, before rounding to the track pitch."""
    half_wire = KIT["M1.a"] / 2
    sb = t["tracks.sb"] * t["tracks.pitch"]
    nmos_bottom = sb + half_wire + KIT["M1.b"]
    nmos_top = nmos_bottom + t["devices.nmos_fold_above"]
    ring_bottom = nmos_top + KIT["pSD.j"] + KIT["pSD.c1"]
    ring_top = ring_bottom + (t["bands.guard_ring"][1] - t["bands.guard_ring"][0])
    pocket_bottom = max(ring_top + KIT["NW.f"], nmos_top + KIT["NW.d"])
    pocket_top = pocket_bottom + t["devices.pocket_pmos_width"] + 2 * KIT["NW.c"]
    pmos_bottom = pocket_top + KIT["NW.b1"] + KIT["NW.c"]
    s_track = pmos_bottom + t["devices.pmos_fold_above"] + KIT["M1.b"] + half_wire
    return s_track + sb


def violations(t):
    """Kit rules and template relations that the values break, as readable lines."""
    found = []
    height, pitch = t["row.height"], t["tracks.pitch"]
    bands = t.values["bands"]
    half_wire = KIT["M1.a"] / 2

    def need(ok, text):
        if not ok:
            found.append(text)

    for section, keys in t.values.items():
        for key, value in keys.items():
            for number in value if isinstance(value, list) else [value]:
                if isinstance(number, float):
                    need(_on_grid(number, KIT["grid"]), f"{section}.{key} = {number} is off the 5 nm grid")

    need(_on_grid(height, pitch), f"height {height} is no multiple of the Metal1 pitch {pitch}")
    need(height > t["row.kit_height"], f"height {height} is not above the kit's {t['row.kit_height']}")
    need(_on_grid(t["row.site_width"], t["tracks.vertical_pitch"]), "site width is not the Metal2 pitch")
    least = required_height(t)
    need(height + 1e-9 >= least, f"height {height} is below the {least:.2f} that the bands need")
    need(height - pitch + 1e-9 < least or height - pitch <= t["row.kit_height"],
         f"height {height} is not the smallest multiple of {pitch} that holds the bands ({least:.2f})")

    sb, s, tracks = t["tracks.sb"], t["tracks.s"], round(height / pitch)
    need(0 < sb < s < tracks, f"sleep tracks sb = {sb} and s = {s} must lie inside the {tracks} pitches")
    need(sb + s == tracks, "the S track must mirror the SB track about the row's centre")
    need(2 * t["tracks.pin_end"] + 1e-9 >= KIT["M1.b"], "S and SB pins of abutted cells would be closer than M1.b")
    need(t["rails.width"] >= KIT["M1.a"], "rail narrower than M1.a")
    need(t["rails.width"] <= 0.30 + 1e-9, "rail wider than 0.30 um needs M1.e spacing to the pin tracks")

    near, zone = t["contact_zone.activ_from_rail"], t["contact_zone.activ_height"]
    need(near + 1e-9 >= KIT["pSD.b"] / 2 + KIT["pSD.c"],
         f"contact-zone Activ {near} from the rail centre leaves its pSD nearer than pSD.b to a mirrored row's")
    need(zone + 1e-9 >= KIT["Cnt.a"] + 2 * KIT["Cnt.c"], "contact zone cannot hold a contact (Cnt.a, Cnt.c)")
    cont_top = near + zone - KIT["Cnt.c"]
    need(cont_top + KIT["M1.b"] <= sb * pitch - half_wire + 1e-9, "contact-zone Metal1 is nearer than M1.b to the SB track")
    need(near >= t["rails.width"] / 2, "contact zone lies under the rail")

    nmos, ring, pocket, pmos = bands["nmos"], bands["guard_ring"], bands["pocket"], bands["pmos"]
    nwell = bands["row_nwell_bottom"]
    need(nmos[0] >= sb * pitch + half_wire + KIT["M1.b"] - 1e-9, "NMOS band is nearer than M1.b to the SB track")
    need(nmos[1] - nmos[0] + 1e-9 >= t["devices.nmos_fold_above"], "NMOS band is narrower than the NMOS fold width")
    need(ring[0] >= nmos[1] + KIT["pSD.j"] + KIT["pSD.c1"] - 1e-9, "guard ring pSD is nearer than pSD.j to the NMOS gates")
    need(ring[1] - ring[0] + 1e-9 >= KIT["Act.a"], "guard ring narrower than Act.a")
    need(pocket[0] >= ring[1] + KIT["NW.f"] - 1e-9, "pocket band is nearer than NW.f to the guard ring")
    need(pocket[0] >= nmos[1] + KIT["NW.d"] - 1e-9, "pocket band is nearer than NW.d to the NMOS band")
    need(pocket[1] - pocket[0] + 1e-9 >= max(KIT["NW.a"], t["devices.pocket_pmos_width"] + 2 * KIT["NW.c"]),
         "pocket band cannot hold its PMOS with NW.c enclosure")
    clearance = t["wells.pocket_side_clearance"]
    need(2 * clearance + 1e-9 >= KIT["NW.b1"], f"pockets of abutted cells would be {2 * clearance:.2f} um apart, less than NW.b1")
    ring = KIT["NW.f"] + KIT["pSD.a"] - KIT["pSD.c1"]
    need(clearance + 1e-9 >= ring + KIT["pSD.b"] / 2,
         f"the substrate ring of a pocket {clearance} um from the side leaves its pSD nearer than pSD.b to an abutted ring's")
    need(nwell - pocket[1] + 1e-9 >= KIT["NW.b1"], f"pocket band is {nwell - pocket[1]:.2f} um from the row NWell, less than NW.b1 {KIT['NW.b1']}")
    need(pmos[0] >= nwell + KIT["NW.c"] - 1e-9, "PMOS band is nearer than NW.c to the row NWell edge")
    need(pmos[1] - pmos[0] + 1e-9 >= t["devices.pmos_fold_above"], "PMOS band is narrower than the PMOS fold width")
    need(pmos[1] + KIT["M1.b"] <= s * pitch - half_wire + 1e-9, "PMOS band is nearer than M1.b to the S track")
    clear, pad = bands["metal_from_sleep_track"], via_pad()[1] / 2
    need(clear + 1e-9 >= KIT["M1.b"] + pad,
         f"band Metal1 {clear} um from a sleep-track centre leaves less than M1.b beside the kit's Via1 pad on the track")
    need(s * pitch - clear + 1e-9 >= pmos[1] - KIT["Cnt.c"], "band Metal1 stops below the top PMOS contact")
    need(sb * pitch + clear <= nmos[0] + KIT["Cnt.c"] + 1e-9, "band Metal1 starts above the bottom NMOS contact")
    need(height - near - zone + KIT["Cnt.c"] >= s * pitch + half_wire + KIT["M1.b"] - 1e-9,
         "contact-zone Metal1 is nearer than M1.b to the S track")
    psd = t["wells.psd"]
    need(psd[0] <= pmos[0] - KIT["pSD.i"] + 1e-9 and psd[1] >= pmos[1] + KIT["pSD.i"] - 1e-9,
         "pSD band does not enclose the PMOS gates by pSD.i")
    need(psd[0] >= nwell - 1e-9, "pSD band reaches below the row NWell")
    need(t["wells.nwell_top"] + 1e-9 >= max(height, height - near + KIT["NW.e"]),
         "row NWell does not enclose the NWell tie by NW.e")
    need(t["taps.tap_pitch"] <= 2 * t["taps.latch_up_distance"], "taps further apart than twice LU.a")
    need(t["devices.column_pitch"] > 0, "column pitch must be positive")
    return found


def load(path=DEFAULT):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such rule file") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not TOML: {error}") from None
    template = Template(_typed(raw, path), path)
    if found := violations(template):
        raise TemplateError(f"{path}: " + "; ".join(found))
    return template
