"""Where the kit's files are, and its layer names as GDS numbers, read from the kit's sg13g2.lyp."""
import os
import re
from pathlib import Path

from inlaycell.errors import Stop

KITS = {"ihp-sg13g2"}


def kit_folder(pdk=None):
    """The kit's folder: --pdk, else $PDK_ROOT/ihp-sg13g2. A folder that is no kit we know stops."""
    path = Path(pdk) if pdk else Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if path.name not in KITS:
        raise Stop(f"{path}: not a kit inlaycell knows (only {', '.join(sorted(KITS))})")
    if not path.is_dir():
        raise Stop(f"{path}: no such kit folder")
    return path


def layers(pdk=None):
    """{'Metal1.drawing': (8, 0), ...} from libs.tech/klayout/tech/sg13g2.lyp."""
    lyp = kit_folder(pdk) / "libs.tech/klayout/tech/sg13g2.lyp"
    if not lyp.is_file():
        raise Stop(f"{lyp}: no such file")
    text = lyp.read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            found.setdefault(name.group(1).strip(), (int(source.group(1)), int(source.group(2))))
    if not found:
        raise Stop(f"{lyp}: no layers read")
    return found
