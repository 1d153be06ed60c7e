import os
import re
import tomllib

from .adc import CORNERS, SLOW_HOT, SizingError, common_modes
from .flow import EDGES, CLOCK_TO_OUTPUT, GATE
from .spice import EDGE, HOLD, LOAD, STEP, WINDOW

COMMAND = "python3 -m sizing (make sizing)"
SIZED = ("tail", "reset1", "reset2")
SIZED_TEXT = "the tail's length and finger width and the reset1 and reset2 widths are the sizing method's"


def width_text(width):
    text = f"{width:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def rewrite_sizes(text, changes):
    """sizes.toml with new values in place and a first line naming the command.

    changes maps an entry to its new w (total width) and, for the tail, l. A table that gives finger in
    place of w gets the total width over its fingers.
    """
    try:
        before = tomllib.loads(text)["comparator"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise SizingError(f"sizes file: no readable [comparator] table ({error})") from None
    lines = text.rstrip("\n").split("\n")
    while lines and re.match(r"#\s*(starting point|written by)", lines[0]):
        lines.pop(0)
    table, done = None, set()
    for index, line in enumerate(lines):
        if found := re.match(r"\s*\[comparator\.(\w+)\]\s*$", line):
            table = found[1]
        elif re.match(r"\s*\[", line):
            table = None
        elif table in changes and (found := re.match(r"\s*(w|finger|l)\s*=", line)):
            key = found[1]
            value = changes[table].get("w" if key == "finger" else key)
            if value is None:
                continue
            if (table, key) in done or (key != "l" and {(table, "w"), (table, "finger")} & done):
                raise SizingError(f"sizes file: comparator.{table} has two {key} lines")
            if key == "finger":
                value /= before[table]["fingers"] * before[table].get("units", 1)
            lines[index] = f"{key} = {width_text(value)}"
            done.add((table, key))
    for entry, values in changes.items():
        for key in values:
            if not ({(entry, key)} | ({(entry, "finger")} if key == "w" else set())) & done:
                raise SizingError(f"sizes file: no {key} line for comparator.{entry}")
    head = f"# written by {COMMAND}; {SIZED_TEXT}"
    text = "\n".join([head] + lines) + "\n"
    written = tomllib.loads(text)["comparator"]
    for entry, values in changes.items():
        size = written[entry]
        total = size["w"] if "w" in size else size["finger"] * size["fingers"] * size.get("units", 1)
        if abs(total - values.get("w", total)) > 1e-9 or abs(size["l"] - values.get("l", size["l"])) > 1e-9:
            raise SizingError(f"sizes file: comparator.{entry} did not survive rewriting")
    return text


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def folder(run):
    return f"``{os.path.relpath(run)}``"


def unclean(study):
    half = study.corner.vdd / 2
    return [record for record in study.records if record[3] is not None and record[3] > half]


def document(outcome):
    plan, final, slowest = outcome.plan, outcome.final, outcome.final.slowest
    sizes = outcome.sizes
    vdd, lsb = SLOW_HOT.vdd, SLOW_HOT.lsb
    out = []
    add = out.append

    add("Comparator sizing\n=================\n")
    add("This file and the tail, reset1 and reset2 widths in ``sar8/sizes.toml`` are written by ``make sizing`` "
        "(``python3 -m sizing``). "
        f"Every figure below comes from the sizing run ``{outcome.run}`` at alpha_cmp = {plan.alpha_cmp:g}. "
        "Each simulation of that run has its own folder under ``build/sizing/runs/``, and a figure that rests on "
        "one simulation names its folder.\n")
    add("The comparator is sized by the comparator steps of the systematic sizing method. The input pair and the "
        "latch keep their sizes. Every width that the method sets starts at the smallest that the layout generator "
        "draws. The reset switches are sized first, because stage two is reset through stage one and both load "
        "the decision. The first-stage tail is then sized to the comparator's share of the conversion "
        f"time, with its length held at {sizes['tail']['l']:g} um. The reset switches are checked again with the "
        f"new tail, and the two searches took {outcome.rounds} rounds to agree.\n")

    add("Time budget\n-----------\n")
    add("The comparator gets alpha_cmp of the conversion time. What it leaves is split evenly between the rest of "
        "the loop and the margin, so the margin is never smaller than the loop's own budget.\n")
    add(table(["item", "budget at slow_hot (ns)"], [
        ["conversion", f"{plan.t_conv:g}"],
        ["sum of Tcmp over 8 decisions at the slowest input", f"{plan.comparator:g}"],
        ["sum of Tr + Tf + max(Tdac, Trst) over 8 bits", f"at most {plan.loop:g}"],
        ["margin", f"at least {plan.margin:g}"],
    ]))
    add(f"The reset time is the loop's budget for one bit, {plan.loop_per_bit:.4g} ns, less an estimate of "
        f"Tr + Tf of {EDGES:.3g} ns, which is a register's clock to output ({CLOCK_TO_OUTPUT:g} ns) and two gates "
        f"({GATE:g} ns each) on each edge at slow_hot. That leaves {outcome.reset_time:.4g} ns for the comparator "
        "to reset.\n")

    add("Benches\n-------\n")
    add("Both benches simulate the comparator subcircuit that ``sar8.comparator.subckt`` writes from the sizes, "
        f"with {LOAD * 1e15:g} fF on each of outp and outn for the logic's valid detection and buffer inputs and their "
        "wiring. The inputs are ideal sources at the common mode plus and minus half the difference. The clock "
        f"edges take {EDGE * 1e12:g} ps, and the clock rises {1:g} ns after an operating point taken in reset. "
        "The models are the kit's corner libraries as ``signoff`` writes them, with one ngspice thread, seed 1, "
        f"and a {STEP * 1e12:g} ps step.\n")
    add("The decision time Tcmp runs from the rise of clk through vdd/2 to the first crossing of vdd/2 by either "
        "output. The run goes on until the outputs lie a quarter of vdd beyond vdd/2 on either side, and gives up "
        f"{WINDOW * 1e9:g} ns after the clock edge. Its x axis is log2 of the input difference, from LSB/16 to "
        "the largest residue that the decision can see on the LSB/8 input grid. That is full scale (vdd) for the "
        "first decision, and it halves at each later one. The curves are piecewise linear, with initial points "
        "at most four octaves apart. Each segment's midpoint is simulated, and a segment whose interpolation misses "
        "the simulation by more than 1% is split there, until every midpoint lies within 1%.\n")
    add(f"The reset bench holds clk high for {HOLD * 1e9:g} ns at the eighth decision's common mode "
        f"({common_modes(vdd)[-1]:.4g} V at 1.08 V) and a difference of 1 LSB, so that stage one is fully "
        "discharged and stage two has decided, and then lets clk fall. A stage has settled at the last moment "
        "when one of its nodes lies more than 1 LSB from its target, vdd for dip and din and vss for outp and "
        "outn, counted from the fall of clk through vdd/2.\n")
    add(table(["corner", "process", "vdd (V)", "temperature (C)", "res, cap"],
              [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", f"{corner.res}, {corner.cap}"]
               for corner in CORNERS]))

    add("Reset switches\n--------------\n")
    add("The stage-one PMOS switches (reset1) and the stage-two NMOS switches (reset2) start at the smallest "
        "width that the layout generator draws, and the stage that misses the reset time is widened, stage one "
        "first. Each step gives the longer settling time of the two corners.\n")
    rows = []
    for number, (widths, times) in enumerate(outcome.reset.steps, 1):
        rows.append([number, width_text(widths["reset1"]), width_text(widths["reset2"]),
                     f"{times[0]:.3f}", f"{times[1]:.3f}"])
    add(table(["step", "reset1 (um)", "reset2 (um)", "stage one settles (ns)", "stage two settles (ns)"], rows))
    add(f"The widths kept are {width_text(outcome.reset.widths['reset1'])} um for reset1 and "
        f"{width_text(outcome.reset.widths['reset2'])} um for reset2, against a reset time of "
        f"{outcome.reset_time:.4g} ns. The last step's runs are "
        + " and ".join(f"{folder(record[5])} ({record[2]})" for record in outcome.reset_records[-len(CORNERS):])
        + ".\n")

    add("Tail\n----\n")
    add("The tail width is found by the bidirectional search at each corner. It takes coarse steps up from the "
        "smallest width until the summed decision time at the slowest input meets the comparator budget, then fine "
        "steps down until it misses, and then one fine step up. Each width tried has its own curves and slowest "
        "input. The wider of the two results is kept.\n")
    rows = []
    for search in outcome.searches:
        for width, total in search.tried.items():
            study = outcome.studies[(width / 1000, search.corner.name)]
            where = f"{study.slowest.input * 1e3:.4f} mV" if study.slowest else study.failure
            rows.append([search.corner.name, width_text(width / 1000), f"{total:.3f}", where])
    add(table(["corner", "tail width (um)", "summed Tcmp (ns)", "slowest input"], rows))
    add("The widths found are " + " and ".join(f"{width_text(search.width)} um at {search.corner.name}"
                                                 for search in outcome.searches)
        + f", so the tail is {width_text(sizes['tail']['w'])} um wide and {sizes['tail']['l']:g} um long.\n")
    floor = [search for search in outcome.searches if len(search.tried) == 1]
    if len(floor) == len(outcome.searches):
        longest = max(search.tried[round(search.width * 1000)] for search in outcome.searches)
        add("The smallest tail that the layout generator draws already meets the budget at both corners, with "
            f"at most {longest:.3f} ns against {plan.comparator:g} ns, so the search ends at its lower bound and "
            "the budget does not set the tail width.\n")

    add("Decision-time curves\n--------------------\n")
    add("The curves at the final sizes and slow_hot are listed below. The lookup that the method replaces "
        "would simulate every difference on the LSB/8 grid in the curve's range.\n")
    rows = []
    for number, curve in enumerate(final.curves, 1):
        rows.append([number, f"{curve.common_mode:.4f}", f"{curve.smallest * 1e3:.4f} to {curve.largest * 1e3:.4g}",
                     curve.simulations, curve.lookup, curve.saved])
    rows.append(["all", "", "", sum(curve.simulations for curve in final.curves),
                 sum(curve.lookup for curve in final.curves), sum(curve.saved for curve in final.curves)])
    add(table(["decision", "common mode (V)", "difference (mV)", "points simulated", "lookup points", "saved"], rows))

    add("Slowest input\n-------------\n")
    add(f"The slowest input at slow_hot is {slowest.input * 1e3:.4f} mV ({slowest.input / lsb:.4f} LSB), the input "
        "on the LSB/8 grid with the longest summed decision time, found from the curves and the ideal binary "
        "weights. Of inputs with equal sums the smaller wins. An input and its negative see the same residues, so "
        "only positive inputs are searched. Each decision was also simulated directly at its residue.\n")
    rows = []
    for number, (residue, predicted, record) in enumerate(zip(slowest.residues, slowest.times, outcome.direct), 1):
        rows.append([number, f"{residue * 1e3:.4f}", f"{predicted:.4f}", f"{record[2]:.4f}", folder(record[4])])
    predicted_total = sum(slowest.times)
    direct_total = sum(record[2] for record in outcome.direct)
    rows.append(["sum", "", f"{predicted_total:.4f}", f"{direct_total:.4f}", ""])
    add(table(["decision", "residue (mV)", "Tcmp from curves (ns)", "Tcmp simulated (ns)", "run"], rows))
    add(f"The summed decision time at the slowest input at slow_hot is {predicted_total:.3f} ns from the curves "
        f"and {direct_total:.3f} ns simulated, against the comparator budget of {plan.comparator:g} ns.\n")

    findings = [(study, unclean(study)) for study in (outcome.studies[(sizes["tail"]["w"], corner.name)]
                                                       for corner in CORNERS)]
    if any(found for _, found in findings):
        add("Both outputs above vdd/2\n------------------------\n")
        add("In some decision runs at the final sizes the losing output also rose above vdd/2 before the latch "
            "resolved, so the first crossing of vdd/2 came before the decision was made. A valid detection that "
            "fires on the first output above vdd/2 would then store an unresolved bit. The runs are counted below "
            "with the largest difference at which it happened.\n")
        rows = []
        for study, found in findings:
            if found:
                worst = max(found, key=lambda record: record[1])
                rows.append([study.corner.name, len(found), len(study.records),
                             f"{min(record[0] for record in found):.4f}", f"{worst[1] * 1e3:.4f}",
                             f"{max(record[3] for record in found):.4f}", folder(worst[4])])
        add(table(["corner", "runs", "of", "lowest common mode (V)", "largest difference (mV)",
                   "highest losing output (V)", "run at the largest difference"], rows))

    add("Simulations\n-----------\n")
    add("Results are cached by deck text, which holds the sizes and the conditions, so a width or a point that a "
        "search returns to is not simulated again. A run from an empty cache makes one ngspice run for each "
        "distinct simulation. A step counts only the simulations that no earlier step asked for.\n")
    rows = [[step, requested, distinct] for step, (requested, distinct) in outcome.steps.items()]
    rows.append(["all", outcome.requested, outcome.distinct])
    add(table(["step", "simulations asked for", "distinct simulations"], rows))
    return "\n".join(out)
