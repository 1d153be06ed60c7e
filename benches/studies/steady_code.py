import argparse
import sys
from pathlib import Path

from benches import loop_model
from benches.common import BenchError, read_values
from sar8 import switching

# the slowest input of sizing run sizing-ce1846de8f, which convert applies (V, differential about vdd/2)
SLOWEST = 0.1777148
LIMIT = 1


def weights_of(values, scheme):
    return {control: values[f"weight_{control}"] for control, *_ in loop_model.controls(scheme)}


def offsets_of(values, scheme):
    return [values[f"offset_{k}_mv"] * 1e-3 for k in range(1, scheme.decisions + 1)]


def names(scheme):
    return ([f"weight_{control}" for control, *_ in loop_model.controls(scheme)]
            + [f"offset_{k}_mv" for k in range(1, scheme.decisions + 1)])


def model_code(loop, scheme, vdd, difference=SLOWEST):
    """The loop model's noise-free code of the input, from the loop bench's weights and switching points."""
    values = read_values(loop, names(scheme))
    offsets = loop_model.Offsets.nominal(scheme, vdd, offsets_of(values, scheme))
    middle = vdd / 2
    code, = loop_model.convert(scheme, weights_of(values, scheme), vdd, middle + difference / 2,
                               middle - difference / 2, offsets)
    return int(code)


def steady_code(convert):
    value = read_values(convert, ["steady_code"])["steady_code"]
    if value != round(value) or not 0 <= value < 256:
        raise BenchError(f"{convert}: steady_code = {value:g} is not a code of 0 to 255")
    return int(value)


def verdict(model, measured, limit=LIMIT):
    """The codes' difference, and whether it lies within limit codes."""
    difference = measured - model
    return difference, abs(difference) <= limit


def log_values(path, out):
    """The 'name = number' lines of a run's log, so that read_values can take them."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; the run printed no figures")
    lines = [line for line in path.read_text().splitlines() if "=" in line and not line.lstrip().startswith("*")]
    out.write_text("\n".join(lines) + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.steady_code")
    parser.add_argument("--loop", required=True, help="the loop bench's printed figures at the corner")
    parser.add_argument("--convert", required=True, help="the convert bench's printed figures at the same corner")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        scheme = switching.load()
        model = model_code(log_values(args.loop, folder / "loop.txt"), scheme, args.vdd)
        measured = steady_code(log_values(args.convert, folder / "convert.txt"))
    except (BenchError, switching.SchemeError) as error:
        print(f"steady_code: {error}", file=sys.stderr)
        return 1
    difference, good = verdict(model, measured)
    print(f"model_code = {model}")
    print(f"steady_code = {measured}")
    print(f"difference_codes = {difference}")
    if not good:
        print(f"steady_code: the extracted ADC's code {measured} lies {difference:+d} codes from the model's {model}, "
              f"beyond {LIMIT}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
