import json
import math
import os
from pathlib import Path

# Rule names the generator reads from the kit's DRC table. Values are never
# copied into the project; they are read from PDK_ROOT at build time.
USED = (
    "grid",
    "Act_a", "Act_b", "Act_c", "Act_d",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g2",
    "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "M1_e_w", "M1_e_cr",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_d",
    "NW_c", "NW_d", "NW_e",
    "pSD_a", "pSD_c", "pSD_i", "pSD_j",
)

KIT = "ihp-sg13g2"
TABLE = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


class RuleError(Exception):
    pass


def table_path(pdk_root=None, kit=KIT):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("rules: PDK_ROOT is not set")
    kit_dir = Path(root) / kit
    if not kit_dir.is_dir():
        raise RuleError(f"rules: kit {kit} not found under {root}")
    return kit_dir / TABLE


def load(pdk_root=None, kit=KIT, names=USED):
    """Return {rule name: value in um} for the names asked for."""
    path = table_path(pdk_root, kit)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"rules: cannot read {path}: {error.strerror}") from None
    try:
        table = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError):
        raise RuleError(f"rules: {path} is not a DRC rule table") from None
    if not isinstance(table, dict):
        raise RuleError(f"rules: {path} is not a DRC rule table")

    values = {}
    for name in names:
        if name not in table:
            raise RuleError(f"rules: rule {name} is not in {path}")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"rules: rule {name} in {path} is not a number")
        values[name] = float(value)
    return values
