"""Plot of the drawn pulse gate"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

ROOT = Path(__file__).resolve().parent.parent

# drawing order, bottom layer first
LAYERS = [
    ("nwell", "#d8d8f0", None),
    ("psubdiff", "#e8c8a0", None), ("nsubdiff", "#c8e0c0", None),
    ("ndiff", "#60b060", None), ("pdiff", "#c09040", None),
    ("poly", "#d04040", None),
    ("metal1", "#4070d0", 0.45), ("metal2", "#c050c0", 0.5),
    ("metal3", "#40b0b0", 0.35), ("mimcap", "#808080", 0.6), ("metal4", "#e0a020", 0.5),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rects", nargs="?", default=str(ROOT / "build" / "layout" / "rects.txt"))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc" / "plots" / "gate_layout.png"))
    parser.add_argument("--title", help="the default names the drawing script and the cell's size")
    args = parser.parse_args()

    rects = {}
    for line in Path(args.rects).read_text().splitlines():
        layer, *box = line.split()
        rects.setdefault(layer, []).append([float(v) for v in box])
    if not rects:
        raise SystemExit(f"{args.rects} holds no rectangles")

    width = max(box[2] for boxes in rects.values() for box in boxes)
    height = max(box[3] for boxes in rects.values() for box in boxes)
    figure, axes = plt.subplots(figsize=(4.2, 4.2 * height / width * 0.95 + 0.4), dpi=110)
    for layer, color, alpha in LAYERS:
        for x1, y1, x2, y2 in rects.get(layer, []):
            axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, facecolor=color, edgecolor="none",
                                     alpha=alpha if alpha else 1.0, linewidth=0))
    axes.set_xlim(-0.5, width + 0.5)
    axes.set_ylim(-0.5, height + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=7)
    # the cell's size as the drawing script gives it, beside the rectangles
    area = Path(args.rects).with_name("area.txt")
    if not args.title and not area.is_file():
        raise SystemExit(f"no {area} beside the rectangles; give a --title")
    size = " x ".join(f"{float(v):.1f}" for v in area.read_text().split()) if area.is_file() else ""
    title = args.title or f"Pulse gate drawn by layout/draw_gate.py\n(drawn shapes, cell {size} um)"
    axes.set_title(title, fontsize=7)
    handles = [Rectangle((0, 0), 1, 1, facecolor=color, alpha=alpha or 1.0) for _, color, alpha in LAYERS]
    axes.legend(handles, [name for name, _, _ in LAYERS], fontsize=5, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
