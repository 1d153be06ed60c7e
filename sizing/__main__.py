import argparse
import sys
from pathlib import Path

from hearthlay.tech import RuleError
from sar8.comparator import SIZES

from .adc import SizingError
from .flow import size_comparator
from .report import SIZED, document, rewrite_sizes, width_text
from .spice import snap
from .tail import LADDER


def ladder(text):
    try:
        return tuple(float(item) for item in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"tail length ladder {text!r}: needs lengths in um, comma separated") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description="size the sar8 comparator")
    parser.add_argument("--alpha", type=float, default=0.4, help="comparator share of the conversion time")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--doc", type=Path, default=Path("doc/sizing.rst"))
    parser.add_argument("--build", type=Path, default=Path("build/sizing"))
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--ladder", type=ladder, default=LADDER,
                        help="tail lengths in um, comma separated, in rising order")
    options = parser.parse_args(argv)

    try:
        outcome = size_comparator(options.alpha, options.sizes, options.build, options.workers, options.ladder)
        changes = {entry: {"w": snap(outcome.sizes[entry]["w"], outcome.sizes[entry]["fingers"],
                                     outcome.sizes[entry].get("units", 1))} for entry in SIZED}
        changes["tail"]["l"] = outcome.sizes["tail"]["l"]
        text = rewrite_sizes(options.sizes.read_text(), changes)
        report = document(outcome)
    except (SizingError, RuleError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    options.sizes.write_text(text)
    options.doc.parent.mkdir(parents=True, exist_ok=True)
    options.doc.write_text(report)

    slowest = outcome.final.slowest
    print(f"run {outcome.run}: alpha_cmp {options.alpha:g}, comparator budget {outcome.plan.comparator:g} ns, "
          f"reset time {outcome.reset_time:.4g} ns")
    print("widths: " + ", ".join(f"{entry} {width_text(outcome.sizes[entry]['w'])} um" for entry in SIZED)
          + f"; tail length {width_text(outcome.sizes['tail']['l'])} um")
    land = outcome.landing
    print(f"binding corner {land.corner.name}: summed Tcmp {land.total:.3f} ns at {width_text(land.width)} um, "
          f"{land.narrower_total:.3f} ns at {width_text(land.narrower)} um")
    print(f"slowest input at slow_hot: {slowest.input * 1e3:.4f} mV, summed Tcmp {slowest.total:.3f} ns from the "
          f"curves, {sum(record[2] for record in outcome.direct):.3f} ns simulated")
    print(f"simulations: {outcome.requested} asked for, {outcome.distinct} distinct, {outcome.ran} ngspice runs "
          f"(the rest from build cache), {outcome.extractions} extractions, {outcome.seconds:.0f} s")
    print(f"wrote {options.sizes} and {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
