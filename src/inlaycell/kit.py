"""Where the kit's files are, and its layer names as GDS numbers, read from the kit's sg13g2.lyp."""
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from inlaycell.errors import Stop

KITS = {
    "ihp-sg13g2": {
        "rule_decks": "libs.tech/klayout/tech/drc/rule_decks",
        "maximal": "sg13g2_maximal.drc",
        "tech_default": "sg13g2_tech_default.json",
        "tech_mod": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
        "lyp": "libs.tech/klayout/tech/sg13g2.lyp",
        # Layer names that the rule texts use and the .lyp file does not list.
        "extra_layers": ["ContBar"],
        # Maximal-deck blocks whose one number disagrees with the output text:
        # (rule, number in the block, number in the text). These rules are left out.
        "disagreements": {("Rsil.c", 1.0, 0.0), ("LBE.b2", 250000.0, 30000.0)},
    },
}


def kit_folder(pdk=None):
    """The kit's folder: --pdk, else $PDK_ROOT/ihp-sg13g2. A folder that is no kit we know stops."""
    path = Path(pdk) if pdk else Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if path.name not in KITS:
        raise Stop(f"{path}: not a kit that inlaycell knows (known: {', '.join(KITS)})")
    if not path.is_dir():
        raise Stop(f"{path}: no such file or folder")
    return path


def layers(pdk=None):
    """{'Metal1.drawing': (8, 0), ...} from the kit's .lyp."""
    folder = kit_folder(pdk)
    lyp = folder / KITS[folder.name]["lyp"]
    if not lyp.is_file():
        raise Stop(f"{lyp}: no such file")
    found = {}
    for properties in ElementTree.parse(lyp).getroot().iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = re.fullmatch(r"(\d+)/(\d+)(?:@\d+)?", (properties.findtext("source") or "").strip())
        if name and source:
            found.setdefault(name, (int(source.group(1)), int(source.group(2))))
    if not found:
        raise Stop(f"{lyp}: no layers read")
    return found
