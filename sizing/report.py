import os
import re
import tomllib

from hearthlay.rst import list_table

from .adc import BITS, CORNERS, SCHEME, SLOW_HOT, T_CONV, SizingError, common_modes
from .clock import PERIOD, RAMP, RATE, TOP, oxide_capacitance
from .flow import BALANCE_SPAN, CLOCK_TO_OUTPUT, EDGES, GATE, TAIL_COARSE, TAIL_FINE
from .quarter import NOR2_LOAD, REGISTER_LOAD, THIN
from .tail import LADDER
from .spice import EDGE, HOLD, LOAD, STEP, WINDOW

COMMAND = "python3 -m sizing (make sizing)"
SIZED = ("tail", "reset1", "reset2")
SHARE = 10e-6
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
    return list_table([header] + rows) + "\n"


def folder(run):
    return f"``{os.path.relpath(run)}``"


def unclean(study):
    half = study.corner.vdd / 2
    return [record for record in study.records if record[3] is not None and record[3] > half]


def study_at(outcome, width, length, corner):
    return outcome.studies[(round(width * 1000), round(length * 1000), corner.name)]


def rung_state(rung, budget):
    if rung.wrong:
        return "decides the wrong way at " + ", ".join(rung.wrong)
    if any(total > budget for total in rung.times.values()):
        return "misses"
    return "meets"


def document(outcome):
    plan, final, slowest = outcome.plan, outcome.final, outcome.final.slowest
    sizes = outcome.sizes
    tail = sizes["tail"]
    fingers = tail["fingers"]
    vdd, lsb = SLOW_HOT.vdd, SLOW_HOT.lsb
    land = outcome.landing
    out = []
    add = out.append

    add("Comparator sizing\n=================\n")
    add("This file and the tail's length and width and the reset1 and reset2 widths in ``sar8/sizes.toml`` are "
        "written by ``make sizing`` (``python3 -m sizing``). "
        f"Every figure below comes from the sizing run ``{outcome.run}`` at alpha_cmp = {plan.alpha_cmp:g}. "
        "Each simulation of that run has its own folder under ``build/sizing/runs/``, and a figure that rests on "
        "one simulation names its folder.\n")
    add("The comparator is sized by the comparator steps of the systematic sizing method (A Systematic Design "
        "Methodology of Asynchronous SAR ADCs, Section III-A2). The input pair and the latch keep their sizes. "
        "Every width that the method sets starts at the smallest that the layout generator draws. The reset "
        "switches are sized first, because stage two is reset through stage one and both load the decision. "
        "The first-stage tail's length is then taken from a ladder and its width from the search, so that the "
        "summed decision time at the slowest input approaches the comparator's share of the conversion time. "
        "The reset switches are checked again with the new tail, and the rounds go on until the reset widths "
        "no longer move.\n")
    add("Every decision and reset figure is of the extracted comparator. For each set of sizes that the searches "
        "try, ``sar8.comparator`` draws the layout and ``signoff extract`` extracts it, and the benches simulate "
        f"that netlist; the run made {outcome.extractions} extractions. The schematic is not simulated.\n")
    add(table(["round", "reset1 (um)", "reset2 (um)", "tail length (um)", "tail width (um)"],
              [[number, width_text(widths["reset1"]), width_text(widths["reset2"]),
                width_text(length) + ("" if searched else ", kept"), width_text(width) + ("" if searched else ", kept")]
               for number, widths, length, width, searched in outcome.log]))
    add("A round sizes the reset switches with the tail of the round before (the starting tail in the first), then searches the tail's length and "
        "width. The rounds end when the reset widths do not move, and the tail of the last round is then kept "
        "without a search.\n")
    add(f"The sizes kept: a tail of {fingers} fingers of {width_text(tail['w'] / fingers)} um, "
        f"{width_text(tail['w'])} um in all, {width_text(tail['l'])} um long; reset1 "
        f"{width_text(sizes['reset1']['w'])} um and reset2 {width_text(sizes['reset2']['w'])} um.\n")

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
    add("The benches simulate the extracted comparator "
        f"with {LOAD * 1e15:g} fF on each of outp and outn for the logic's valid detection and buffer inputs and their "
        "wiring. The inputs are ideal sources at the common mode plus and minus half the difference. Each decision's "
        f"common mode is that of the {SCHEME.name} scheme of ``sar8/switching.toml`` (Comparator, "
        "Switching scheme). The clock "
        f"edges take {EDGE * 1e12:g} ps, and the clock rises {1:g} ns after an operating point taken in reset. "
        "The models are the kit's corner libraries as ``signoff`` writes them, with one ngspice thread, seed 1, "
        f"and a {STEP * 1e12:g} ps step.\n")
    add("The decision time Tcmp runs from the rise of clk through vdd/2 to the first crossing of vdd/2 by either "
        "output. The run goes on until the outputs lie a quarter of vdd beyond vdd/2 on either side, and gives up "
        f"{WINDOW * 1e9:g} ns after the clock edge. A drawn comparator is not balanced at zero input, and it decides "
        "slowest where it is. So at each common mode the input at which the decision changes sides is found first, "
        f"by bisection from {BALANCE_SPAN * vdd * 1e3:.4g} mV (vdd/{round(1 / BALANCE_SPAN)}) on either side down to LSB/256, and every difference below "
        "is counted from that balance. A common mode at which the two ends decide the same way is refused as a "
        "comparator that decides the wrong way.\n")
    add("The curves' x axis is log2 of the input difference, from LSB/16 to "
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
        "first. Each step gives the longer settling time of the two corners. The steps of the last round, with "
        "the tail kept:\n")
    rows = []
    for number, (widths, times) in enumerate(outcome.reset.steps, 1):
        rows.append([number, width_text(widths["reset1"]), width_text(widths["reset2"]),
                     f"{times[0]:.3f}", f"{times[1]:.3f}"])
    add(table(["step", "reset1 (um)", "reset2 (um)", "stage one settles (ns)", "stage two settles (ns)"], rows))
    last = outcome.reset_records[-len(CORNERS):]
    add(f"The widths kept are {width_text(outcome.reset.widths['reset1'])} um for reset1 and "
        f"{width_text(outcome.reset.widths['reset2'])} um for reset2, against a reset time of "
        f"{outcome.reset_time:.4g} ns. The last step's runs are "
        + " and ".join(f"{folder(record[5])} ({record[2]})" for record in last)
        + ". Both outputs lie below vdd/2 "
        + " and ".join(f"{record[6]:.3f} ns after the fall at {record[2]}" for record in last) + ".\n")

    add("Tail length\n-----------\n")
    text = (f"The tail is drawn as {fingers} equal fingers, so that a quarter of it is whole fingers. Its length is "
            "the shortest rung of the ladder at which the smallest width that the search tries, "
            f"{width_text(outcome.smallest)} um, misses the budget at one corner or more, so that the width search "
            "starts from a miss. The ladder is " + ", ".join(width_text(length) for length in outcome.ladder) + " um.")
    if tuple(outcome.ladder) == LADDER:
        text += (" It doubles up to 8 um and takes 2 um steps beyond: the summed time grows faster than the length, "
                 "and a doubling step past 8 um would leave the width search to bring the time back with a tail "
                 "several times the smallest width, whose gate the clock drives at every decision.")
    else:
        text += (" It is not the ladder that ``make sizing`` uses, which is "
                 + ", ".join(width_text(length) for length in LADDER) + " um.")
    add(text + "\n")
    rows = []
    for rung in outcome.rungs:
        rows.append([width_text(rung.length)]
                    + ["wrong way" if rung.times[corner.name] is None else f"{rung.times[corner.name]:.3f}"
                       for corner in CORNERS] + [rung_state(rung, plan.comparator)])
    add(table(["length (um)"] + [f"summed Tcmp at {corner.name} (ns)" for corner in CORNERS] + ["against the budget"],
              rows))
    wrong = [rung for rung in outcome.rungs if rung.wrong]
    if wrong:
        add("At a rung marked wrong way the comparator at the smallest width decides against the sign of its input "
            "at some common mode, within the bisection's span; a wider tail is faster still, so the ladder goes on. "
            + " ".join(f"At {width_text(rung.length)} um: " + "; ".join(rung.wrong.values()) + "." for rung in wrong)
            + "\n")

    add("Tail width\n----------\n")
    add(f"At {width_text(tail['l'])} um the width is found by the bidirectional search at each corner. It takes "
        "coarse steps up from the smallest width until the summed decision time at the slowest input meets the "
        "comparator budget, then fine steps down until it misses, and then one fine step up. The steps are "
        f"{width_text(TAIL_COARSE)} um and {width_text(TAIL_FINE)} um a finger. Each width tried has its own "
        "layout, extraction, balances, curves and slowest input. The wider of the two results is kept.\n")
    rows = []
    for found in outcome.searches:
        for width, total in found.tried.items():
            entry = study_at(outcome, width / 1000, tail["l"], found.corner)
            where = f"{entry.slowest.input * 1e3:.4f} mV" if entry.slowest else entry.failure
            rows.append([found.corner.name, width_text(width / 1000), f"{total:.3f}", where])
    add(table(["corner", "tail width (um)", "summed Tcmp (ns)", "slowest input"], rows))
    others = [study_at(outcome, tail["w"], tail["l"], corner) for corner in CORNERS if corner.name != land.corner.name]
    add("The widths found are " + " and ".join(f"{width_text(found.width)} um at {found.corner.name}"
                                                 for found in outcome.searches)
        + f", so the tail is {width_text(tail['w'])} um wide and {width_text(tail['l'])} um long. "
        f"{land.corner.name} binds: there the summed decision time at the slowest input is {land.total:.3f} ns at "
        f"{width_text(land.width)} um and {land.narrower_total:.3f} ns one fine step narrower, at "
        f"{width_text(land.narrower)} um, against {plan.comparator:g} ns. "
        + " ".join(f"At {entry.corner.name} the kept tail sums {entry.total:.3f} ns." for entry in others) + "\n")

    add("Balances\n--------\n")
    add("The input difference at which the kept comparator changes sides, at each decision's common mode. It is "
        "the extracted layout's offset without mismatch, since the runs draw no mismatch.\n")
    rows = []
    finals = [study_at(outcome, tail["w"], tail["l"], corner) for corner in CORNERS]
    for number in range(len(common_modes(vdd))):
        row = [number + 1]
        for entry in finals:
            common_mode = common_modes(entry.corner.vdd)[number]
            row += [f"{common_mode:.4f}", f"{entry.balances[common_mode] * 1e3:.3f}"]
        rows.append(row)
    add(table(["decision"] + [item for corner in CORNERS for item in
                              (f"common mode at {corner.name} (V)", f"balance at {corner.name} (mV)")], rows))

    add("Clock load\n----------\n")
    add(f"The tail's gate is driven by clk at every decision: {BITS} decisions a conversion at {RATE / 1e6:g} MS/s, "
        f"one decision every {PERIOD * 1e9:g} ns. The tail's gate charge is simulated on the tail alone, its drain, "
        f"source and bulk at vss, with the gate ramped from 0 to vdd over {RAMP * 1e9:g} ns; its capacitance is "
        f"the charge over the last {TOP * 100:g}% of the ramp, against W L eps/tox from the kit's oxide "
        f"({oxide_capacitance() * 1e3:.2f} fF/um2). The comparator's charges are simulated on the extracted "
        "comparator for one decision period, clk high for half of it, at the eighth decision's common mode and "
        "1 LSB: the charge into clk while it is high and the charge from vdd over the period. The current is "
        "their sum over the period, against the comparator's 10 uA share of the power budget.\n")
    rows = []
    for load in outcome.clock:
        rows.append([load.corner, f"{load.tail_charge * 1e15:.1f}", f"{load.tail_capacitance * 1e15:.1f}",
                     f"{load.hand_capacitance * 1e15:.1f}", f"{load.tail_current * 1e6:.2f}",
                     f"{load.clock_charge * 1e15:.1f}", f"{load.supply_charge * 1e15:.1f}",
                     f"{load.current * 1e6:.2f}", f"{folder(load.tail_run)}, {folder(load.charge_run)}"])
    add(table(["corner", "tail gate charge (fC)", "tail gate capacitance (fF)", "W L eps/tox (fF)",
               "tail gate current (uA)", "clk charge (fC)", "vdd charge (fC)", "comparator current (uA)", "runs"],
              rows))
    over = [load for load in outcome.clock if load.current > SHARE]
    if over:
        add("The comparator draws more than its 10 uA share at " + ", ".join(load.corner for load in over)
            + ". The tail's gate is the smaller part: most of the supply charge flows while clk is high and "
            "stage two is held reset, through the latch's tail and PMOS into the outputs that the reset switches "
            "hold low, until stage one has fallen.\n")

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
    add(f"The slowest input at slow_hot is {slowest.input * 1e3:.4f} mV ({slowest.input / lsb:.4f} LSB) from the "
        "balance, the input on the LSB/8 grid with the longest summed decision time, found from the curves and "
        "the ideal binary weights. Of inputs with equal sums the smaller wins. An input and its negative see the "
        "same residues, so only positive inputs are searched. Each decision was also simulated directly at its "
        "residue.\n")
    rows = []
    for number, (residue, predicted, record) in enumerate(zip(slowest.residues, slowest.times, outcome.direct), 1):
        rows.append([number, f"{residue * 1e3:.4f}", f"{predicted:.4f}", f"{record[2]:.4f}", folder(record[4])])
    predicted_total = sum(slowest.times)
    direct_total = sum(record[2] for record in outcome.direct)
    rows.append(["sum", "", f"{predicted_total:.4f}", f"{direct_total:.4f}", ""])
    add(table(["decision", "residue (mV)", "Tcmp from curves (ns)", "Tcmp simulated (ns)", "run"], rows))
    add(f"The summed decision time at the slowest input at slow_hot is {predicted_total:.3f} ns from the curves "
        f"and {direct_total:.3f} ns simulated, against the comparator budget of {plan.comparator:g} ns.\n")

    quarter = outcome.quarter
    cells = quarter.cells
    add("Quarter tail\n------------\n")
    add("The ``tail_quarter`` fault as a study, until the ``convert`` bench exists. The tail is cut to "
        f"{quarter.sizes['tail']['fingers']} of its {fingers} fingers, each finger kept, and drawn and extracted. "
        "Its curves at slow_hot give the decision times at the residues of the sized comparator's slowest input, "
        "which is the input that the conversion applies. The shortest loop that the logic can have is added: "
        "in each bit the valid gate (sg13g2_nor2_1) falls, then the comparator's outputs fall below vdd/2 and the "
        "register (sg13g2_dfrbp_1) stores the bit side by side, and the gate rises for the next decision. "
        f"The cells are simulated from the kit's netlists at slow_hot with {NOR2_LOAD * 1e15:g} fF on the gate "
        f"and {REGISTER_LOAD * 1e15:g} fF on the register. No DAC settling is counted.\n")
    rows = [[number, f"{residue * 1e3:.4f}", f"{time:.3f}"]
            for number, (residue, time) in enumerate(zip(final.slowest.residues, quarter.design_times), 1)]
    rows.append(["sum", "", f"{quarter.design_total:.3f}"])
    add(table(["decision", "residue (mV)", "Tcmp, quarter tail (ns)"], rows))
    add(table(["item", "ns", "run"], [
        ["gate falls", f"{cells.nor2_fall:.3f}", folder(cells.nor2_run)],
        ["gate rises", f"{cells.nor2_rise:.3f}", folder(cells.nor2_run)],
        ["register clock to output, the slower edge", f"{quarter.register:.3f}", folder(cells.register_run)],
        ["outputs below vdd/2 after clk falls", f"{quarter.outputs_low:.3f}", folder(quarter.reset_run)],
        ["one bit of the loop", f"{quarter.bit_loop:.3f}", ""],
        [f"loop, {BITS} bits", f"{quarter.loop:.3f}", ""],
        ["summed Tcmp at the sized comparator's slowest input", f"{quarter.design_total:.3f}", ""],
        ["conversion", f"{quarter.total:.3f}", ""],
    ]))
    text = (f"With a quarter tail the conversion takes {quarter.total:.3f} ns at the sized comparator's slowest "
            f"input, where its decisions sum {quarter.design_total / final.total:.2f} times the sized "
            f"comparator's {final.total:.3f} ns. At the quarter tail's own slowest input the curves sum "
            f"{quarter.own_total:.3f} ns. ")
    if quarter.total > T_CONV:
        text += (f"The conversion exceeds the limit of {T_CONV:g} ns by {quarter.margin * 100:.1f}%, so the "
                 "conversion-time row catches this fault")
        text += (f", but the margin is under {THIN * 100:g}%." if quarter.thin else ".")
    else:
        text += (f"The conversion stays {T_CONV - quarter.total:.3f} ns ({-quarter.margin * 100:.1f}%) under the "
                 f"limit of {T_CONV:g} ns, so the conversion-time row does not catch this fault, which would need "
                 f"the conversion {THIN * 100:g}% over the limit.")
    add(text + "\n")

    studies = [study_at(outcome, tail["w"], tail["l"], corner) for corner in CORNERS]
    findings = [(entry, unclean(entry)) for entry in studies]
    if any(found for _, found in findings):
        add("Both outputs above vdd/2\n------------------------\n")
        add("In some decision runs at the final sizes the losing output also rose above vdd/2 before the latch "
            "resolved, so the first crossing of vdd/2 came before the decision was made. A valid detection that "
            "fires on the first output above vdd/2 would then store an unresolved bit. The runs are counted below "
            "with the largest difference at which it happened.\n")
        rows = []
        for entry, found in findings:
            if found:
                worst = max(found, key=lambda record: record[1])
                rows.append([entry.corner.name, len(found), len(entry.records),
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
    add(f"The run took {outcome.seconds / 60:.1f} minutes on {outcome.workers} workers.\n")
    return "\n".join(out)
