#!/usr/bin/env python3
"""Current noise of the rsil and rppd resistors against width, biased and at zero current."""

import math

import kit

GENERATOR = "res_noise.py"
WIDTHS = (1.0, 2.0, 5.0, 10.0, 20.0)

# (kit cell, target resistance in ohm, bias current in A)
RESISTORS = (
    ("rsil", 1250.0, 1.0e-3),
    ("rsil", 750.0, 1.0e-3),
    ("rppd", 7200.0, 125e-6),
)

# two trial lengths a width, in squares
TRIAL_SQUARES = (50.0, 200.0)
LENGTH_GRID = 0.01
TEMPERATURE = 27.0


def cases():
    return [(cell, value, current, width)
            for cell, value, current in RESISTORS for width in WIDTHS]


def netlist(items, bias=True):
    """One resistor a node, each fed by its own current source."""
    lines = []
    for index, (cell, length, width, current) in enumerate(items):
        drive = current if bias else 0.0
        lines += [
            f"I{index} 0 n{index} DC {drive:.6e} AC 1",
            f"XR{index} n{index} 0 0 {cell} w={width:g}u l={length:.2f}u b=0",
        ]
    return lines


def resistances(run_folder, name, items):
    deck = [f"resistor values, {name}", kit.kit_header(temp=TEMPERATURE)] + netlist(items)
    deck += [".control", "set num_threads=1", "op"]
    deck += [f"let drop = v(n{index})\necho value {index} $&drop" for index in range(len(items))]
    deck += ["quit", ".endc", ".end"]
    output = kit.run_ngspice(run_folder, name, "\n".join(deck) + "\n")
    rows = kit.rows_tagged(output, "value", 2)
    if [int(row[0]) for row in rows] != list(range(len(items))):
        raise kit.SizingError(f"{name}: printed {len(rows)} values of {len(items)}")
    return [row[1] / item[3] for row, item in zip(rows, items)]


def solve_lengths(run_folder):
    """Length for each target value, from a straight line through two trial lengths."""
    trials = []
    for cell, value, current, width in cases():
        for squares in TRIAL_SQUARES:
            trials.append((cell, squares * width, width, current))
    measured = resistances(run_folder, "res_trial", trials)

    lengths = []
    for index, (cell, value, current, width) in enumerate(cases()):
        (_, short, _, _), (_, long, _, _) = trials[2 * index], trials[2 * index + 1]
        r_short, r_long = measured[2 * index], measured[2 * index + 1]
        slope = (r_long - r_short) / (long - short)
        length = short + (value - r_short) / slope
        lengths.append(round(length / LENGTH_GRID) * LENGTH_GRID)
    return lengths


def noise(run_folder, name, items, bias):
    deck = [f"resistor current noise, {name}", kit.kit_header(temp=TEMPERATURE)]
    deck += netlist(items, bias) + [".control", "set num_threads=1"]
    for index in range(len(items)):
        deck += [
            f"noise v(n{index}) i{index} lin 2 200 1000",
            f"setplot noise{2 * index + 1}",
            "let frequency_low = frequency[0]",
            "let frequency_high = frequency[1]",
            "let noise_low = inoise_spectrum[0]",
            "let noise_high = inoise_spectrum[1]",
            f"echo noise {index} $&frequency_low $&noise_low $&frequency_high $&noise_high",
        ]
    deck += ["quit", ".endc", ".end"]
    output = kit.run_ngspice(run_folder, name, "\n".join(deck) + "\n")
    rows = kit.rows_tagged(output, "noise", 5)
    if [int(row[0]) for row in rows] != list(range(len(items))):
        raise kit.SizingError(f"{name}: printed {len(rows)} noise rows of {len(items)}")
    for row in rows:
        if row[1] != 200.0 or row[3] != 1000.0:
            raise kit.SizingError(f"{name}: noise points at {row[1]} Hz and {row[3]} Hz")
    return [(row[2], row[4]) for row in rows]


def main(run_folder, tables_folder):
    run_folder = kit.prepare(run_folder)
    lengths = solve_lengths(run_folder)
    items = [(cell, length, width, current)
             for (cell, value, current, width), length in zip(cases(), lengths)]
    values = resistances(run_folder, "res_check", items)
    biased = noise(run_folder, "res_noise_bias", items, bias=True)
    idle = noise(run_folder, "res_noise_zero", items, bias=False)

    rows = []
    kelvin = TEMPERATURE + 273.15
    for (cell, value, current, width), length, resistance, total, thermal in zip(
            cases(), lengths, values, biased, idle):

        # at zero current the kit resistors must show exactly their thermal noise
        expected = math.sqrt(4.0 * kit.BOLTZMANN * kelvin / resistance)
        if abs(thermal[0] / expected - 1.0) > 0.01 or abs(thermal[1] / thermal[0] - 1.0) > 0.001:
            raise kit.SizingError(f"{cell} {width:g} um at zero current: {thermal[0]:.4g} and "
                                  f"{thermal[1]:.4g} A/rtHz, expected a flat {expected:.4g}")
        if abs(resistance / value - 1.0) > 0.005:
            raise kit.SizingError(f"{cell} {width:g} um: {resistance:.1f} ohm for "
                                  f"{value:g} ohm")

        shares = [1.0 - (flat / full) ** 2 for flat, full in zip(thermal, total)]
        flicker_200 = math.sqrt(max(total[0] ** 2 - thermal[0] ** 2, 0.0))
        if rows and rows[-1] is not None and rows[-1][1] != value:
            rows.append(None)
        rows.append([cell, value, current * 1e6, width, length, resistance,
                     thermal[0] * 1e12, thermal[1] * 1e12, total[0] * 1e12, total[1] * 1e12,
                     100.0 * shares[0], 100.0 * shares[1], flicker_200 / thermal[0]])

    kit.write_table(
        f"{tables_folder}/res_noise.txt", GENERATOR,
        [f"Kit resistors in .noise at res_typ, {TEMPERATURE:g} C, each fed by an ideal DC "
         "current source (output across the resistor, that source as input).",
         "Noise densities are short-circuit current noise in pA/rtHz. The th_ columns come "
         "from a second run at zero DC current,",
         "where every resistor gives a flat sqrt(4kT/R) within 1% (checked by the script), "
         "so the poly resistors' noise does reach .noise",
         "and their flicker noise appears only with DC current. fl_share is the flicker "
         "part of the total noise power in %,",
         "fl_th200 the flicker to thermal amplitude ratio at 200 Hz. Lengths (um) are set "
         "for the value at the bias current, b = 0."],
        ["cell", "r_ohm", "i_uA", "w_um", "l_um", "r_sim", "th200", "th1k", "tot200",
         "tot1k", "fl_share200", "fl_share1k", "fl_th200"],
        rows,
        ["s", ".0f", ".0f", ".0f", ".2f", ".1f", ".3f", ".3f", ".3f", ".3f", ".1f", ".1f",
         ".2f"])


if __name__ == "__main__":
    arguments = kit.run_folder_argument(__doc__, "res_noise")
    main(arguments.run_folder, arguments.tables)
