import argparse
import json
import sys
from pathlib import Path

from . import layout, lef, netlist
from .blocks import BiasTree


def size(args: argparse.Namespace) -> int:
    from .pdk import Kit
    from .sizing import size_mirror_array
    from .tree_sizing import size_bias_tree

    kit = Kit.load()
    array = size_mirror_array(kit, target_pct=args.target)
    print(f"mirror_array: unit W {array.unit_w:g} um (two segments of {array.segment.w:g}) L {array.segment.l:g} um, "
          f"sigma {array.predicted['sigma_pct']:.3f} %")
    tree = size_bias_tree(kit, args.tables, array=array, jobs=args.jobs)
    tree.save(args.out)
    print(f"bias_tree: {json.dumps(tree.predicted)}")
    print(f"wrote {args.out}")
    return 0


def build(args: argparse.Namespace) -> int:
    tree = BiasTree.load(args.sized)
    block = tree.array
    out = Path(args.out)
    drawing = layout.draw_mirror_array(block)
    paths = {
        "mirror_array": out / "netlist" / "mirror_array.spice",
        "bias_core": out / "netlist" / "bias_core.spice",
        "bias_tree": out / "netlist" / "bias_tree.spice",
        "gds": out / "gds" / "mirror_array.gds",
        "lef": out / "lef" / "mirror_array.lef",
    }
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    paths["mirror_array"].write_text(netlist.mirror_array(block))
    paths["bias_core"].write_text(netlist.bias_core(tree.core))
    paths["bias_tree"].write_text(netlist.bias_tree(tree))
    drawing.write_gds(paths["gds"])
    directions = {name: "INPUT" for name in ("IREF", "NCAS")} | {f"OUT{k}": "OUTPUT" for k in range(1, block.outputs + 1)}
    paths["lef"].write_text(lef.write(drawing, directions))
    for path in paths.values():
        print(f"wrote {path}")
    return 0


def make_tables(args: argparse.Namespace) -> int:
    from . import tables

    return tables.main(["--out", str(args.out)])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="aqueduct")
    commands = parser.add_subparsers(dest="command", required=True)

    sizer = commands.add_parser("size", help="size the mirror array and the bias tree")
    sizer.add_argument("--out", type=Path, default=Path("build/bias_tree.json"))
    sizer.add_argument("--tables", type=Path, default=Path("tables"))
    sizer.add_argument("--target", type=float, default=1.3, help="design target of sigma(dI/I) between two outputs, %%")
    sizer.add_argument("--jobs", type=int, default=None, help="ngspice runs at once, one thread each")
    sizer.set_defaults(run=size)

    builder = commands.add_parser("build", help="write the netlists, and the GDS and LEF of the mirror array")
    builder.add_argument("--sized", type=Path, default=Path("build/bias_tree.json"))
    builder.add_argument("--out", type=Path, default=Path("build"))
    builder.set_defaults(run=build)

    tabler = commands.add_parser("tables", help="sweep the gm/ID tables in ngspice")
    tabler.add_argument("--out", type=Path, default=Path("tables"))
    tabler.set_defaults(run=make_tables)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
