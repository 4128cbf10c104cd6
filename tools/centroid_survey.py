"""Count the two-row mirror ratios that put a branch's centroid more than one gate pitch off the array's centre."""
import argparse
import itertools

from eleva.cells import Mirror, Unit
from eleva.cells.mirror import STRIP
from eleva.draw import nm


def worst_offset(ratio, unit):
    """Largest distance in gate pitches from a branch's centroid to the array's centre, in x."""
    units = Mirror(device="nfet_01v8_lvt", ratio=ratio, unit=unit, rows=2).units()
    xs = [x for _, x, _ in units]
    centre, pitch = (min(xs) + max(xs)) / 2, STRIP + nm(unit.l)
    return max(abs(sum(x for b, x, _ in units if b == branch) / count - centre) / pitch
               for branch, count in enumerate(ratio))


def survey(branches, largest, unit):
    misses, total, worst = 0, 0, (0.0, None)
    for size in range(2, branches + 1):
        for ratio in itertools.product(range(1, largest + 1), repeat=size):
            offset = worst_offset(ratio, unit)
            total += 1
            misses += offset > 1
            worst = max(worst, (offset, ratio))
    return misses, total, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--branches", type=int, default=5, help="most branches, input included")
    parser.add_argument("--largest", type=int, default=6, help="most units a branch")
    args = parser.parse_args()
    misses, total, (offset, ratio) = survey(args.branches, args.largest, Unit(w=1, l=0.5))
    print(f"{misses} of {total} ratios put a branch more than one gate pitch off; worst {offset:.2f} pitches for {':'.join(map(str, ratio))}")


if __name__ == "__main__":
    main()
