import argparse
import ast
import json
import math
from pathlib import Path

import numpy as np
from matplotlib.path import Path as Outline
from scipy.optimize import least_squares
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

# signoff's LVS knows the coil in a schematic only by the kit's device names
SUBCKT = "inductor2"
FIT_FREQUENCY = 2.441e9

# IHP's measured two-turn octagon, THRU de-embedded on two dies
MEASURED = {"frequency": 2.4e9, "inductance": 1.671e-9, "resistance": 1.955}
MEASURED_Q = {2.3e9: 12.5, 2.4e9: 12.9, 5.0e9: 20.0}

SHEET = {"TopMetal2": 0.011, "TopMetal1": 0.018}
THICKNESS = {"TopMetal2": 3e-6, "TopMetal1": 2e-6}
VIA_PER_CUT = 1.1
MU0 = 4e-7 * math.pi

# temperature coefficients: aluminium for the metal, and for the silicon the lattice mobility
# of holes (about T^-2.2) taken at 300 K
TC_METAL = 3.9e-3
TC_SILICON = 2.2 / 300.0

# Below 2 GHz the residual resistance factor, found at 2.4 GHz, overstates the loss, so the ladder
# takes the corrected resistance from 2 GHz up and the dc resistance below.
LOW_FREQUENCY = 2.0e9
BAND = (2.3e9, 2.6e9)
# a section at 30 GHz (a 5 ps time constant) left the slow transient of the detector bench without
# a step at the antenna node, so the corners stop at 15 GHz
CORNERS = (0.05e9, 15e9)

PCELL_PATTERN = "pcell"


class FitError(Exception):
    pass


def load_run(path):
    run = json.loads(Path(path).read_text())
    frequency = np.asarray(run["frequency"], dtype=float)
    sparams = np.asarray(run["s_real"]) + 1j * np.asarray(run["s_imag"])
    if sparams.shape != (len(frequency), 2, 2):
        raise FitError(f"{path}: S-parameters are not 2 x 2 at each frequency")
    identity = np.eye(2)
    admittance = np.array([(identity - s) @ np.linalg.inv(identity + s) for s in sparams]) / run["z0"]
    run["path"] = str(path)
    run["f"] = frequency
    run["y"] = admittance
    run["via_resistance"] = sum(VIA_PER_CUT / cuts for cuts in run["vias"])
    return run


def pi_network(admittance):
    series = -1.0 / admittance[:, 0, 1]
    hot = admittance[:, 0, 0] + admittance[:, 0, 1]
    cold = admittance[:, 1, 1] + admittance[:, 0, 1]
    return series, hot, cold


def one_port(series, hot, frequency):
    """L, R and Q at the hot end, with the cold end and the substrate grounded."""
    impedance = 1.0 / (1.0 / series + hot)
    omega = 2 * math.pi * frequency
    return impedance.imag / omega, impedance.real, impedance.imag / impedance.real


def at(run, frequency):
    index = np.flatnonzero(np.isclose(run["f"], frequency, rtol=1e-6))
    if len(index) != 1:
        raise FitError(f"{run['path']} has no solution at {frequency / 1e9:g} GHz")
    return index[0]


def thickness_factor(frequency, shares):
    """Resistance of a strip fed from both faces over that of the half-space surface impedance that
    the solver puts on each face, for each metal, weighted by the metal's share of the dc loss."""
    factor = 0.0
    for layer, share in shares.items():
        thickness = THICKNESS[layer]
        skin = 1.0 / np.sqrt(math.pi * np.asarray(frequency) * MU0 / (SHEET[layer] * thickness))
        factor = factor + share * ((1 + 1j) / np.tanh((1 + 1j) * thickness / (2 * skin))).real
    return factor


def conductor_correction(reference):
    """Residual factor on the solved series resistance, after the thickness factor, that makes the
    reference coil read its measured L and R; and the ratio of measured to solved inductance."""
    series, hot, _ = pi_network(reference["y"])
    index = at(reference, MEASURED["frequency"])
    omega = 2 * math.pi * MEASURED["frequency"]
    measured = MEASURED["resistance"] + 1j * omega * MEASURED["inductance"]
    target = 1.0 / (1.0 / measured - hot[index])
    metal = series[index].real * thickness_factor(MEASURED["frequency"], reference["shares"])
    return (target.real - reference["via_resistance"]) / metal, target.imag / series[index].imag


def corrected(run, factor):
    series, hot, cold = pi_network(run["y"])
    resistance = factor * thickness_factor(run["f"], run["shares"]) * series.real + run["via_resistance"]
    return resistance + 1j * series.imag, hot, cold


def dc_resistance(geometry, pitch=0.25, oversample=4):
    """DC resistance between the two ports from a resistive grid of the drawn polygons, and each
    metal's share of the dc loss in the metal."""
    layers = geometry["layers"]
    points = np.array([p for name in layers for polygon in layers[name] for p in polygon])
    x0, y0 = points.min(axis=0) - pitch
    x1, y1 = points.max(axis=0) + pitch
    columns = int(math.ceil((x1 - x0) / pitch))
    rows = int(math.ceil((y1 - y0) / pitch))
    offsets = (np.arange(oversample) + 0.5) / oversample * pitch
    sub_x, sub_y = np.meshgrid(x0 + np.arange(columns * oversample) * pitch / oversample + offsets[0],
                               y0 + np.arange(rows * oversample) * pitch / oversample + offsets[0])
    samples = np.column_stack([sub_x.ravel(), sub_y.ravel()])

    def coverage(polygons):
        inside = np.zeros(len(samples), dtype=bool)
        for polygon in polygons:
            inside |= Outline(polygon).contains_points(samples)
        inside = inside.reshape(rows, oversample, columns, oversample)
        return inside.mean(axis=(1, 3))

    fractions = {name: coverage(layers[name]) for name in SHEET}
    vias = coverage([block["points"] for block in geometry["vias"]])
    cuts_per_area = np.zeros((rows, columns))
    for block in geometry["vias"]:
        mask = coverage([block["points"]])
        area = mask.sum() * pitch * pitch
        cuts_per_area += mask * block["cuts"] / area

    # one node per covered cell and layer
    index = {}
    count = 0
    for name in SHEET:
        numbers = -np.ones((rows, columns), dtype=np.int64)
        covered = fractions[name] > 0
        numbers[covered] = np.arange(count, count + covered.sum())
        count += covered.sum()
        index[name] = numbers

    first, second, conductance, layer = [], [], [], []
    for name, sheet in SHEET.items():
        numbers, fraction = index[name], fractions[name]
        for a, b, fa, fb in ((numbers[:, :-1], numbers[:, 1:], fraction[:, :-1], fraction[:, 1:]),
                             (numbers[:-1, :], numbers[1:, :], fraction[:-1, :], fraction[1:, :])):
            linked = (a >= 0) & (b >= 0)
            first.append(a[linked])
            second.append(b[linked])
            conductance.append(0.5 * (fa[linked] + fb[linked]) / sheet)
            layer.append(np.full(linked.sum(), name))
    upper, lower = index["TopMetal2"], index["TopMetal1"]
    linked = (upper >= 0) & (lower >= 0) & (vias > 0)
    first.append(upper[linked])
    second.append(lower[linked])
    conductance.append(cuts_per_area[linked] * vias[linked] * pitch * pitch / VIA_PER_CUT)
    layer.append(np.full(linked.sum(), "TopVia2"))
    first, second, conductance, layer = map(np.concatenate, (first, second, conductance, layer))

    # feed ends held at 1 V and 0 V
    fixed = {}
    for port, potential in zip(geometry["ports"], (1.0, 0.0)):
        (xa, ya), (xb, yb) = port["edge"]
        ox, oy = port["outward"]
        centres_x = x0 + (np.arange(columns) + 0.5) * pitch
        centres_y = y0 + (np.arange(rows) + 0.5) * pitch
        cx, cy = np.meshgrid(centres_x, centres_y)
        along = (cx - xa) * (xb - xa) + (cy - ya) * (yb - ya)
        span = (xb - xa) ** 2 + (yb - ya) ** 2
        depth = -((cx - xa) * ox + (cy - ya) * oy)
        row = (along >= 0) & (along <= span) & (depth >= 0) & (depth < pitch) & (lower >= 0)
        if not row.any():
            raise FitError(f"port {port['name']} touches no TopMetal1 cell")
        for node in lower[row]:
            fixed[int(node)] = potential

    matrix = coo_matrix((np.concatenate([conductance, conductance, -conductance, -conductance]),
                         (np.concatenate([first, second, first, second]),
                          np.concatenate([first, second, second, first]))), shape=(count, count)).tocsr()
    known = np.array(sorted(fixed))
    values = np.array([fixed[node] for node in known])
    free = np.setdiff1d(np.arange(count), known)
    potential = np.zeros(count)
    potential[known] = values
    potential[free] = spsolve(matrix[free][:, free].tocsc(), -matrix[free][:, known] @ values)
    hot = known[values == 1.0]
    current = (matrix[hot] @ potential).sum()
    if not current > 0:
        raise FitError("no dc path between the ports")
    loss = conductance * (potential[first] - potential[second]) ** 2
    metal = sum(loss[layer == name].sum() for name in SHEET)
    return 1.0 / current, {name: loss[layer == name].sum() / metal for name in SHEET}


def ladder(parameters, frequency, resistance_dc):
    inductance, l1, r1, l2, r2, capacitance = parameters
    s = 2j * math.pi * frequency
    impedance = resistance_dc + s * inductance + s * l1 * r1 / (r1 + s * l1) + s * l2 * r2 / (r2 + s * l2)
    return 1.0 / (1.0 / impedance + s * capacitance)


def shunt(parameters, frequency):
    oxide, resistance, silicon = parameters
    s = 2j * math.pi * frequency
    return 1.0 / (1.0 / (s * oxide) + 1.0 / (1.0 / resistance + s * silicon))


def fit_series(frequency, series, resistance_dc):
    """Ladder elements L0, L1, R1, L2, R2 and the winding capacitance.

    Each section's corner frequency R/(2 pi L) is held within CORNERS: with the corner free, a
    section whose corner lies far above the data fits as well as any other of the same
    L^2/R, and the elements wander between runs."""
    weight = np.where((frequency >= BAND[0]) & (frequency <= BAND[1]), 3.0, 1.0)
    resistive = frequency >= LOW_FREQUENCY

    def elements(values):
        inductance, l1, corner1, l2, corner2, capacitance = values
        return [inductance, l1, 2 * math.pi * corner1 * l1, l2, 2 * math.pi * corner2 * l2, capacitance]

    def residual(logs):
        model = ladder(elements(np.exp(logs)), frequency, resistance_dc)
        return np.concatenate([weight * (model.imag / series.imag - 1),
                               (weight * (model.real / series.real - 1))[resistive]])

    inductance = series.imag[0] / (2 * math.pi * frequency[0])
    start = np.log([0.8 * inductance, 0.05 * inductance, 0.5e9, 0.1 * inductance, 10e9, 20e-15])
    lower = np.log([1e-12, 1e-13, CORNERS[0], 1e-13, CORNERS[0], 1e-16])
    upper = np.log([1e-7, 1e-7, CORNERS[1], 1e-7, CORNERS[1], 1e-12])
    result = least_squares(residual, start, bounds=(lower, upper), method="trf", x_scale="jac", max_nfev=20000)
    return np.array(elements(np.exp(result.x)))


def fit_shunt(frequency, admittance):
    def residual(logs):
        error = (shunt(np.exp(logs), frequency) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    capacitance = admittance.imag[0] / (2 * math.pi * frequency[0])
    start = np.log([1.2 * capacitance, 2000.0, 0.2 * capacitance])
    result = least_squares(residual, start, method="lm", max_nfev=20000)
    return np.exp(result.x)


def wheeler(w, s, d, turns):
    outer = d + 2 * turns * w + 2 * (turns - 1) * s
    average = 0.5 * (d + outer)
    fill = (outer - d) / (outer + d)
    return 2.25 * MU0 * turns * turns * average / (1 + 3.55 * fill)


def trace_length(w, s, d, turns):
    outer = d + 2 * turns * w + 2 * (turns - 1) * s
    average = 0.5 * (d + outer)
    return turns * 8 * math.tan(math.pi / 8) * average + 2 * (turns * w + (turns - 1) * s + 30e-6)


def spice_number(value):
    return f"{value:.9g}"


def write_model(path, fit, header):
    drawn = fit["drawn"]
    w, s, d, turns = drawn["w"], drawn["s"], drawn["d"], drawn["nr_r"]
    length = trace_length(w, s, d, turns)
    series, hot, cold = fit["series"], fit["hot"], fit["cold"]
    lines = [f"* {line}" for line in header] + ["", f"""* References:
*   [1] S. S. Mohan, M. del Mar Hershenson, S. P. Boyd, T. H. Lee, "Simple accurate
*       expressions for planar spiral inductances", IEEE JSSC, vol. 34, no. 10, 1999
*       (modified Wheeler expression, octagon coefficients).
*   [2] C. P. Yue, S. S. Wong, "Physical modeling of spiral inductors on silicon",
*       IEEE Trans. Electron Devices, vol. 47, no. 3, 2000 (oxide and substrate branches).
*   [3] S. M. Sze, K. K. Ng, "Physics of Semiconductor Devices", 3rd ed., Wiley, 2007,
*       section 1.5 (lattice mobility of holes in silicon).

* The defaults are the drawn coil as the kit's LVS deck reports it. There the elements are the
* fit itself. Any other geometry scales them: inductance by [1], resistance by trace length
* over width, and the oxide and substrate branches by trace area.

.subckt {SUBCKT} p m b w={w * 1e6:.6g}u s={s * 1e6:.6g}u d={d * 1e6:.6g}u nr_r={turns} lscale=1 rscale=1

.param pi = 3.141592653589793
.param mu0 = {spice_number(MU0)}
.param tcm = {TC_METAL}
.param tcsi = {spice_number(TC_SILICON)}

* geometry [1]
.param dout = 'd + 2*nr_r*w + 2*(nr_r - 1)*s'
.param davg = '0.5*(d + dout)'
.param fill = '(dout - d)/(dout + d)'
.param lmw = '2.25*mu0*nr_r*nr_r*davg/(1 + 3.55*fill)'
.param len = 'nr_r*8*tan(pi/8)*davg + 2*(nr_r*w + (nr_r - 1)*s + 30u)'

* scale factors, exactly 1 at the defaults
.param kl = 'lscale*lmw/{wheeler(w, s, d, turns):.15g}'
.param kr = 'rscale*(len/w)/{length / w:.15g}'
.param ka = '(len*w)/{length * w:.15g}'

* series ladder: dc resistance, then skin and crowding sections
r0 p n1 r='kr*{spice_number(fit["resistance_dc"])}' tc1='tcm'
l0 n1 n2 'kl*{spice_number(series[0])}'
r1 n2 n3 r='kr*{spice_number(series[2])}' tc1='tcm'
l1 n2 n3 'kl*{spice_number(series[1])}'
r2 n3 m r='kr*{spice_number(series[4])}' tc1='tcm'
l2 n3 m 'kl*{spice_number(series[3])}'
cw p m 'ka*{spice_number(series[5])}'

* oxide and substrate [2]
coxp p sp 'ka*{spice_number(hot[0])}'
rsip sp b r='{spice_number(hot[1])}/ka' tc1='tcsi'
csip sp b 'ka*{spice_number(hot[2])}'
coxm m sm 'ka*{spice_number(cold[0])}'
rsim sm b r='{spice_number(cold[1])}/ka' tc1='tcsi'
csim sm b 'ka*{spice_number(cold[2])}'
.ends {SUBCKT}
"""]
    Path(path).write_text("\n".join(lines))


def read_pcell(path):
    """PCell parameters written in the model's first lines, as strings keyed w, s, d and nr_r."""
    text = Path(path).read_text()
    for line in text.splitlines()[:10]:
        words = line.lstrip("* ").split()
        if words and words[0] == f"{PCELL_PATTERN}:":
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if set(values) != {"w", "s", "d", "nr_r"}:
                raise FitError(f"{path}: pcell line lacks w, s, d or nr_r")
            return values
    raise FitError(f"{path}: no pcell line in its first lines")


def read_fitted(path):
    """Fitted L, R and Q at the fit frequency, as the model's first lines state them."""
    for line in Path(path).read_text().splitlines()[:10]:
        words = line.lstrip("* ").split()
        if words and words[0] == "fitted:":
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            try:
                return {key: float(values[key]) for key in ("f", "l", "r", "q", "em_l", "em_q")}
            except (KeyError, ValueError) as error:
                raise FitError(f"{path}: garbled fitted line") from error
    raise FitError(f"{path}: no fitted line in its first lines")


def read_layout_pcell(path):
    """The PCELL literal of the coil's layout script."""
    tree = ast.parse(Path(path).read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "PCELL" for target in node.targets):
            try:
                return ast.literal_eval(node.value)
            except ValueError as error:
                raise FitError(f"{path}: PCELL is not a literal") from error
    raise FitError(f"{path}: no PCELL literal")


def parse_value(text):
    """A PCell or SPICE number such as '14u', '2.1u' or 3."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    text = str(text).strip().lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError as error:
        raise FitError(f"not a number: {text!r}") from error


def pcell_mismatch(drawn, modelled):
    """Keys whose values differ between two PCell parameter sets."""
    keys = ("w", "s", "d", "nr_r")
    missing = [key for key in keys if key not in drawn or key not in modelled]
    if missing:
        raise FitError(f"pcell parameters lack {', '.join(missing)}")
    return [key for key in keys
            if not math.isclose(parse_value(drawn[key]), parse_value(modelled[key]), rel_tol=1e-9)]


def table(rows, columns):
    widths = [max(len(str(row[i])) for row in rows + [columns]) for i in range(len(columns))]
    lines = ["  ".join(str(c).ljust(w) for c, w in zip(columns, widths))]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="folder of the EM runs")
    parser.add_argument("--model", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--layout", help="the coil's layout script, whose PCELL must match the solved GDS")
    args = parser.parse_args()
    runs = Path(args.runs)

    reference = load_run(runs / "reference_coil.6um.json")
    reference_fine = load_run(runs / "reference_coil.5um.json")
    epi_merged = load_run(runs / "reference_coil.first_merged.json")
    epi_split = load_run(runs / "reference_coil.first_split.json")
    coil = load_run(runs / "ant_l.6um.json")
    coil_coarse = load_run(runs / "ant_l.7um.json")
    geometry = json.loads(Path(coil["geometry"]).read_text())
    reference_geometry = json.loads(Path(reference["geometry"]).read_text())
    resistance_dc, coil["shares"] = dc_resistance(geometry)
    reference_dc, reference["shares"] = dc_resistance(reference_geometry)
    report = []

    # mesh convergence and the silicon check
    rows = []
    for name, run, frequency in (("reference_coil", reference, 2.4e9), ("reference_coil", reference_fine, 2.4e9),
                                 ("reference_coil, first order, silicon merged", epi_merged, 2.4e9),
                                 ("reference_coil, first order, epi layer kept", epi_split, 2.4e9),
                                 ("ant_l", coil_coarse, FIT_FREQUENCY), ("ant_l", coil, FIT_FREQUENCY)):
        series, hot, _ = pi_network(run["y"])
        index = at(run, frequency)
        inductance, resistance, quality = one_port(series + run["via_resistance"], hot, run["f"])
        rows.append((name, run["order"], f"{run['conductor_size_um']:g}", run["tetrahedra"],
                     f"{frequency / 1e9:g}", f"{inductance[index] * 1e9:.4f}", f"{resistance[index]:.4f}",
                     f"{quality[index]:.2f}", f"{run['seconds']:.0f}", f"{run['peak_memory_gb']:.1f}"))
    report.append(table(rows, ("run", "order", "size um", "tets", "GHz", "L nH", "R ohm", "Q", "s", "GB")))

    # correction from the measured coil
    resistance_factor, inductance_factor = conductor_correction(reference)
    series, hot, _ = corrected(reference, resistance_factor)
    inductance, resistance, quality = one_port(series, hot, reference["f"])
    raw_l, raw_r, raw_q = one_port(pi_network(reference["y"])[0] + reference["via_resistance"],
                                   pi_network(reference["y"])[1], reference["f"])
    rows = []
    for index, frequency in enumerate(reference["f"]):
        rows.append((f"{frequency / 1e9:g}", f"{raw_l[index] * 1e9:.4f}", f"{raw_r[index]:.4f}", f"{raw_q[index]:.2f}",
                     f"{inductance[index] * 1e9:.4f}", f"{resistance[index]:.4f}", f"{quality[index]:.2f}",
                     f"{MEASURED_Q.get(frequency, math.nan):.1f}"))
    report.append(f"reference coil dc resistance {reference_dc:.4f} ohm, TopMetal1 share of the metal loss "
                  f"{reference['shares']['TopMetal1']:.3f}, thickness factor "
                  f"{thickness_factor(MEASURED['frequency'], reference['shares']):.4f} at 2.4 GHz, residual resistance "
                  f"factor {resistance_factor:.4f}, measured over solved inductance {inductance_factor:.4f} (not applied), "
                  f"vias {reference['via_resistance']:.4f} ohm")
    report.append(table(rows, ("GHz", "EM L", "EM R", "EM Q", "corrected L", "corrected R", "corrected Q",
                               "measured Q")))

    # ant_l, corrected, and its fit
    frequency = coil["f"]
    series, hot, cold = corrected(coil, resistance_factor)
    series_fit = fit_series(frequency, series, resistance_dc)
    hot_fit = fit_shunt(frequency, hot)
    cold_fit = fit_shunt(frequency, cold)
    if min(series_fit.min(), hot_fit.min(), cold_fit.min()) <= 0:
        raise FitError("an element came out non-positive")
    em_l, em_r, em_q = one_port(series, hot, frequency)
    fit_l, fit_r, fit_q = one_port(ladder(series_fit, frequency, resistance_dc), shunt(hot_fit, frequency), frequency)
    rows = []
    for index, value in enumerate(frequency):
        rows.append((f"{value / 1e9:g}", f"{em_l[index] * 1e9:.4f}", f"{fit_l[index] * 1e9:.4f}",
                     f"{100 * (fit_l[index] / em_l[index] - 1):+.2f}", f"{em_r[index]:.3f}", f"{fit_r[index]:.3f}",
                     f"{em_q[index]:.2f}", f"{fit_q[index]:.2f}", f"{100 * (fit_q[index] / em_q[index] - 1):+.2f}"))
    report.append(f"ant_l dc resistance {resistance_dc:.4f} ohm (vias {coil['via_resistance']:.4f} ohm), TopMetal1 "
                  f"share of the metal loss {coil['shares']['TopMetal1']:.3f}, thickness factor "
                  f"{thickness_factor(FIT_FREQUENCY, coil['shares']):.4f} at {FIT_FREQUENCY / 1e9:g} GHz")
    report.append(table(rows, ("GHz", "EM L nH", "fit L nH", "dL %", "EM R", "fit R", "EM Q", "fit Q", "dQ %")))

    index = at(coil, FIT_FREQUENCY)
    drawn = geometry["drawn"]
    fit = {"drawn": {"w": drawn["width"] * 1e-6, "s": round(drawn["space"], 3) * 1e-6,
                     "d": round(drawn["diameter"], 3) * 1e-6, "nr_r": drawn["turns"]},
           "series": series_fit, "hot": hot_fit, "cold": cold_fit, "resistance_dc": resistance_dc}
    for temperature in (27.0, 85.0):
        scale = 1 + TC_METAL * (temperature - 27.0)
        hot_t = [hot_fit[0], hot_fit[1] * (1 + TC_SILICON * (temperature - 27.0)), hot_fit[2]]
        warm = [series_fit[0], series_fit[1], series_fit[2] * scale, series_fit[3], series_fit[4] * scale,
                series_fit[5]]
        lt, rt, qt = one_port(ladder(warm, frequency, resistance_dc * scale), shunt(hot_t, frequency), frequency)
        report.append(f"fit at {FIT_FREQUENCY / 1e9:g} GHz, {temperature:g} C: L {lt[index] * 1e9:.4f} nH, "
                      f"R {rt[index]:.4f} ohm, Q {qt[index]:.2f}")

    pcell = coil["pcell"]
    if args.layout and Path(args.layout).exists():
        differ = pcell_mismatch(read_layout_pcell(args.layout), pcell)
        if differ:
            raise FitError(f"{args.layout} and {coil['gds']} differ in {', '.join(differ)}: rerun make em")
    header = [
        f"{SUBCKT}: EM-derived model of ant_l, generated by em/fit.py (make em), do not edit",
        f"run: {coil['path']}, EMerge {coil['emerge']}, order {coil['order']}, "
        f"{coil['conductor_size_um']:g} um at the conductors, from {coil['gds']} cell {coil['cell']}",
        f"{PCELL_PATTERN}: w={pcell['w']} s={pcell['s']} d={pcell['d']} nr_r={pcell['nr_r']}",
        f"correction: metal resistance x thickness factor x {resistance_factor:.4f}, from {reference['path']} "
        f"against the measured coil",
        f"fitted: f={FIT_FREQUENCY:g} l={fit_l[index]:.6g} r={fit_r[index]:.6g} q={fit_q[index]:.6g} "
        f"em_l={em_l[index]:.6g} em_q={em_q[index]:.6g}",
    ]
    write_model(args.model, fit, header)
    plot(args.plot, frequency, em_l, em_q, resistance_dc, series_fit, hot_fit, coil["path"])
    text = "\n\n".join(report)
    (runs / "fit.txt").write_text(text + "\n")
    print(text)


def plot(path, frequency, em_l, em_q, resistance_dc, series_fit, hot_fit, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    dense = np.linspace(0.1e9, 8.5e9, 400)
    fit_l, _, fit_q = one_port(ladder(series_fit, dense, resistance_dc), shunt(hot_fit, dense), dense)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(dense / 1e9, fit_l * 1e9, label=f"{SUBCKT}")
    top.plot(frequency / 1e9, em_l * 1e9, "o", label="EM, corrected")
    top.set_ylabel("L (nH)")
    top.legend()
    bottom.plot(dense / 1e9, fit_q)
    bottom.plot(frequency / 1e9, em_q, "o")
    bottom.set_ylabel("Q")
    bottom.set_xlabel("frequency (GHz), hot end driven, cold end and substrate grounded, 27 C")
    for axis in (top, bottom):
        axis.axvspan(2.4, 2.4835, color="0.85")
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"ant_l: {run} and its fit (make em)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    main()
