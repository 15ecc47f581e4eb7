"""Electrical characteristics table of the datasheet, from the values of one sign-off run."""

import argparse
import csv
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import records  # noqa: E402

TRANSISTORS = "extracted converter, schematic elsewhere"
SCHEMATIC = "schematic"
MODEL = "model"
RTL = "RTL in Icarus"
FLOW = "stock flow"
GATES = "routed netlist in Icarus"

# row of the run, parameter, condition, source
ROWS = [
    ("gain_span", "gain span within 1 dB of a line", "after trim, every corner", TRANSISTORS),
    ("gain_low", "lowest gain in that span", "every corner", TRANSISTORS),
    ("gain_high", "highest gain in that span", "every corner", TRANSISTORS),
    ("gain_span_mismatch", "gain span, mismatch", "10 seeds at tt", TRANSISTORS),
    ("converter_range", "converter range within 0.5 dB", "after trim, every corner", TRANSISTORS),
    ("converter_mismatch", "converter range, mismatch", "30 seeds at tt", TRANSISTORS),
    ("bandwidth", "-3 dB bandwidth", "maximum gain, 0.3 pF per side, slow corners", TRANSISTORS),
    ("pm_diff", "differential phase margin", "minimum, middle and maximum gain", TRANSISTORS),
    ("pm_cm", "common-mode phase margin", "minimum, middle and maximum gain", TRANSISTORS),
    ("pm_offset", "offset loop phase margin", "minimum, middle and maximum gain", TRANSISTORS),
    ("pm_converter", "converter loops' phase margin", "lowest and highest code", TRANSISTORS),
    ("thd", "THD", "200 mVpp output, middle gain, 1 MHz, tt", TRANSISTORS),
    ("thd_headroom", "THD", "200 mVpp input, minimum gain, code 3, tt", TRANSISTORS),
    ("power", "supply power", "worst gain, tt", TRANSISTORS),
    ("power_mismatch", "supply power, mismatch", "worst gain, 10 seeds at tt, each at its own code", TRANSISTORS),
    ("power_top", "supply power", "code 15, worst gain, 3.6 V, -40 and 85 C, each process", TRANSISTORS),
    ("noise", "input-referred noise", "10 MHz, maximum gain, tt", TRANSISTORS),
    ("offset", "output offset", "worst over vc, every corner", TRANSISTORS),
    ("offset_mismatch", "output offset, mismatch", "worst over vc, 30 seeds at tt", TRANSISTORS),
    ("startup", "start-up time", "supply ramp to 1 percent", TRANSISTORS),
    ("function", "gain span in transient", "whole circuit, every corner", TRANSISTORS),
    ("function_typical", "gain-law error in transient", "whole circuit, tt", TRANSISTORS),
    ("function_low", "lowest gain in transient", "whole circuit, vc of 1.5, 2.25 and 3 V, tt", TRANSISTORS),
    ("function_high", "highest gain in transient", "whole circuit, vc of 1.5, 2.25 and 3 V, tt", TRANSISTORS),
    ("model", "model against transistors", "gain law, every corner", MODEL),
    ("gain_low_mismatch", "lowest gain, mismatch", "10 seeds at tt", TRANSISTORS),
    ("gain_high_mismatch", "highest gain, mismatch", "10 seeds at tt", TRANSISTORS),
    ("pm_diff_mismatch", "differential phase margin, mismatch", "10 seeds at tt", TRANSISTORS),
    ("pm_cm_mismatch", "common-mode phase margin, mismatch", "10 seeds at tt", TRANSISTORS),
    ("converter_vy", "movement of node Y", "vc from 0 to vdd", TRANSISTORS),
    ("gain_never_falls", "largest fall of gain with rising vc", "vc from 0 to vdd", TRANSISTORS),
    ("gain_clamp", "largest iexp / I0", "vc from 0 to vdd", TRANSISTORS),
    ("converter_saturation", "least saturation margin, vds - vdsat", "converter sources and steering tail, codes 0 and 15, vc at 0 and vdd", TRANSISTORS),
    ("gaincell_gm", "V-I stage Gm x R_deg", "codes 0 and 15", TRANSISTORS),
    ("offset_injector_range", "offset loop injector range a side", "block between ideal sources", SCHEMATIC),
    ("level_shift_rise", "level shifter delay, rising", "vdd 3.6 V, vddd 1.08 V", SCHEMATIC),
    ("level_shift_fall", "level shifter delay, falling", "vdd 3.6 V, vddd 1.08 V", SCHEMATIC),
    ("level_shift_powerup", "shifters off their start level at power-up", "vddd at 0, vdd ramps of 1 us to 10 ms", SCHEMATIC),
    ("level_shift_powerup_mismatch", "shifters off their start level, mismatch", "10 seeds at tt", SCHEMATIC),
    ("level_shift_powerup_hot", "shifters off their start level, mismatch", "30 seeds at ff, 3.6 V, 85 C", SCHEMATIC),
    ("level_shift_idle", "level shifter supply current, settled", "vddd up", SCHEMATIC),
    ("level_shift_idle_off", "level shifter supply current, settled", "vddd at 0", SCHEMATIC),
    ("code_load", "code bits wrong after reset and loads", "rocvga, codes 7, 8 and trimmed", TRANSISTORS),
    ("powerup_code", "code bits off code 8 before the first load", "rocvga, vddd after vdd", TRANSISTORS),
    ("logic_bench", "trim logic bench failures", "self-checking bench", RTL),
    ("logic_reset", "outputs unknown after reset", "reset test", RTL),
    ("logic_gate_bench", "trim logic bench failures", "routed netlist", GATES),
    ("logic_gate_reset", "outputs unknown after reset", "routed netlist", GATES),
    ("flow_violations", "routing and rule violations", "placed and routed at 50 MHz", FLOW),
    ("flow_setup", "worst setup slack", "slow and fast corners, 5 percent derate", FLOW),
    ("flow_hold", "worst hold slack", "slow and fast corners, 5 percent derate", FLOW),
]


def read(path):
    """Values of the run by row, as (where, value, unit); a garbled line fails."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path} lacks the columns row, where, value and unit")
        for line in reader:
            if line["value"] in ("", None):
                continue
            values.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"]))
    return values


def summary(entries):
    """Least, typical and greatest of a row: typical is tt, or the median of mismatch samples."""
    numbers = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if where == "tt"]
    if typical:
        middle = typical[0]
    elif all("sample" in where for where, _, _ in entries):
        middle = statistics.median(numbers)
    else:
        middle = None
    return min(numbers), middle, max(numbers), entries[0][2]


def number(value):
    return "" if value is None else f"{value:.4g}"


def summaries(values):
    """Each row of ROWS with its least, typical and greatest figure; a row the run lacks fails."""
    for row, parameter, condition, source in ROWS:
        if row not in values:
            raise ValueError(f"the run holds no value of row {row}")
        yield (row, parameter, condition, source, *summary(values[row]))


def table(values, run):
    lines = [
        f".. generated by scripts/characteristics.py from the values of {run}; do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - parameter",
        "     - condition",
        "     - min",
        "     - typ",
        "     - max",
        "     - unit",
        "     - from",
    ]
    for _, parameter, condition, source, least, middle, greatest, unit in summaries(values):
        lines += [f"   * - {parameter}", f"     - {condition}", f"     - {number(least)}",
                  f"     - {number(middle)}", f"     - {number(greatest)}", f"     - {unit}",
                  f"     - {source}"]
    return "\n".join(lines) + "\n"


def sample_figures(spec, bench, names):
    """The named figures of every mismatch sample of a bench, by seed; a sample without them fails."""
    found = {}
    for folder in Path(spec, bench).glob("tt_sample_*"):
        figures = records.read_figures(folder / "command.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"{folder / 'command.log'} prints no {', '.join(missing)}")
        found[int(folder.name.rsplit("_", 1)[1])] = [figures[name] for name in names]
    if not found:
        raise ValueError(f"{Path(spec, bench)} holds no mismatch sample")
    return found


def trim_codes(spec, run):
    """The codes that the search returned over the mismatch samples of the converter and power
    benches, and the power of the parts at each code."""
    converter = sample_figures(spec, "converter", ["trim_code"])
    power = sample_figures(spec, "power", ["trim_code", "power_mw"])
    codes = sorted({int(code) for code, in converter.values()} | {int(code) for code, _ in power.values()})
    lines = [f".. generated by scripts/characteristics.py from the mismatch samples of {run}; do not edit",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - code", f"     - converter seeds of {len(converter)}", f"     - power seeds of {len(power)}",
             "     - power (mW)"]
    for code in codes:
        drawn = [watts for found, watts in power.values() if int(found) == code]
        lines += [f"   * - {code}", f"     - {sum(int(found) == code for found, in converter.values())}",
                  f"     - {len(drawn)}",
                  f"     - {min(drawn):.3f} to {max(drawn):.3f}" if len(drawn) > 1 else
                  f"     - {drawn[0]:.3f}" if drawn else "     - not run at this code"]
    return "\n".join(lines) + "\n"


README_START = "<!-- results: generated by scripts/characteristics.py; do not edit -->"
README_END = "<!-- end of results -->"


def readme_table(values, run):
    lines = [README_START, "",
             f"From the values of {run}.", "",
             "| row | parameter | condition | min | typ | max | unit | from |",
             "|---|---|---|---|---|---|---|---|"]
    for row, parameter, condition, source, least, middle, greatest, unit in summaries(values):
        lines.append(f"| {row} | {parameter} | {condition} | {number(least)} | {number(middle)} | "
                     f"{number(greatest)} | {unit} | {source} |")
    return "\n".join(lines + ["", README_END])


def with_readme_table(text, values, run):
    """The README's text with the block between its two markers replaced; both must stand once."""
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise ValueError("the README must hold the results markers exactly once each")
    start = text.index(README_START)
    if text.index(README_END) < start:
        raise ValueError("the README's results markers are out of order")
    end = text.index(README_END) + len(README_END)
    return text[:start] + readme_table(values, run) + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/characteristics.py")
    parser.add_argument("values", type=Path, help="spec/values.csv of a whole sign-off run")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=Path("doc/characteristics.rst"))
    parser.add_argument("--readme", type=Path, help="also fill the results table of this README")
    parser.add_argument("--codes", type=Path, help="also write the trim codes of the run's mismatch samples here")
    arguments = parser.parse_args(argv)
    try:
        values = read(arguments.values)
        text = table(values, arguments.run)
        codes = trim_codes(arguments.values.parent, arguments.run) if arguments.codes else None
        readme = None
        if arguments.readme:
            readme = with_readme_table(arguments.readme.read_text(), values, arguments.run)
    except (OSError, ValueError, KeyError, records.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    if codes is not None:
        arguments.codes.write_text(codes)
    if readme is not None:
        arguments.readme.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
