import os

# EMerge sets four threads of its own when these are unset
os.environ["MKL_NUM_THREADS"] = "2"
os.environ["NUMBA_NUM_THREADS"] = "2"
os.environ["OMP_NUM_THREADS"] = "2"

import argparse
import json
import platform
import resource
import sys
import threading
import time
from pathlib import Path

import emerge as em
import emerge._emerge.mesh3d as mesh3d
import numpy as np
import psutil

UM = 1e-6

# stack, heights from the top of the silicon (the kit's typical interconnect file and its EM
# cross-section for metals and oxides, the silicon of the kit's openEMS inductor example)
SUBSTRATE = {"thickness": 280.0, "sigma": 2.0, "er": 11.9}
EPI = {"thickness": 3.75, "sigma": 5.0, "er": 11.9}
METALS = {
    "TopMetal1": {"bottom": 6.43, "thickness": 2.0, "sheet": 0.018},
    "TopMetal2": {"bottom": 11.23, "thickness": 3.0, "sheet": 0.011},
}
TOPVIA2 = {"bottom": 8.43, "thickness": 2.8, "per_cut": 1.1}
# the 0.4 um nitride on top is left out, because a layer that thin across the whole domain
# fills it with small tetrahedra, and it lies above every conductor
OXIDE = {"top": 15.73, "er": 4.1}

# domain around the coil
MARGIN = 150.0
AIR_ABOVE = 300.0
GROUND_DEPTH = 30.0
GROUND_OVERHANG = 20.0

EPI_SIZE = 10.0
GROWTH = 3.0
MEMORY_LIMIT_GB = 13.5


class EdgeLookup:
    """Sorted-key stand-in for the node-by-node edge table that emerge's mesh3d builds."""

    def __init__(self, size, fill):
        self.size = size
        self.fill = fill
        self.pending = []
        self.keys = None
        self.values = None

    def __setitem__(self, index, values):
        rows, columns = index
        keys = np.asarray(rows, dtype=np.int64) * self.size + np.asarray(columns, dtype=np.int64)
        self.pending.append((keys, np.broadcast_to(np.asarray(values, dtype=np.int64), keys.shape)))
        self.keys = None

    def __getitem__(self, index):
        if self.keys is None:
            keys = np.concatenate([keys for keys, _ in self.pending])[::-1]
            values = np.concatenate([values for _, values in self.pending])[::-1]
            self.keys, first = np.unique(keys, return_index=True)
            self.values = values[first]
        rows, columns = index
        keys = np.asarray(rows, dtype=np.int64) * self.size + np.asarray(columns, dtype=np.int64)
        found = np.clip(np.searchsorted(self.keys, keys), 0, len(self.keys) - 1)
        return np.where(self.keys[found] == keys, self.values[found], self.fill)


class NumpyForMesh:
    def __getattr__(self, name):
        return getattr(np, name)

    def full(self, shape, fill_value, dtype=None, **options):
        if isinstance(shape, tuple) and len(shape) == 2 and shape[0] == shape[1] and shape[0] > 10000:
            return EdgeLookup(shape[0], fill_value)
        return np.full(shape, fill_value, dtype=dtype, **options)


# mesh3d allocates a dense int32 table of nodes by nodes (99 GB at 160k nodes) only to look
# up edges, so it gets a sorted-key table instead
mesh3d.np = NumpyForMesh()


def sigma(metal):
    return 1.0 / (metal["sheet"] * metal["thickness"] * UM)


def watch_memory():
    # the machine is shared, so a run that outgrows its share is stopped rather than swapped or killed
    process = psutil.Process()
    while True:
        used = process.memory_info().rss / 1024**3
        if used > MEMORY_LIMIT_GB:
            print(f"stopped: {used:.1f} GB resident, over the {MEMORY_LIMIT_GB} GB limit", file=sys.stderr, flush=True)
            os._exit(3)
        time.sleep(0.5)


def peak_memory_gb():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024**2


def prism(points, bottom, thickness, material, name):
    xs = [x * UM for x, _ in points]
    ys = [y * UM for _, y in points]
    polygon = em.geo.XYPolygon(xs, ys, resolution=1e-9)
    body = polygon.extrude(thickness * UM, cs=em.GCS.displace(0, 0, bottom * UM), name=name)
    body.set_material(material)
    body.prio_up()
    return body


def build(model, geometry, conductor_size, split_epi):
    xs = [x for layer in geometry["layers"].values() for polygon in layer for x, _ in polygon]
    ys = [y for layer in geometry["layers"].values() for polygon in layer for _, y in polygon]
    x0, x1 = min(xs) - MARGIN, max(xs) + MARGIN
    y0, y1 = min(ys) - MARGIN, max(ys) + MARGIN
    width, depth = (x1 - x0) * UM, (y1 - y0) * UM

    # silicon and dielectrics
    silicon = em.Material(er=SUBSTRATE["er"], cond=SUBSTRATE["sigma"], name="substrate")
    epi = em.Material(er=EPI["er"], cond=EPI["sigma"], name="epi")
    oxide = em.Material(er=OXIDE["er"], name="oxide")
    z_sub = -(SUBSTRATE["thickness"] + EPI["thickness"])
    # The epitaxial layer carries 3% of the silicon's sheet conductance, but meshed at its own
    # thickness it doubles the tetrahedra and the second-order solve no longer fits in memory.
    # By default it is merged into the substrate, and --split-epi keeps it for a first-order check.
    if split_epi:
        substrate_box = em.geo.Box(width, depth, SUBSTRATE["thickness"] * UM, (x0 * UM, y0 * UM, z_sub * UM),
                                   name="substrate").set_material(silicon)
        epi_box = em.geo.Box(width, depth, EPI["thickness"] * UM, (x0 * UM, y0 * UM, -EPI["thickness"] * UM),
                             name="epi").set_material(epi)
        epi_box.max_meshsize = EPI_SIZE * UM
    else:
        substrate_box = em.geo.Box(width, depth, -z_sub * UM, (x0 * UM, y0 * UM, z_sub * UM),
                                   name="substrate").set_material(silicon)
    oxide_box = em.geo.Box(width, depth, OXIDE["top"] * UM, (x0 * UM, y0 * UM, 0), name="oxide").set_material(oxide)
    z_air = OXIDE["top"]
    air_box = em.geo.Box(width, depth, AIR_ABOVE * UM, (x0 * UM, y0 * UM, z_air * UM), name="air")

    # conductors, each volume a surface-impedance boundary
    conductors = []
    for name, metal in METALS.items():
        material = em.Material(cond=sigma(metal), name=name)
        for index, points in enumerate(geometry["layers"][name]):
            conductors.append(prism(points, metal["bottom"], metal["thickness"], material, f"{name}_{index}"))
    via_material = em.Material(cond=sigma(METALS["TopMetal1"]), name="TopVia2")
    for index, block in enumerate(geometry["vias"]):
        conductors.append(prism(block["points"], TOPVIA2["bottom"], TOPVIA2["thickness"], via_material,
                                f"TopVia2_{index}"))

    # probe ground on the silicon beyond the feed ends, and one lumped port from each feed end down to it
    ports = geometry["ports"]
    outward = {tuple(port["outward"]) for port in ports}
    if len(outward) != 1:
        raise SystemExit("the ports must leave the coil on one side")
    (ox, oy), = outward
    ends = np.array([point for port in ports for point in port["edge"]])
    if oy != 0:
        edge = ends[:, 1].max() if oy > 0 else ends[:, 1].min()
        left, right = ends[:, 0].min() - GROUND_OVERHANG, ends[:, 0].max() + GROUND_OVERHANG
        start = edge if oy > 0 else edge - GROUND_DEPTH
        ground = em.geo.XYPlate((right - left) * UM, GROUND_DEPTH * UM, (left * UM, start * UM, 0), name="ground")
    else:
        edge = ends[:, 0].max() if ox > 0 else ends[:, 0].min()
        low, high = ends[:, 1].min() - GROUND_OVERHANG, ends[:, 1].max() + GROUND_OVERHANG
        start = edge if ox > 0 else edge - GROUND_DEPTH
        ground = em.geo.XYPlate(GROUND_DEPTH * UM, (high - low) * UM, (start * UM, low * UM, 0), name="ground")
    ground.set_material(em.lib.PEC)

    # a port plate that stops short of the strip floats, and the solve still runs
    axis = 1 if oy != 0 else 0
    for port in ports:
        short = [point[axis] for point in port["edge"] if abs(point[axis] - edge) > 1e-6]
        if short:
            raise SystemExit(f"port {port['name']} ends at {short[0]:g} um, off the ground strip's edge at "
                             f"{edge:g} um: the ports must end on one plane")

    height = METALS["TopMetal1"]["bottom"]
    plates = []
    for port in ports:
        (xa, ya), (xb, yb) = port["edge"]
        plates.append(em.geo.Plate((xa * UM, ya * UM, 0), ((xb - xa) * UM, (yb - ya) * UM, 0), (0, 0, height * UM),
                                   name=f"port_{port['name']}"))

    # mesh sizes: fine at every conductor surface, coarse in the silicon and the air
    oxide_box.max_meshsize = 4 * conductor_size * UM
    substrate_box.max_meshsize = 80 * UM
    air_box.max_meshsize = 80 * UM

    model.commit_geometry()
    for body in conductors:
        model.mesher.set_boundary_size(body, conductor_size * UM, growth_rate=GROWTH, max_size=80 * UM)

    boundaries = []
    for number, (port, plate) in enumerate(zip(ports, plates), start=1):
        (xa, ya), (xb, yb) = port["edge"]
        boundaries.append(model.mw.bc.LumpedPort(plate, number, width=np.hypot(xb - xa, yb - ya) * UM,
                                           height=height * UM, direction=em.ZAX, Z0=50))
    return boundaries


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("geometry")
    parser.add_argument("output")
    parser.add_argument("--size", type=float, required=True, help="element size at the conductors, um")
    parser.add_argument("--order", type=int, choices=(1, 2), default=2)
    parser.add_argument("--split-epi", action="store_true")
    parser.add_argument("--frequencies", required=True, help="GHz, comma separated")
    args = parser.parse_args()

    geometry = json.loads(Path(args.geometry).read_text())
    frequencies = [float(value) * 1e9 for value in args.frequencies.split(",")]
    started = time.time()
    threading.Thread(target=watch_memory, daemon=True).start()

    # S-parameters stay as solved: capping them would clip the small loss that sets Q
    model = em.Simulation(f"{geometry['cell']}_{args.size:g}", loglevel="WARNING")
    model.settings.mw_cap_sp_single = False
    model.settings.mw_cap_sp_col = False
    model.settings.size_check = False
    model.mw.set_frequency(frequencies)
    model.mw.set_basis_space(args.order)

    build(model, geometry, args.size, args.split_epi)
    model.generate_mesh()
    meshed = time.time()
    tets = int(model.mesh.n_tets)
    print(f"{geometry['cell']} {args.size:g} um: {tets} tetrahedra, meshed in {meshed - started:.0f} s", flush=True)

    data = model.mw.run_sweep(frequency_groups=1)
    grid = data.scalar.grid
    solved_frequencies = np.asarray(grid.freq)
    order = np.argsort(solved_frequencies)
    sparams = np.zeros((len(order), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            sparams[:, i, j] = np.asarray(grid.S(i + 1, j + 1))[order]

    result = {
        "cell": geometry["cell"], "geometry": args.geometry, "gds": geometry["gds"],
        "pcell": geometry["pcell"], "drawn": geometry["drawn"],
        "vias": [block["cuts"] for block in geometry["vias"]], "via_resistance_per_cut": TOPVIA2["per_cut"],
        "order": args.order, "conductor_size_um": args.size, "split_epi": args.split_epi, "tetrahedra": tets,
        "z0": 50.0, "frequency": solved_frequencies[order].tolist(),
        "s_real": sparams.real.tolist(), "s_imag": sparams.imag.tolist(),
        "mesh_seconds": round(meshed - started, 1), "seconds": round(time.time() - started, 1),
        "peak_memory_gb": round(peak_memory_gb(), 2), "emerge": em.__version__, "host_cpus": os.cpu_count(),
        "threads": 2, "python": platform.python_version(),
    }
    Path(args.output).write_text(json.dumps(result, indent=1))
    print(f"{geometry['cell']} {args.size:g} um: {result['seconds']:.0f} s, peak {result['peak_memory_gb']:.1f} GB", flush=True)


if __name__ == "__main__":
    main()
