"""Rule table: the kit's DRC values read from its deck, beside our hardening rules."""

import json
import math
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules"
LIMITS = ROOT / "signoff" / "jigsaw.limits.toml"


class RuleError(Exception):
    pass


@dataclass
class RuleTable:
    kit: str
    source: Path
    values: dict = field(default_factory=dict)
    hardening: dict = field(default_factory=dict)

    def um(self, name):
        key = name.replace(".", "_")
        if key in self.values:
            value = self.values[key]
        elif name in self.hardening:
            value = self.hardening[name]["value"]
        else:
            raise RuleError(f"rule {name} is in neither {self.source} nor rules/hardening.toml")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RuleError(f"rule {name} has no numeric value ({value!r}) in {self.source}")
        return float(value)

    def nm(self, name):
        """The value in database units (nm), rounded up to the manufacturing grid."""
        grid = round(self.um("grid") * 1000)
        return math.ceil(round(self.um(name) * 1000, 3) / grid) * grid


def default_kit():
    try:
        return tomllib.loads(LIMITS.read_text())["kit"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise RuleError(f"cannot read the kit name from {LIMITS}: {error}") from error


def kit_entry(kit=None, rules_dir=RULES):
    kit = kit or default_kit()
    try:
        kits = tomllib.loads((Path(rules_dir) / "kit.toml").read_text())["kit"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise RuleError(f"cannot read {Path(rules_dir) / 'kit.toml'}: {error}") from error
    if kit not in kits:
        raise RuleError(f"kit '{kit}' is not one of the kits this library knows ({', '.join(sorted(kits))})")
    return kit, kits[kit]


def kit_layers(kit=None, rules_dir=RULES):
    """GDS (layer, datatype) of each kit layer name that the library draws."""
    kit, entry = kit_entry(kit, rules_dir)
    try:
        return {name: (int(pair[0]), int(pair[1])) for name, pair in entry["layers"].items()}
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise RuleError(f"kit '{kit}': rules/kit.toml has no readable layer table ({error})") from error


def load(kit=None, pdk_root=None, rules_dir=RULES):
    kit, entry = kit_entry(kit, rules_dir)
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT") or "")
    if not str(pdk_root) or not pdk_root.is_dir():
        raise RuleError(f"PDK_ROOT is not set to a folder (got '{pdk_root}')")
    if not (pdk_root / kit).is_dir():
        raise RuleError(f"kit '{kit}' is not installed under PDK_ROOT ({pdk_root})")
    source = pdk_root / kit / entry["deck_values"]

    # kit values
    try:
        text = source.read_text()
    except OSError as error:
        raise RuleError(f"kit '{kit}': cannot read the DRC deck values {source}: {error}") from error
    try:
        values = json.loads(text)[entry["section"]]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"kit '{kit}': {source} is not a rule table ({error})") from error
    if not isinstance(values, dict) or "grid" not in values:
        raise RuleError(f"kit '{kit}': {source} has no manufacturing grid in '{entry['section']}'")

    # hardening rules
    path = Path(rules_dir) / "hardening.toml"
    try:
        rows = tomllib.loads(path.read_text())["rule"]
        hardening = {row["name"]: row for row in rows}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"cannot read the hardening rules {path}: {error}") from error
    for name in ("HR.1", "HR.2", "FS.1"):
        if name not in hardening or "value" not in hardening[name]:
            raise RuleError(f"{path} lacks rule {name} or its value")
    return RuleTable(kit, source, values, hardening)
