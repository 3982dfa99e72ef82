"""A small PNG of the logic's routed layout for docs/plots: the flow's own picture of the final placement and routing
(reports/.../final_all.webp.png, which the flow's final report saves) scaled to 480 pixels and reduced to 64 colours.

    build/venv/bin/python flow/png.py [WORK_HOME] [OUT]   (defaults build/flow, docs/plots/flow_mdll_ctrl.png)
"""
import sys
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parent.parent


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "flow"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "docs" / "plots" / "flow_mdll_ctrl.png"
    src = work / "reports" / "sky130hd" / "mdll_ctrl" / "base" / "final_all.webp.png"
    if not src.is_file():
        print(f"FAIL: missing {src} (run make flow first)")
        return 1
    img = Image.open(src).convert("RGB")
    img.thumbnail((480, 480), Image.LANCZOS)
    img.quantize(colors=64).save(out, optimize=True)
    print(f"wrote {out} from {src}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
