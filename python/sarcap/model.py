"""Parameters of the real-number model, its run in Icarus, and the figures read from it."""

from pathlib import Path
import math
import os
import re
import subprocess

import numpy as np

from sarcap import blocks, ladder

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "sarcap_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
NETWORK = ROOT / "benches" / "network.spice"

UNARY = 15
PLATES = 20
TERMS = ("unit", "coupling", "held", "network")
CODES = 256
FC = 915e6
LOAD = 50.0

# signoff's capacitor corners against the ladder's MIM corners
CAP_CORNERS = {"typ": "nominal", "nominal": "nominal", "high": "high", "low": "low"}

# segment plates: b0 to b3 on n0, n1, n2 and rf, the termination (dummy cell) on n0
SHUNTS = {"p15": "n0", "p16": "n1", "p17": "n2", "p18": "rf"}
TERMINATION = ("p19", "n0")
SERIES = [("n0", "n1"), ("n1", "n2"), ("n2", "rf")]


class ModelError(RuntimeError):
    pass


def _value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ModelError(f"unreadable value {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise ModelError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale[suffix]


def core_capacitances(text, cap_corner="typ"):
    """Capacitances between the core's nets, in farads, keyed by the sorted pair of nets.

    Reads the core's subcircuit from a netlist (its schematic or its extraction): every
    cap_mim_m3_1 at the capacitor corner, every plain capacitor, and the end capacitance of
    each series-node resistor's model to vss. The array's own nets lose their prefix
    (xarray_n0 is n0). Returns (capacitances, resistor lengths by net).
    """
    corner = CAP_CORNERS[cap_corner]
    lines = text.splitlines()
    inside, found = False, False
    capacitances, resistors = {}, {}

    def add(a, b, value):
        if a != b:
            key = tuple(sorted((a, b)))
            capacitances[key] = capacitances.get(key, 0.0) + value

    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "core"
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("+"):
            continue
        if len(words) < 4:
            raise ModelError(f"unreadable core line {line.strip()!r}")
        nets = [re.sub(r"^xarray[_/.]", "", word) for word in words[1:3]]
        model = [word for word in words if "=" not in word][-1]
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            if model.endswith("cap_mim_m3_1"):
                add(*nets, ladder.mim(float(values["w"]), float(values["l"]), corner))
            elif model.endswith("res_high_po_0p35"):
                resistors[nets[0]] = float(values["l"])
                add(nets[0], "vss", ladder.resistor_end(float(values["l"]), corner))
            elif words[0][0].lower() == "c":
                add(*nets, _value(words[3]))
        except (KeyError, ValueError) as error:
            raise ModelError(f"unreadable core line {line.strip()!r}") from error
    if not found:
        raise ModelError("the netlist holds no core subcircuit")
    return capacitances, resistors


def array_parameters(text, cap_corner="typ"):
    """The model's array: unary units, segment shunts, termination, series capacitors,
    series-node and top-plate parasitics, and each plate's own parasitics.

    A plate's capacitance to its own node (the MIMs and their wiring alongside) is the unit's.
    Everything else on a series node or on rf is taken as a capacitance to ground, and
    everything else on a plate as the plate's own load (cplate), of which cpp[20 k + j] goes
    from plate k to plate j.
    """
    capacitances, resistors = core_capacitances(text, cap_corner)
    missing = [net for net in ("n0", "n1", "n2") if net not in resistors]
    if missing:
        raise ModelError(f"no series-node resistor on {', '.join(missing)}")

    def between(a, b):
        return capacitances.get(tuple(sorted((a, b))), 0.0)

    def on(net):
        return {pair: value for pair, value in capacitances.items() if net in pair}

    own = {f"p{k}": "rf" for k in range(UNARY)}
    own.update(SHUNTS)
    own[TERMINATION[0]] = TERMINATION[1]
    parameters = {
        "cu": [between(f"p{k}", "rf") for k in range(UNARY)],
        "cb": [between(plate, node) for plate, node in SHUNTS.items()],
        "ct": between(*TERMINATION),
        "cs": [between(a, b) for a, b in SERIES],
    }
    for name in ("cu", "cb", "cs"):
        if min(parameters[name]) <= 0:
            raise ModelError(f"the core has no {name} capacitor on one of its nets")
    if parameters["ct"] <= 0:
        raise ModelError("the core has no termination capacitor")

    ladder_pairs = {tuple(sorted(pair)) for pair in SERIES}
    ladder_pairs |= {tuple(sorted(item)) for item in own.items()}
    parameters["cn"] = [sum(value for pair, value in on(node).items() if pair not in ladder_pairs)
                        for node in ("n0", "n1", "n2")]
    parameters["ctop"] = sum(value for pair, value in on("rf").items() if pair not in ladder_pairs)
    parameters["cplate"] = [sum(value for pair, value in on(f"p{k}").items() if pair not in ladder_pairs)
                            for k in range(PLATES)]
    parameters["cpp"] = [between(f"p{k}", f"p{j}") if j != k else 0.0
                         for k in range(PLATES) for j in range(PLATES)]
    return parameters


def network_parameters(path=NETWORK):
    """Ls, Lm, Cm and Q of the bench's output network."""
    text = Path(path).read_text()
    found = {
        "ls": re.search(r"^\.subckt\s+network\b.*\bls=(\S+)", text, re.M),
        "lm": re.search(r"^lmat\s+\S+\s+\S+\s+(\S+)", text, re.M),
        "cm": re.search(r"^cmat\s+\S+\s+\S+\s+(\S+)", text, re.M),
        "q": re.search(r"^\.param\b.*\bq=(\S+)", text, re.M),
    }
    missing = [name for name, match in found.items() if match is None]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)} in the network")
    return {name: _value(match.group(1)) for name, match in found.items()}


def block_parameters(blocks):
    """The model's plate, final and clock-path parameters from the block runs."""
    return {
        "rn": blocks["r_on_n"],
        "rp": blocks["r_on_p"],
        "cnode": blocks["c_node"],
        "duty0": blocks["duty"],
        "rise_edge": blocks["rise_edge_s"],
        "fall_edge": blocks["fall_edge_s"],
        "trunk": blocks["trunk_delay_s"],
        "pclock": blocks["p_clock_w"],
        "pclock_full": blocks["p_clock_loaded_w"],
        "pcell": blocks["p_cell_w"],
    }


def write_parameters(path, parameters):
    """One 'name index value' line a value, as the model reads them."""
    lines = []
    for name, value in parameters.items():
        values = value if isinstance(value, (list, tuple)) else [value]
        for index, item in enumerate(values):
            if not math.isfinite(item):
                raise ModelError(f"parameter {name} is {item}")
            lines.append(f"{name} {index} {item:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(parameters, workdir, testbench=TESTBENCH, plusargs=()):
    """Compile the model with a testbench in Icarus, run it, and return what it printed."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    write_parameters(workdir / "model.params", parameters)
    binary = workdir / "model.vvp"
    env = dict(os.environ, TMPDIR="/tmp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(testbench)],
                              capture_output=True, text=True, env=env)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+params={workdir / 'model.params'}", *plusargs],
                         capture_output=True, text=True, cwd=workdir, env=env)
    (workdir / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"FATAL|ERROR", ran.stdout + ran.stderr):
        raise ModelError(f"the model run failed:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def plate0_table(output):
    """Phase of plate 0's fundamental in degrees at codes 0 to 255, as the model bench printed it."""
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["plate0"]:
            if len(words) != 3:
                raise ModelError(f"unreadable model line {line!r}")
            rows[int(words[1])] = float(words[2])
    if sorted(rows) != list(range(CODES)):
        raise ModelError(f"the model printed plate 0 at {len(rows)} of {CODES} codes")
    return np.array([rows[code] for code in range(CODES)])


def top_capacitance(output):
    """The array's capacitance at rf, as the model bench printed it."""
    found = re.findall(r"^capacitance (\S+)$", output, re.M)
    if len(found) != 1:
        raise ModelError("the model bench printed no capacitance")
    return float(found[0])


def power_line(log):
    """The model bench's split of the supply power at code 255."""
    found = re.findall(r"^power at code 255: .*$", Path(log).read_text(), re.M)
    if len(found) != 1:
        raise ModelError(f"{log}: no power split")
    return found[0]


def code_table(output):
    """(amplitudes in V, phases in degrees, supply in W) for codes 0 to 255 from the model bench."""
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["code"]:
            if len(words) != 5:
                raise ModelError(f"unreadable model line {line!r}")
            rows[int(words[1])] = [float(word) for word in words[2:]]
    if sorted(rows) != list(range(CODES)):
        raise ModelError(f"the model printed {len(rows)} of {CODES} codes")
    table = np.array([rows[code] for code in range(CODES)])
    return table[:, 0], table[:, 1], table[:, 2]


def inl_lsb(amplitudes):
    """Amplitude INL in LSB against the end-point line, every code."""
    amplitudes = np.asarray(amplitudes, float)
    if amplitudes.size < 2 or not np.all(np.isfinite(amplitudes)):
        raise ValueError("INL needs finite amplitudes at two codes or more")
    lsb = (amplitudes[-1] - amplitudes[0]) / (amplitudes.size - 1)
    if lsb <= 0:
        raise ValueError("the amplitude does not rise from the first code to the last")
    return (amplitudes - (amplitudes[0] + lsb * np.arange(amplitudes.size))) / lsb


def evm_16qam_pct(amplitudes, phases_deg):
    """EVM of the 16 symbols of 16-QAM in % rms.

    The symbol's magnitude is quantised to the nearest code (its largest magnitude at code 255)
    and its angle is carried by the clock, to which the model's phase at that code is added.
    The error is taken after the best complex gain, as a receiver's equaliser would.
    """
    amplitudes = np.asarray(amplitudes, float)
    phases = np.radians(np.asarray(phases_deg, float))
    if amplitudes.size != CODES or phases.size != CODES:
        raise ValueError(f"EVM needs all {CODES} codes")
    levels = np.array([-3, -1, 1, 3], float)
    symbols = (levels[:, None] + 1j * levels[None, :]).ravel()
    codes = np.rint((CODES - 1) * np.abs(symbols) / np.abs(symbols).max()).astype(int)
    sent = amplitudes[codes] * np.exp(1j * (np.angle(symbols) + phases[codes]))
    gain = np.vdot(sent, symbols) / np.vdot(sent, sent)
    error = gain * sent - symbols
    return 100.0 * math.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(symbols) ** 2))


def characterise(header, netlist, workdir, vdd, cap_corner, blocks):
    """Array and network from the netlists, the block runs' figures, and the model run over
    every code. Returns (parameters, amplitudes, phases, supply)."""
    parameters = {"vdd": vdd, "fc": FC}
    parameters.update(array_parameters(Path(netlist).read_text(), cap_corner))
    parameters.update(network_parameters())
    parameters.update(block_parameters(blocks))
    output = run(parameters, Path(workdir) / "model")
    parameters["capacitance"] = top_capacitance(output)
    amplitudes, phases, supply = code_table(output)
    return parameters, amplitudes, phases, supply


def term_shares(parameters, workdir):
    """Each AM-PM term's share of the model's phase at every code, in degrees against code 255.

    A term's share is the phase with every term less the phase without that one. Returns a dict
    from the names in TERMS to arrays of 256 values.
    """
    # the array's capacitance is the model bench's reading, not one of the model's parameters
    inputs = {name: value for name, value in parameters.items() if name != "capacitance"}
    full = code_table(run(inputs, Path(workdir) / "terms_all"))[1]
    shares = {}
    for bit, name in enumerate(TERMS):
        mask = 0b1111 & ~(1 << bit)
        without = code_table(run(inputs, Path(workdir) / f"terms_{mask}", plusargs=[f"+terms={mask}"]))[1]
        difference = (full - without + 180) % 360 - 180
        shares[name] = difference - difference[-1]
    return shares


def held_cells_turn_deg(unit, resistance, cells, frequency=FC, units=UNARY + 1):
    """Turn of the array's Thevenin voltage by the held cells, omega Cu R (1 - n/16), in degrees.

    After Luo et al., Nonlinear Analytical Model for Switched-Capacitor Class-D RF Power
    Amplifiers. With R = R_switching - R_held it is the turn against the switching instant, and
    with R = R_held the turn of rf against a switching plate. `unit` is one unary cell's
    capacitance and `cells` counts switching cells in 16ths of the array.
    """
    if not 0 <= cells <= units:
        raise ValueError(f"{cells} cells of {units}")
    return math.degrees(2 * math.pi * frequency * unit * resistance * (1 - cells / units))


def ideal_scpa(vdd, capacitance, network, switched=1.0, frequency=FC, load=LOAD):
    """Load power and efficiency of an ideal SCPA behind the bench's network.

    After Azam, CMOS Digital Transmitters for Emerging Applications, section 2.4.1 (equations
    2.5 to 2.11): lossless switches at 50% duty, the fundamental (2/pi) x vdd behind the array's
    capacitance, and the charge shared between switching and held capacitors, x (1 - x) C vdd^2 f.
    The network's Q is kept, so its losses count against the efficiency.
    """
    omega = 2 * math.pi * frequency
    q = network["q"]
    shunt = 1 / (1 / load + 1 / (1 / (1j * omega * network["cm"]) + 1 / (omega * network["cm"] * q)))
    series = (1j * omega + omega / q) * (network["ls"] + network["lm"])
    current = (2 / math.pi) * switched * vdd / (1 / (1j * omega * capacitance) + series + shunt)
    delivered = 0.5 * abs(current) ** 2 * (series + shunt).real
    load_power = abs(current * shunt) ** 2 / (2 * load)
    sharing = switched * (1 - switched) * capacitance * vdd ** 2 * frequency
    return load_power, load_power / (delivered + sharing)


def corner_run():
    """The block runs and the model over every code at the corner of a command bench.

    Reads the bench's environment, and returns (environment, block figures, parameters,
    amplitudes, phases, supply).
    """
    environment = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "workdir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }
    figures = blocks.run_blocks(environment["header"], environment["netlist"], environment["workdir"] / "blocks",
                         environment["vdd"])
    parameters, amplitudes, phases, supply = characterise(
        environment["header"], environment["netlist"], environment["workdir"], environment["vdd"],
        os.environ.get("SIGNOFF_CAP", "typ"), figures)
    return environment, figures, parameters, amplitudes, phases, supply
