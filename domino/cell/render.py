"""A small PNG of a cell's layout, drawn with the kit's own layer colours (for datasheets and reviews)."""
from __future__ import annotations

from pathlib import Path

import klayout.lay as klay

from .. import kit


def render_png(gds: Path, png: Path, width: int = 800, height: int = 600) -> Path:
    view = klay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(kit.klayout_tech() / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return Path(png)
