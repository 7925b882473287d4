"""Write the datasheet's electrical characteristics table from one signoff run and the noise bench.

usage: python3 -m letdown.datasheet RUN_SPEC NOISE_FOLDER RUN_NAME > doc/datasheet_table.rst
RUN_SPEC is the spec folder of a run of signoff/letdown_rail.toml, NOISE_FOLDER holds the noise
block bench's runs (build/blocks/noise), and RUN_NAME names the run in the table's heading.
"""

import re
import sys
from pathlib import Path

from letdown import mismatch

CORNERS = ("tt", "slow_cold", "fast_hot")
OWN_VDD = {"tt": "3.6", "slow_cold": "2.7", "fast_hot": "4.5"}
FOLDER = re.compile(r"^(tt|slow_cold|fast_hot)(?:_vdd_([\d.]+))?$")

EXTRACTED = "transistors, extracted core"
BLOCK = "block bench, schematic"
MODEL = "model"


class DatasheetError(Exception):
    pass


def runs(spec, bench):
    """{(corner, vdd): figures} of every corner run of one bench, mismatch samples left out."""
    found = {}
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no runs of bench {bench}")
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            continue
        corner, vdd = match[1], match[2] or OWN_VDD[match[1]]
        log = run / ("command.log" if (run / "command.log").is_file() else "post.log")
        if not log.is_file():
            raise DatasheetError(f"{run}: no figures")
        found[(corner, vdd)] = mismatch.figures(log)
    if not found:
        raise DatasheetError(f"{folder}: no corner runs")
    return found


def samples(spec, bench, name):
    """One figure over the fixed-seed mismatch samples of a bench."""
    found = []
    for log in sorted(Path(spec).glob(f"{bench}/*_sample_*/post.log")):
        figures = mismatch.figures(log)
        if name not in figures:
            raise DatasheetError(f"{log}: no figure {name}")
        found.append(figures[name])
    if not found:
        raise DatasheetError(f"{Path(spec) / bench}: no mismatch samples")
    return found


def values(table, name, vdd=None, corners=CORNERS):
    chosen = [figures[name] for (corner, supply), figures in table.items()
              if name in figures and corner in corners and (vdd is None or supply == vdd)]
    if not chosen:
        raise DatasheetError(f"no figure {name}" + (f" at VIN {vdd} V" if vdd else ""))
    return chosen


def typical(table, name, vdd="3.6"):
    figures = table.get(("tt", vdd), {})
    return figures.get(name)


def line(parameter, condition, chosen, typ, unit, source, scale=1.0, digits=3):
    def text(value):
        return "" if value is None else f"{value * scale:.{digits}f}"
    return [parameter, condition, text(min(chosen)), text(typ), text(max(chosen)), unit, source]


def rows(spec, noise_folder):
    static = runs(spec, "static")
    burst = runs(spec, "burst")
    dc_load = runs(spec, "dc_load")
    startup = runs(spec, "startup")
    ramp = runs(spec, "startup_ramp")
    rejection = runs(spec, "rejection")
    vin_step = runs(spec, "vin_step")
    load_step = runs(spec, "load_step")
    model = runs(spec, "model")

    lines = [
        line("Static VOUT", "100 uA, VIN 2.7 to 4.5 V", values(static, "vout"), typical(static, "vout"),
             "V", EXTRACTED, digits=4),
        line("Static VOUT, mismatch", "fixed-seed samples at typical, VIN 2.7 and 4.5 V",
             samples(spec, "static", "vout"), None, "V", EXTRACTED, digits=4),
    ]
    regulation = []
    for corner in CORNERS:
        low, high = static.get((corner, "2.7")), static.get((corner, "4.5"))
        if low and high:
            regulation.append((high["vout"] - low["vout"]) / 1.8)
    lines.append(line("Line regulation", "100 uA, VIN 2.7 to 4.5 V", regulation,
                      regulation[CORNERS.index("tt")] if len(regulation) == 3 else None, "mV/V", EXTRACTED, 1e3, 2))
    lines += [
        line("Load regulation (DC droop)", "100 uA to 10 mA", values(dc_load, "droop"), typical(dc_load, "droop"),
             "mV", EXTRACTED, 1e3, 1),
        line("VOUT at 10 mA DC", "each corner at its VIN", values(dc_load, "vout_10ma"),
             typical(dc_load, "vout_10ma"), "V", EXTRACTED, digits=4),
        line("VOUT minimum through the burst", "10 mA pulses, 1 ns edges, every 20 ns",
             values(burst, "vout_min"), typical(burst, "vout_min"), "V", EXTRACTED, digits=4),
        line("VOUT maximum through the burst", "same", values(burst, "vout_max"), typical(burst, "vout_max"),
             "V", EXTRACTED, digits=4),
        line("VOUT minimum, 10 mA load step", "1 ns edge, VIN 2.7 and 4.5 V", values(load_step, "vout_min"),
             None, "V", EXTRACTED, digits=4),
        line("VOUT maximum, 10 mA load release", "same", values(load_step, "vout_max"), None, "V", EXTRACTED,
             digits=4),
        line("VOUT minimum, VIN step", "2.7 to 4.5 V and back in 1 us", values(vin_step, "vout_min"), None,
             "V", EXTRACTED, digits=4),
        line("VOUT maximum, VIN step", "same", values(vin_step, "vout_max"), None, "V", EXTRACTED, digits=4),
    ]
    for vdd in ("2.7", "3.6", "4.5"):
        lines.append(line("Quiescent current", f"VIN {vdd} V, reference and clock excluded",
                          values(static, "iq_ua", vdd), typical(static, "iq_ua", vdd), "uA", EXTRACTED, digits=1))
    lines += [
        line("Limit-cycle ripple", "100 uA, peak to peak", values(static, "vout_pp"), typical(static, "vout_pp"),
             "mV", EXTRACTED, 1e3, 1),
        line("1 MHz rejection", "100 mV amplitude (200 mV peak to peak) on VIN 3.6 V, 5 mA",
             values(rejection, "rejection_db"), typical(rejection, "rejection_db"), "dB", EXTRACTED, digits=1),
        line("Start-up time", "VIN 0 to 3.6 V in 10 us", values(startup, "t_settle_us", "3.6"),
             typical(startup, "t_settle_us"), "us", EXTRACTED, digits=1),
        line("Start-up time", "VIN 0 to 2.7 V in 10 us", values(startup, "t_settle_us", "2.7"),
             typical(startup, "t_settle_us", "2.7"), "us", EXTRACTED, digits=1),
        line("Start-up time", "VIN 0 to 3.6 V in 100 us", values(ramp, "t_settle_us"),
             typical(ramp, "t_settle_us"), "us", EXTRACTED, digits=1),
        line("Device rating margin (not met)", "start-up to VIN 2.7, 3.6, 4.5 V",
             values(startup, "margin_v"), None, "V", EXTRACTED, digits=3),
    ]
    noise = {}
    for corner in CORNERS:
        log = Path(noise_folder) / corner / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: no noise run; run make blocks first")
        noise[corner] = mismatch.figures(log)
    for name, parameter, condition, unit in (
            ("noise_vout_uvrms", "Output noise (estimate from .noise)", "10 kHz to 100 MHz, gate held", "uV rms"),
            ("noise_density_100k_nv", "Output noise density (estimate)", "100 kHz", "nV/rtHz"),
            ("noise_density_1m_nv", "Output noise density (estimate)", "1 MHz", "nV/rtHz")):
        chosen = [noise[corner][name] for corner in CORNERS if name in noise[corner]]
        if len(chosen) != len(CORNERS):
            raise DatasheetError(f"{noise_folder}: {name} missing at a corner")
        lines.append(line(parameter, condition, chosen, noise["tt"][name], unit, BLOCK, digits=1))
    lines += [
        line("Burst minimum, model", "as the burst row, each corner at its VIN", values(model, "model_vout_min"),
             typical(model, "model_vout_min"), "V", MODEL, digits=4),
        line("Model against transistors", "burst minimum", values(model, "error_v"), typical(model, "error_v"),
             "mV", MODEL + " and " + EXTRACTED, 1e3, 1),
        line("Pump step up", "VG, held decisions", values(model, "step_up_mv"), typical(model, "step_up_mv"),
             "mV", "loop block run, extracted core", digits=2),
        line("Pump step down", "same", values(model, "step_down_mv"), typical(model, "step_down_mv"), "mV",
             "loop block run, extracted core", digits=2),
        line("Comparator offset", "at vref, in the loop", values(model, "offset_mv"), typical(model, "offset_mv"),
             "mV", "loop block run, extracted core", digits=2),
    ]
    return lines


def list_table(generator, source, header, lines):
    """An RST list-table that names the command and the run it was generated from."""
    out = [f".. Generated by python3 -m {generator} from {source}; do not edit.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + lines:
        out.append("   * - " + row[0])
        out += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(out) + "\n"


def render(lines, run_name):
    header = ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Source"]
    return list_table("letdown.datasheet", run_name, header, lines)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        print(render(rows(argv[1], argv[2]), argv[3]), end="")
    except (DatasheetError, mismatch.MismatchError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
