"""gm/ID and inverter-delay tables of the SKY130 devices, built with ngspice at every corner."""

import argparse
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "sarcap.limits.toml"
DEFAULT_DIR = ROOT / "build" / "tables"

DEVICES = {
    "nfet_01v8": (0.15, 0.18),
    "nfet_01v8_lvt": (0.15, 0.18),
    "pfet_01v8": (0.15, 0.18),
    "pfet_01v8_lvt": (0.35,),
}

# Characterised as one finger of this width, then divided by it
WIDTH = 5.0

VGS_STEPS = 180
VDS_STEPS = 36
VDS_LINEAR = 0.05

# Inverter delay grid
INVERTER_NMOS = ("nfet_01v8", 0.15)
INVERTER_PMOS = ("pfet_01v8", 0.18)
INVERTER_WN = (0.5, 1.0, 2.0, 4.0)
INVERTER_RATIO = (2.0, 3.0)
INVERTER_FANOUT = (1, 2, 4, 8)
INVERTER_FINGER = 2.0

QUANTITIES = ("id", "gm", "gds", "cgg", "vth")
PER_WIDTH = ("id", "gm", "gds", "cgg")


def library_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"the kit's combined library is not at {path} (check PDK_ROOT)")
    return path


def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = {
            "process": entry["process"],
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
        }
    if not corners:
        raise ValueError(f"{path} lists no corners")
    return corners


def junction(width, fingers):
    """Drain or source area and perimeter in the kit's convention (um^2, um)."""
    shared = (fingers + 1) // 2
    area = shared * width / fingers * 0.29
    perimeter = 2 * shared * (width / fingers + 0.29)
    return area, perimeter


def mosfet(name, drain, gate, source, bulk, device, width, length, fingers=1, copies=1):
    area, perimeter = junction(width, fingers)
    line = (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} "
            f"w={width:g} l={length:g} nf={fingers} "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
    if copies > 1:
        line += f" m={copies}"
    return line


def key(device, length):
    return f"{device}_l{round(length * 1000):d}"


def spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def run_ngspice(folder, deck_text, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}), see {name}.log")
    return time.monotonic() - started


def read_columns(path, count):
    """wrdata output: a scale column before every vector. Returns the scale and the vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path} has {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# MOSFET sweeps

def mos_deck(corner, setup):
    vdd = setup["vdd"]
    lines = [f"* sarcap device tables, corner {corner}",
             f".lib {library_path()} {setup['process']}",
             f".temp {setup['temp']:g}",
             "vg g 0 0",
             "vd d 0 0",
             "* PMOS terminals mirror the NMOS ones below ground",
             "eg gn 0 g 0 -1",
             "ed dn 0 d 0 -1"]
    probes = []
    for device, lengths in DEVICES.items():
        for length in lengths:
            name = "x" + key(device, length)
            if device.startswith("n"):
                lines.append(mosfet(name, "d", "g", "0", "0", device, WIDTH, length))
            else:
                lines.append(mosfet(name, "dn", "gn", "0", "0", device, WIDTH, length))
            probes += [f"@m.{name}.msky130_fd_pr__{device}[{quantity}]" for quantity in QUANTITIES]
    vgs_step = vdd / VGS_STEPS
    vds_step = vdd / VDS_STEPS
    lines += [".control",
              "save " + " ".join(probes),
              f"dc vg 0 {vdd + vgs_step / 2:.6g} {vgs_step:.6g} vd 0 {vdd + vds_step / 2:.6g} {vds_step:.6g}",
              "wrdata grid.txt " + " ".join(probes),
              f"alter vd dc={VDS_LINEAR}",
              f"dc vg 0 {vdd + vgs_step / 2:.6g} {vgs_step:.6g}",
              "wrdata linear.txt " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", probes


def crossing(x, y, level):
    """First x where y, increasing with x, reaches level; NaN if it never does."""
    above = np.nonzero(y >= level)[0]
    if len(above) == 0 or above[0] == 0:
        return float("nan")
    upper = above[0]
    lower = upper - 1
    return float(x[lower] + (level - y[lower]) * (x[upper] - x[lower]) / (y[upper] - y[lower]))


def build_mos(corner, setup, folder):
    vdd = setup["vdd"]
    text, probes = mos_deck(corner, setup)
    seconds = run_ngspice(folder, text, "mos")
    count = len(probes)
    vgs_points = VGS_STEPS + 1
    vds_points = VDS_STEPS + 1
    scale, grid = read_columns(folder / "grid.txt", count)
    if len(scale) != vgs_points * vds_points:
        raise ValueError(f"corner {corner}: {len(scale)} sweep points, expected {vgs_points * vds_points}")
    _, linear = read_columns(folder / "linear.txt", count)
    vgs = scale[:vgs_points].copy()
    vds = np.linspace(0, vdd, vds_points)

    tables = {}
    index = 0
    for device, lengths in DEVICES.items():
        for length in lengths:
            arrays = {}
            line = {}
            for quantity in QUANTITIES:
                values = np.abs(grid[index].reshape(vds_points, vgs_points))
                lin = np.abs(linear[index])
                if quantity in PER_WIDTH:
                    values = values / WIDTH
                    lin = lin / WIDTH
                arrays[quantity] = values
                line[quantity] = lin
                index += 1
            threshold_current = 100e-9 / length
            figures = {
                "isat": float(arrays["id"][-1, -1]),
                "ron": float(VDS_LINEAR / line["id"][-1]),
                "ioff": float(arrays["id"][-1, 0]),
                "vth_lin": crossing(vgs, line["id"], threshold_current),
                "vth_sat": crossing(vgs, arrays["id"][-1], threshold_current),
            }
            tables[key(device, length)] = {
                "device": device, "length": length, "corner": corner, "vdd": vdd,
                "vgs": vgs, "vds": vds, "arrays": arrays,
                "linear": line, "figures": figures,
            }
    return tables, seconds


# Inverter delays

def inverter_cases():
    cases = []
    for wn in INVERTER_WN:
        for ratio in INVERTER_RATIO:
            for fanout in INVERTER_FANOUT:
                cases.append({"wn": wn, "wp": wn * ratio, "fanout": fanout})
    return cases


def fingers(width):
    return max(1, math.ceil(width / INVERTER_FINGER - 1e-9))


def inverter(prefix, input_node, output_node, wn, wp, copies=1):
    nmos, nlen = INVERTER_NMOS
    pmos, plen = INVERTER_PMOS
    return [mosfet(f"xn{prefix}", output_node, input_node, "0", "0", nmos, wn, nlen, fingers(wn), copies),
            mosfet(f"xp{prefix}", output_node, input_node, "vdd", "vdd", pmos, wp, plen, fingers(wp), copies)]


PERIOD = 2e-9
EDGE = 50e-12
START = 0.2e-9


def inverter_deck(corner, setup):
    vdd = setup["vdd"]
    lines = [f"* sarcap inverter delays, corner {corner}",
             f".lib {library_path()} {setup['process']}",
             f".temp {setup['temp']:g}",
             f"vsupply vdd 0 {vdd:g}",
             f"vin in 0 pulse(0 {vdd:g} {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})"]
    probes = []
    for number, case in enumerate(inverter_cases()):
        wn, wp, fanout = case["wn"], case["wp"], case["fanout"]
        # Shaping stage sees the same load as the stage under test
        lines += inverter(f"s{number}", "in", f"a{number}", wn, wp)
        if fanout > 1:
            lines += inverter(f"d{number}", f"a{number}", f"z{number}", wn, wp, fanout - 1)
        lines.append(f"vi{number} a{number} b{number} 0")
        lines += inverter(f"t{number}", f"b{number}", f"y{number}", wn, wp)
        lines += inverter(f"l{number}", f"y{number}", f"w{number}", wn, wp, fanout)
        probes += [f"v(a{number})", f"v(y{number})", f"i(vi{number})"]
    stop = START + 1.5 * PERIOD
    lines += [".control",
              "save " + " ".join(probes),
              f"tran 1p {stop:g} 0 2p",
              "wrdata inverter.txt " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", probes


def edge_times(time_axis, signal, vdd, rising):
    """50% crossing and 20-80% transition time of the first edge in one direction."""
    values = signal if rising else vdd - signal
    start = int(np.argmin(values))
    tail_time = time_axis[start:]
    tail = values[start:]
    middle = crossing(tail_time, tail, 0.5 * vdd)
    transition = crossing(tail_time, tail, 0.8 * vdd) - crossing(tail_time, tail, 0.2 * vdd)
    return middle, transition


def build_inverter(corner, setup, folder):
    vdd = setup["vdd"]
    text, probes = inverter_deck(corner, setup)
    seconds = run_ngspice(folder, text, "inverter")
    time_axis, vectors = read_columns(folder / "inverter.txt", len(probes))
    rows = []
    for number, case in enumerate(inverter_cases()):
        node_in, node_out, current = vectors[3 * number: 3 * number + 3]
        # Node a is the inverted stimulus: it falls in the first half period and rises in the second
        first = time_axis < START + PERIOD / 2
        second = (time_axis >= START + PERIOD / 2) & (time_axis < START + PERIOD)
        in_fall, _ = edge_times(time_axis[first], node_in[first], vdd, False)
        out_rise, rise = edge_times(time_axis[first], node_out[first], vdd, True)
        in_rise, _ = edge_times(time_axis[second], node_in[second], vdd, True)
        out_fall, fall = edge_times(time_axis[second], node_out[second], vdd, False)
        # Gate charge over the rising input, Miller charge included
        charge = np.trapezoid(current[second], time_axis[second])
        rows.append({**case,
                     "tphl": out_fall - in_rise, "tplh": out_rise - in_fall,
                     "tp": 0.5 * (out_fall - in_rise + out_rise - in_fall),
                     "tfall": fall, "trise": rise,
                     "cin": abs(charge) / vdd})
    return {"corner": corner, "vdd": vdd, "nmos": list(INVERTER_NMOS), "pmos": list(INVERTER_PMOS),
            "rows": rows}, seconds


# Storage

def save_mos(out, corner, tables):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    for name, table in tables.items():
        payload = {f"grid_{quantity}": values for quantity, values in table["arrays"].items()}
        payload.update({f"linear_{quantity}": values for quantity, values in table["linear"].items()})
        np.savez(folder / f"{name}.npz", vgs=table["vgs"], vds=table["vds"],
                 meta=json.dumps({key_: table[key_] for key_ in ("device", "length", "corner", "vdd", "figures")}),
                 **payload)


def build_corner(corner, setup, out, work):
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    tables, mos_seconds = build_mos(corner, setup, folder)
    save_mos(out, corner, tables)
    return corner, tables, mos_seconds


def build_corner_inverter(corner, setup, out, work):
    folder = work / f"{corner}_inverter"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    result, seconds = build_inverter(corner, setup, folder)
    (out / corner).mkdir(parents=True, exist_ok=True)
    (out / corner / "inverter.json").write_text(json.dumps(result, indent=1))
    return corner, result, seconds


def summary_text(corners, mos, inverters):
    lines = ["Device figures per um of width (W = %g um, one finger)" % WIDTH, ""]
    lines.append(f"{'corner':8} {'device':14} {'L':>5} {'Isat uA':>9} {'Ron kohm':>9} "
                 f"{'Ioff pA':>11} {'Vth lin':>8} {'Vth sat':>8} {'Cgg fF':>7}")
    for corner in corners:
        for name, table in mos[corner].items():
            figures = table["figures"]
            cgg = table["arrays"]["cgg"][-1, -1]
            lines.append(f"{corner:8} {table['device']:14} {table['length']:5.2f} "
                         f"{figures['isat'] * 1e6:9.1f} {figures['ron'] / 1e3:9.3f} "
                         f"{figures['ioff'] * 1e12:11.4g} {figures['vth_lin']:8.3f} "
                         f"{figures['vth_sat']:8.3f} {cgg * 1e15:7.3f}")
    lines += ["", "Inverter delays (nfet_01v8 L 0.15, pfet_01v8 L 0.18), delays in ps, Cin in fF", ""]
    lines.append(f"{'corner':8} {'Wn':>5} {'Wp':>5} {'FO':>3} {'tphl':>7} {'tplh':>7} "
                 f"{'tfall':>7} {'trise':>7} {'Cin':>6}")
    for corner in corners:
        for row in inverters[corner]["rows"]:
            lines.append(f"{corner:8} {row['wn']:5.2f} {row['wp']:5.2f} {row['fanout']:3d} "
                         f"{row['tphl'] * 1e12:7.1f} {row['tplh'] * 1e12:7.1f} "
                         f"{row['tfall'] * 1e12:7.1f} {row['trise'] * 1e12:7.1f} {row['cin'] * 1e15:6.2f}")
    return "\n".join(lines) + "\n"


def build(out=DEFAULT_DIR, jobs=2, only=None):
    out = Path(out)
    corners = read_corners()
    if only:
        missing = [name for name in only if name not in corners]
        if missing:
            raise ValueError(f"unknown corner {', '.join(missing)} (known: {', '.join(corners)})")
        corners = {name: corners[name] for name in only}
    out.mkdir(parents=True, exist_ok=True)
    work = out / "work"
    work.mkdir(exist_ok=True)
    mos, inverters = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        mos_jobs = [pool.submit(build_corner, name, setup, out, work) for name, setup in corners.items()]
        inverter_jobs = [pool.submit(build_corner_inverter, name, setup, out, work)
                         for name, setup in corners.items()]
        for job in mos_jobs:
            corner, tables, seconds = job.result()
            mos[corner] = tables
            print(f"{corner}: device sweeps in {seconds:.0f} s", flush=True)
        for job in inverter_jobs:
            corner, result, seconds = job.result()
            inverters[corner] = result
            print(f"{corner}: inverter delays in {seconds:.0f} s", flush=True)
    (out / "summary.txt").write_text(summary_text(corners, mos, inverters))
    return out


# Reading back

@dataclass
class MosTable:
    """One device at one length and corner. Currents, gm, gds and Cgg are per um of width.
    Grids are indexed [vds, vgs]; PMOS voltages and currents are magnitudes."""
    device: str
    length: float
    corner: str
    vdd: float
    vgs: np.ndarray
    vds: np.ndarray
    grid: dict
    linear: dict
    figures: dict = field(default_factory=dict)

    @property
    def isat(self):
        return self.figures["isat"]

    @property
    def ron(self):
        return self.figures["ron"]

    @property
    def ioff(self):
        return self.figures["ioff"]

    def at(self, quantity, vgs, vds):
        """Bilinear interpolation of one grid quantity, or gm_id and gm_gds."""
        if quantity == "gm_id":
            return self.at("gm", vgs, vds) / self.at("id", vgs, vds)
        if quantity == "gm_gds":
            return self.at("gm", vgs, vds) / self.at("gds", vgs, vds)
        values = self.grid[quantity]
        rows = np.array([np.interp(vgs, self.vgs, row) for row in values])
        return float(np.interp(vds, self.vds, rows))

    def gm_id(self, vds):
        """gm/ID against VGS at one VDS, with VGS."""
        ids = np.array([np.interp(vds, self.vds, column) for column in self.grid["id"].T])
        gms = np.array([np.interp(vds, self.vds, column) for column in self.grid["gm"].T])
        with np.errstate(divide="ignore", invalid="ignore"):
            return self.vgs, gms / ids

    def lookup(self, quantity, gm_id, vds):
        """A quantity at the VGS that gives this gm/ID at this VDS (strong side of the curve)."""
        vgs, ratio = self.gm_id(vds)
        usable = np.isfinite(ratio) & (self.vgs > 0.1)
        order = np.argsort(ratio[usable])
        target = float(np.interp(gm_id, ratio[usable][order], vgs[usable][order]))
        if quantity == "vgs":
            return target
        return self.at(quantity, target, vds)


def tables_dir(folder=None):
    if folder is not None:
        return Path(folder)
    return Path(os.environ.get("SARCAP_TABLES", DEFAULT_DIR))


def load(device, corner="tt", length=None, folder=None):
    """One device table, for example load("nfet_01v8", "tt", 0.15)."""
    device = device.removeprefix("sky130_fd_pr__")
    if device not in DEVICES:
        raise KeyError(f"no table for {device} (tables exist for {', '.join(DEVICES)})")
    if length is None:
        length = DEVICES[device][0]
    path = tables_dir(folder) / corner / f"{key(device, length)}.npz"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run 'make tables' first")
    with np.load(path) as data:
        meta = json.loads(str(data["meta"]))
        grid = {quantity: data[f"grid_{quantity}"] for quantity in QUANTITIES}
        linear = {quantity: data[f"linear_{quantity}"] for quantity in QUANTITIES}
        return MosTable(device=meta["device"], length=meta["length"], corner=meta["corner"],
                        vdd=meta["vdd"], vgs=data["vgs"], vds=data["vds"], grid=grid,
                        linear=linear, figures=meta["figures"])


def load_inverter(corner="tt", folder=None):
    """Inverter delay rows (wn, wp, fanout, tphl, tplh, tp, tfall, trise, cin), in SI units."""
    path = tables_dir(folder) / corner / "inverter.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run 'make tables' first")
    return json.loads(path.read_text())["rows"]


def inverter_delay(wn, fanout, ratio=2.0, corner="tt", folder=None):
    """Mean delay of one tabulated inverter size, ratio and fan-out."""
    for row in load_inverter(corner, folder):
        if (math.isclose(row["wn"], wn) and math.isclose(row["wp"], wn * ratio)
                and row["fanout"] == fanout):
            return row["tp"]
    raise KeyError(f"no inverter row for wn={wn} ratio={ratio} fanout={fanout} at {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the device and inverter tables.")
    parser.add_argument("--out", default=str(DEFAULT_DIR))
    parser.add_argument("--jobs", "-j", type=int, default=2)
    parser.add_argument("--corner", action="append", help="build only this corner (repeatable)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        out = build(arguments.out, arguments.jobs, arguments.corner)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables written to {out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
