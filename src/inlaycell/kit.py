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
        # rule-text layers missing from the .lyp
        "extra_layers": ["ContBar"],
        # Maximal-deck rules whose block checks a number other than the one in their output text,
        # as (rule, number in the block, number in the text). These rules are left out.
        "disagreements": {("Rsil.c", 1.0, 0.0), ("LBE.b2", 250000.0, 30000.0)},
    },
}


def kit_folder(pdk=None):
    """The kit's folder, from --pdk or else $PDK_ROOT/ihp-sg13g2. A kit that inlaycell does not know stops."""
    path = Path(pdk) if pdk else Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if path.name not in KITS:
        raise Stop(f"{path}: not a kit that inlaycell knows (known: {', '.join(KITS)})")
    if not path.is_dir():
        raise Stop(f"{path}: no such file or folder")
    return path


def layers(pdk=None):
    """Layer names as GDS (layer, datatype) pairs from the kit's .lyp, such as {'Metal1.drawing': (8, 0)}."""
    folder = kit_folder(pdk)
    lyp = folder / KITS[folder.name]["lyp"]
    if not lyp.is_file():
        raise Stop(f"{lyp}: no such file")
    try:
        root = ElementTree.parse(lyp).getroot()
    except ElementTree.ParseError as error:
        raise Stop(f"{lyp}:{error.position[0]}: not XML: {error}")
    found = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = re.fullmatch(r"(\d+)/(\d+)(?:@\d+)?", (properties.findtext("source") or "").strip())
        if name and source:
            found.setdefault(name, (int(source.group(1)), int(source.group(2))))
    if not found:
        raise Stop(f"{lyp}: no layers read")
    return found
