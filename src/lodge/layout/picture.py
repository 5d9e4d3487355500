"""A PNG of the layout for the report: KLayout's LayoutView with the kit's layer properties (Magic cannot
plot without a display)."""
from pathlib import Path

from ..paths import kit_file
from . import tools

SCRIPT = Path(__file__).with_name("kl_picture.py")


def picture(gds: Path, png: Path, work: Path, width: int = 1600, height: int = 700) -> Path:
    lyp = kit_file("klayout/tech/sky130A.lyp", "KLayout layer properties")
    if png.exists():
        png.unlink()
    tools.klayout(SCRIPT, work, "picture", "KLayout picture",
                  {"gds": gds.resolve(), "lyp": lyp, "png": png.resolve(), "width": width, "height": height},
                  batch=False)
    return tools.require(png, work / "picture.log", "KLayout picture")
