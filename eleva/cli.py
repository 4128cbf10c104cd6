import argparse
import sys
from pathlib import Path

from .blocks import ReferenceCore
from .blocks.stage import candidate
from .blocks.write import write
from .cells import Cascode, GuardRing, Mirror, Pair, Unit
from .errors import GeometryError

VDD = 0.6


def ratio_of(text):
    parts = text.split(":")
    if len(parts) < 2 or not all(part.isascii() and part.isdigit() and int(part) >= 1 for part in parts):
        raise GeometryError("ratio", text, "whole numbers of units of at least 1, joined by colons, such as 1:1:1:1")
    return tuple(int(part) for part in parts)


def mirror(args):
    unit = Unit(w=args.unit_w, l=args.l, nf=args.nf)
    cell = Mirror(device=args.device, ratio=ratio_of(args.ratio), unit=unit, dummies=args.dummies, rows=args.rows,
                  name=args.name)
    return cell, args.out


def pair(args):
    cell = Pair(device=args.device, unit=Unit(w=args.w, l=args.l), m=args.m, placement=args.placement,
                dummies=args.dummies, allow_offset=args.allow_offset, name=args.name)
    return cell, args.out


def cascode(args):
    cell = Cascode(device=args.device, unit=Unit(w=args.w, l=args.l), m=args.m, dummies=args.dummies, name=args.name)
    return cell, args.out


def ring(args):
    cell = GuardRing(kind=args.kind, around=args.around, spacing=args.spacing, name=args.name, cell=args.cell)
    return cell, args.out or str(Path(args.around).parent)


def block(args):
    if args.vdd != VDD:
        raise GeometryError("vdd", args.vdd, f"the blocks are sized for {VDD} V")
    if args.block_kind == "bias":
        return ReferenceCore(branches=args.branches, name=args.name), args.out
    return candidate(args.candidate, name=args.name), args.out


def parser():
    top = argparse.ArgumentParser(prog="eleva", description="Draw SKY130 analog cells and blocks.")
    kinds = top.add_subparsers(dest="what", required=True)
    cell = kinds.add_parser("cell", help="draw one cell and write its views")
    cells = cell.add_subparsers(dest="cell_kind", required=True)

    one = cells.add_parser("mirror", help="current mirror, ratio[0] is the diode input")
    one.add_argument("--device", required=True)
    one.add_argument("--ratio", required=True, help="units per branch, input first, e.g. 1:1:1:1")
    one.add_argument("--unit-w", type=float, required=True, help="unit width in um")
    one.add_argument("--l", type=float, required=True, help="length in um")
    one.add_argument("--nf", type=int, default=1)
    one.add_argument("--dummies", action="store_true")
    one.add_argument("--rows", type=int, default=1, help="1 or 2 rows of units")
    one.add_argument("--name")
    one.add_argument("--out", default="build/")
    one.set_defaults(build=mirror)

    one = cells.add_parser("pair", help="differential pair, A and B about a common centroid with a shared tail")
    one.add_argument("--device", required=True)
    one.add_argument("--w", type=float, required=True, help="unit width in um")
    one.add_argument("--l", type=float, required=True, help="length in um")
    one.add_argument("--placement", default="ABBA", help="ABBA in one row, ABBA/BAAB in two")
    one.add_argument("--m", type=int, help="units a side, a multiple of the placement's (default: the placement's)")
    one.add_argument("--dummies", action=argparse.BooleanOptionalAction, default=True)
    one.add_argument("--allow-offset", action="store_true", help="draw a placement whose centroids differ")
    one.add_argument("--name")
    one.add_argument("--out", default="build/")
    one.set_defaults(build=pair)

    one = cells.add_parser("cascode", help="native cascode device of m units")
    one.add_argument("--device", default="nfet_03v3_nvt")
    one.add_argument("--w", type=float, required=True, help="unit width in um")
    one.add_argument("--l", type=float, required=True, help="length in um")
    one.add_argument("--m", type=int, default=1, help="units in parallel")
    one.add_argument("--dummies", action=argparse.BooleanOptionalAction, default=True)
    one.add_argument("--name")
    one.add_argument("--out", default="build/")
    one.set_defaults(build=cascode)

    one = cells.add_parser("ring", help="wrap a GDS file in a closed tap ring")
    one.add_argument("--kind", required=True)
    one.add_argument("--around", required=True, help="GDS file; its views are written beside it")
    one.add_argument("--cell", help="the cell to wrap, where the file has several top cells")
    one.add_argument("--spacing", type=float, default=0.5, help="um between the cell and the ring")
    one.add_argument("--name")
    one.add_argument("--out")
    one.set_defaults(build=ring)

    # Blocks are written as schematics only until their layouts are drawn
    made = kinds.add_parser("block", help="write a block's SPICE view and its bench parameters")
    blocks = made.add_subparsers(dest="block_kind", required=True)
    one = blocks.add_parser("bias", help="constant-gm reference with its sinking branches")
    one.add_argument("--vdd", type=float, default=VDD)
    one.add_argument("--branches", type=int, default=4)
    one.add_argument("--name")
    one.add_argument("--out", default="build/")
    one.set_defaults(build=block, writer=write)
    one = blocks.add_parser("ifamp_stage", help="one IF gain stage with its bias network")
    one.add_argument("--vdd", type=float, default=VDD)
    one.add_argument("--candidate", default="chosen", help="a candidate of the sizing study")
    one.add_argument("--name")
    one.add_argument("--out", default="build/")
    one.set_defaults(build=block, writer=write)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        cell, out = args.build(args)
        paths = args.writer(cell, out) if hasattr(args, "writer") else cell.write(out)
        for path in paths:
            print(path)
    except GeometryError as error:
        print(f"eleva: {error}", file=sys.stderr)
        return 2
    return 0
