import argparse
import json
import sys
from pathlib import Path

from . import layout, lef, netlist
from .blocks import MirrorArray


def size(args: argparse.Namespace) -> int:
    from .pdk import Kit
    from .sizing import size_mirror_array

    kit = Kit.load()
    block = size_mirror_array(kit, target_pct=args.target)
    block.save(args.out)
    shown = {key: block.predicted[key] for key in ("sigma_pct", "gm_id", "compliance_margin_v") if key in block.predicted}
    print(f"mirror_array: unit W {block.unit_w:g} um (two segments of {block.segment.w:g}) L {block.segment.l:g} um, "
          f"cascode {block.segment.w:g}/{block.cascode.l:g} a segment; {json.dumps(shown)}")
    print(f"wrote {args.out}")
    return 0


def build(args: argparse.Namespace) -> int:
    block = MirrorArray.load(args.sized)
    out = Path(args.out)
    drawing = layout.draw_mirror_array(block)
    paths = {
        "netlist": out / "netlist" / "mirror_array.spice",
        "gds": out / "gds" / "mirror_array.gds",
        "lef": out / "lef" / "mirror_array.lef",
    }
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    paths["netlist"].write_text(netlist.mirror_array(block))
    drawing.write_gds(paths["gds"])
    directions = {name: "INPUT" for name in ("IREF", "NCAS")} | {f"OUT{k}": "OUTPUT" for k in range(1, block.outputs + 1)}
    paths["lef"].write_text(lef.write(drawing, directions))
    for path in paths.values():
        print(f"wrote {path}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="aqueduct")
    commands = parser.add_subparsers(dest="command", required=True)

    sizer = commands.add_parser("size", help="size the mirror array's output unit")
    sizer.add_argument("--out", type=Path, default=Path("build/mirror_array.json"))
    sizer.add_argument("--target", type=float, default=1.3, help="design target of sigma(dI/I) between two outputs, %%")
    sizer.set_defaults(run=size)

    builder = commands.add_parser("build", help="write the netlist, GDS and LEF of a sized mirror array")
    builder.add_argument("--sized", type=Path, default=Path("build/mirror_array.json"))
    builder.add_argument("--out", type=Path, default=Path("build"))
    builder.set_defaults(run=build)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
