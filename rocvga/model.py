"""Behavioural model of the gain law, fitted from block runs at one corner.

A(vc) = Gcell(I_T / I_B) * Z_T, with I_T = N iexp(vc) and I_B = M I0. The converter's
iexp(vc) and I0, the gain cell's transconductance against I_T / I_B and the output
stage's transimpedance each come from a run of that block alone, between ideal sources.
"""

import argparse
import json
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from rocvga import record, spice, trim, window

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CONVERTER_DECK = BENCHES / "model_converter.sp"
GAIN_CELL_DECK = BENCHES / "model_gaincell.sp"
OUTPUT_DECK = BENCHES / "model_output.sp"
CORE_DECK = BENCHES / "model_core.sp"

LAW_DB = 1.0
OFFSET_LOOP = ".xofs."


@dataclass
class Converter:
    vc: np.ndarray
    iexp: np.ndarray
    i0: float

    def ratio(self, vc):
        """iexp / I0 at vc, interpolated in log current between swept points."""
        vc = np.asarray(vc, float)
        if np.any(vc < self.vc[0] - 1e-9) or np.any(vc > self.vc[-1] + 1e-9):
            raise ValueError(f"vc of {vc.min():.3g} to {vc.max():.3g} V lies outside the converter's sweep")
        return np.exp(np.interp(vc, self.vc, np.log(self.iexp))) / self.i0


@dataclass
class GainCell:
    ratio: np.ndarray      # I_T / I_B at each point of the block run
    gm: np.ndarray         # differential summing-node current over input voltage at 1 MHz, S
    n: float               # I_T / iexp
    m: float               # I_B / I0
    noise: float = 0.0     # differential output current noise at maximum gain and 10 MHz, A/rtHz
    gm_noise: float = 0.0  # transconductance at that point and 10 MHz, S

    def transconductance(self, ratio):
        ratio = np.asarray(ratio, float)
        if np.any(ratio < self.ratio[0] * 0.999) or np.any(ratio > self.ratio[-1] * 1.001):
            raise ValueError(f"I_T / I_B of {ratio.min():.3g} to {ratio.max():.3g} lies outside the gain cell's "
                             f"run ({self.ratio[0]:.3g} to {self.ratio[-1]:.3g})")
        return np.exp(np.interp(np.log(ratio), np.log(self.ratio), np.log(self.gm)))


@dataclass
class OutputStage:
    zt: float                  # |v(outp, outn) / (i(sump) - i(sumn))| at 1 MHz, ohm
    noise: float = 0.0         # input current noise in the same measure at 10 MHz, A/rtHz
    offset_noise: float = 0.0  # the offset loop's part of it


def gain_db(converter, cell, stage, vc):
    """Model gain in dB at each vc."""
    i_t = cell.n * converter.ratio(vc)
    i_b = cell.m
    return 20 * np.log10(cell.transconductance(i_t / i_b) * stage.zt)


def input_noise(cell, stage):
    """Input-referred noise at maximum gain, V/rtHz: both current noises over the gain cell's Gm."""
    return np.hypot(cell.noise, stage.noise) / cell.gm_noise


def gain_error(vc, transistor_db, model_db):
    """Worst |model - transistors| over the transistors' widest window within LAW_DB of a line."""
    vc, transistor_db = np.asarray(vc, float), np.asarray(transistor_db, float)
    model_db = np.asarray(model_db, float)
    if model_db.shape != transistor_db.shape:
        raise ValueError("the model and the transistors must be given at the same points")
    found = window.widest(vc, transistor_db, LAW_DB)
    inside = slice(found.start, found.end + 1)
    return float(np.max(np.abs(model_db[inside] - transistor_db[inside]))), found


# block records

def read_converter(folder):
    data = spice.table(Path(folder, "converter.dat"), 3)
    vc, iexp, i0 = data.T
    vc, iexp = _rising(vc, iexp, "converter.dat")
    if np.any(iexp <= 0) or np.any(i0 <= 0):
        raise spice.SimulationError("converter.dat holds a current that is not positive")
    return Converter(vc, iexp, float(np.median(i0)))


def read_gain_cell(folder):
    data = spice.table(Path(folder, "gaincell.dat"), 5)
    iexp, i0, tail, sink, gm = data.T
    if np.any(data[:, :4] <= 0) or np.any(gm <= 0):
        raise spice.SimulationError("gaincell.dat holds a current or a transconductance that is not positive")
    ratio = tail / sink
    ratio, gm = _rising(ratio, gm, "gaincell.dat")
    noise = _figures(folder, "gaincell.log", ["noise_pa", "gm_noise_ms"])
    return GainCell(ratio, gm, float(np.median(tail / iexp)), float(np.median(sink / i0)),
                    noise["noise_pa"] * 1e-12, noise["gm_noise_ms"] * 1e-3)


def read_output_stage(folder):
    found = _figures(folder, "output.log", ["zt_kohm", "zt_noise_kohm", "noise_pa"])
    if found["zt_kohm"] <= 0 or found["zt_noise_kohm"] <= 0:
        raise spice.SimulationError("the output stage's transimpedance is not positive")
    offset = part_noise(Path(folder, "output_noise.raw"), OFFSET_LOOP) / (found["zt_noise_kohm"] * 1e3)
    return OutputStage(found["zt_kohm"] * 1e3, found["noise_pa"] * 1e-12, offset)


def part_noise(path, within):
    """Output noise density of the devices whose names contain `within`, from an ascii noise1 raw file.

    Each device has a total vector and component vectors named total_COMPONENT. The totals
    must add up in power to onoise_spectrum within 1 percent, or the record is refused."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"the output stage wrote no {path.name}")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:") + 1
        end = lines.index("Values:")
        names = [line.split("\t")[2] for line in lines[start:end]]
        values = [float(line.split()[-1]) for line in lines[end + 1:end + 1 + len(names)]]
    except (ValueError, IndexError):
        raise spice.SimulationError(f"{path.name} is not an ascii noise record of one point") from None
    if len(values) != len(names) or len(names) < 3:
        raise spice.SimulationError(f"{path.name} holds {len(values)} values for {len(names)} vectors")
    noise = dict(zip(names, values))
    devices = {name for name in noise if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name for name in devices if not any(name.startswith(other + "_") for other in devices)}
    if "onoise_spectrum" not in noise or not totals:
        raise spice.SimulationError(f"{path.name} holds no onoise_spectrum or no device noise")
    whole = sum(noise[name] ** 2 for name in totals)
    if abs(whole / noise["onoise_spectrum"] ** 2 - 1) > 0.01:
        raise spice.SimulationError(f"the device noises of {path.name} add up to {np.sqrt(whole):.4g}, "
                                    f"not onoise_spectrum {noise['onoise_spectrum']:.4g}")
    return float(np.sqrt(sum(noise[name] ** 2 for name in totals if within in name)))


def read_core(folder):
    data = spice.table(Path(folder, "core.dat"), 2)
    return _rising(data[:, 0], data[:, 1], "core.dat")


def _rising(scale, values, name):
    try:
        return record.columns(scale, values, 3)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None


def _figures(folder, log, names):
    text = Path(folder, log).read_text() if Path(folder, log).exists() else ""
    found = dict(spice.figures(text, names))
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise spice.SimulationError(f"{log} prints no finite {', '.join(missing)}")
    return found


# block runs

def with_params(body, values):
    """The deck's lines with each named .param set; every name must be set in exactly one line."""
    body = list(body)
    for name, value in values.items():
        pattern = re.compile(rf"^\s*\.param\s+{name}\s*=\s*\S+\s*$", re.I)
        lines = [k for k, line in enumerate(body) if pattern.match(line)]
        if len(lines) != 1:
            raise spice.SimulationError(f"the deck must set {name} in exactly one '.param {name} = X' line")
        body[lines[0]] = f".param {name} = {value}"
    return body


def run_block(deck, folder, values):
    """Run a block deck with its parameters set; its record and log are named after it, less model_."""
    deck = Path(deck)
    name = deck.stem.removeprefix("model_")
    Path(folder, f"{name}.dat").unlink(missing_ok=True)
    body = with_params(spice.deck_body(deck), values)
    return spice.run(spice.compose(deck.read_text().splitlines()[0], body), folder, name)


def run_converter(folder, code):
    run_block(CONVERTER_DECK, folder, {"trim_code": code})
    return read_converter(folder)


def run_gain_cell(folder, converter):
    top = converter.iexp[-1]
    run_block(GAIN_CELL_DECK, folder, {"i0_drive": f"{converter.i0:.6e}", "iexp_top": f"{top:.6e}"})
    return read_gain_cell(folder)


def run_output_stage(folder):
    Path(folder, "output_noise.raw").unlink(missing_ok=True)
    run_block(OUTPUT_DECK, folder, {})
    return read_output_stage(folder)


def run_core(folder, code):
    run_block(CORE_DECK, folder, {"trim_code": code})
    return read_core(folder)


def fit(folder, code):
    """The three blocks' parameters at the corner of $SIGNOFF_HEADER, at one code."""
    converter = run_converter(folder, code)
    return converter, run_gain_cell(folder, converter), run_output_stage(folder)


def parameters(converter, cell, stage):
    """The fitted parameters as plain lists and numbers, for a record."""
    as_list = lambda item: {key: value.tolist() if isinstance(value, np.ndarray) else value
                            for key, value in asdict(item).items()}
    return {"converter": as_list(converter), "gain_cell": as_list(cell), "output_stage": as_list(stage)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocvga.model",
                                     description="Trim the part, fit the model from block runs and compare its "
                                                 "gain law with the whole core on transistors.")
    parser.parse_args(argv)
    try:
        folder = Path(spice.setting("SIGNOFF_DIR"))
        ranges = trim.search(folder)
        code = trim.best(ranges)
        print(f"trim_code = {code}")
        print(f"trim_range_db = {ranges[code]:.3f}")

        converter, cell, stage = fit(folder, code)
        vc, transistor_db = run_core(folder, code)
        model_db = gain_db(converter, cell, stage, vc)
        error, found = gain_error(vc, transistor_db, model_db)
        noise = input_noise(cell, stage)

        Path(folder, "model.json").write_text(json.dumps(
            {"code": code, **parameters(converter, cell, stage),
             "law": {"vc": vc.tolist(), "transistor_db": transistor_db.tolist(), "model_db": model_db.tolist()}},
            indent=1))
        for name, value in [("gain_error_db", error), ("span_db", found.span),
                            ("window_start_v", vc[found.start]), ("window_end_v", vc[found.end]),
                            ("model_span_db", float(np.ptp(model_db[found.start:found.end + 1]))),
                            ("input_noise_nv", noise * 1e9), ("gain_cell_noise_pa", cell.noise * 1e12),
                            ("output_stage_noise_pa", stage.noise * 1e12),
                            ("offset_loop_noise_pa", stage.offset_noise * 1e12),
                            ("zt_kohm", stage.zt / 1e3), ("n_ratio", cell.n), ("m_ratio", cell.m),
                            ("i0_ua", converter.i0 * 1e6)]:
            print(f"{name} = {value:.6g}")
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
