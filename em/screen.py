import argparse
import json
import re
from pathlib import Path

import numpy as np
from fit import (FIT_FREQUENCY, FitError, at, conductor_correction, corrected, dc_resistance, ladder, load_run,
                 one_port, shunt, table, wheeler)
from scipy.optimize import least_squares

ELEMENTS = ("r0", "l0", "r1", "l1", "r2", "l2", "cw", "coxp", "rsip", "csip")


def figures(run, factor):
    geometry = json.loads(Path(run["geometry"]).read_text())
    _, run["shares"] = dc_resistance(geometry)
    series, hot, _ = corrected(run, factor)
    inductance, resistance, quality = one_port(series, hot, run["f"])
    index = at(run, FIT_FREQUENCY)
    drawn = geometry["drawn"]
    return {
        "pcell": run["pcell"], "outer": drawn["outer_span"], "order": run["order"], "size": run["conductor_size_um"],
        "wheeler": wheeler(drawn["width"] * 1e-6, drawn["space"] * 1e-6, drawn["diameter"] * 1e-6, drawn["turns"]),
        "l": inductance[index], "r": resistance[index], "q": quality[index],
    }


def read_elements(path):
    """Ladder and hot-end branch of the fitted subcircuit at its defaults."""
    text = Path(path).read_text()
    values = {}
    for name in ELEMENTS:
        match = re.search(rf"^{name} \S+ \S+ (?:r=)?'(?:k[lra]\*)?([0-9.eE+-]+)(?:/ka)?'", text, re.M)
        if match is None:
            raise FitError(f"{path}: no element {name}")
        values[name] = float(match.group(1))
    return values


def matched_scales(elements, inductance_ratio, resistance_ratio):
    """lscale and rscale with which the subcircuit itself, hot end driven and the rest grounded, reads
    the given ratios of L and R at the fit frequency. The shunt branches stay as fitted, so these
    differ from the plain ratios."""
    frequency = np.array([FIT_FREQUENCY])
    hot = shunt([elements["coxp"], elements["rsip"], elements["csip"]], frequency)

    def reading(scales):
        lscale, rscale = scales
        series = ladder([elements["l0"] * lscale, elements["l1"] * lscale, elements["r1"] * rscale,
                         elements["l2"] * lscale, elements["r2"] * rscale, elements["cw"]],
                        frequency, elements["r0"] * rscale)
        inductance, resistance, _ = one_port(series, hot, frequency)
        return np.array([inductance[0], resistance[0]])

    unscaled = reading((1.0, 1.0))
    target = np.array([inductance_ratio, resistance_ratio])
    result = least_squares(lambda scales: reading(scales) / unscaled - target, target, bounds=(0.1, 10.0))
    if np.max(np.abs(result.fun)) > 1e-6:
        raise FitError(f"no scales give L x {inductance_ratio:.4f} and R x {resistance_ratio:.4f}")
    return result.x


def main():
    parser = argparse.ArgumentParser(description="corrected L, R and Q of coil geometries against the drawn ant_l")
    parser.add_argument("--runs", required=True, help="folder of the reference coil's runs")
    parser.add_argument("--baseline", required=True, help="run of the drawn ant_l on the candidates' mesh")
    parser.add_argument("--model", help="fitted subcircuit, for the scales that make it read each candidate")
    parser.add_argument("candidates", nargs="+", help="runs of other geometries")
    args = parser.parse_args()
    elements = read_elements(args.model) if args.model else None

    reference = load_run(Path(args.runs) / "reference_coil.6um.json")
    reference_geometry = json.loads(Path(reference["geometry"]).read_text())
    _, reference["shares"] = dc_resistance(reference_geometry)
    factor, _ = conductor_correction(reference)

    baseline = figures(load_run(args.baseline), factor)
    rows = []
    for path in [args.baseline] + args.candidates:
        coil = figures(load_run(path), factor)
        if (coil["order"], coil["size"]) != (baseline["order"], baseline["size"]):
            raise FitError(f"{path} is not on the baseline's mesh")
        pcell = coil["pcell"]
        lscale, rscale = coil["l"] / baseline["l"], coil["r"] / baseline["r"]
        row = [Path(path).name, f"{pcell['nr_r']} x {pcell['w']}, s {pcell['s']}, d {pcell['d']}",
               f"{coil['outer']:.2f}", f"{coil['outer'] ** 2 / 1e6:.4f}", f"{coil['wheeler'] / baseline['wheeler']:.3f}",
               f"{coil['l'] * 1e9:.4f}", f"{coil['r']:.4f}", f"{coil['q']:.2f}", f"{lscale:.4f}", f"{rscale:.4f}"]
        if elements:
            row += [f"{scale:.4f}" for scale in matched_scales(elements, lscale, rscale)]
        rows.append(row)
    print(f"corrected at {FIT_FREQUENCY / 1e9:g} GHz, 27 C, hot end driven, cold end and substrate grounded; "
          f"residual factor {factor:.4f}; area is the outer span squared")
    columns = ["run", "geometry", "outer um", "area mm2", "Wheeler", "L nH", "R ohm", "Q", "lscale", "rscale"]
    print(table(rows, columns + (["matched lscale", "matched rscale"] if elements else [])))


if __name__ == "__main__":
    main()
