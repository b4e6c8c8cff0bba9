"""Block runs for the model: one final at DC, and the receiver, tree and one switching cell in a short transient."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from sarcap import measure

BENCHES = Path(__file__).resolve().parents[2] / "benches"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")
SETTINGS = ("num_threads=1", "ngbehavior=hsa", "ng_nomodcheck")

# transient timing in carrier periods
STEP_CYCLES = 26
STOP_CYCLES = 34
MEASURED_CYCLES = 6

# fractions of the swing at which the lone plate's edges are timed for the model
EDGE_LEVELS = [round(0.02 * (index + 1), 2) for index in range(49)]


class BlockRunError(RuntimeError):
    pass


# Timing of ampm's deck (start, step, settling and measured periods), which ampm_post and agree
# read: after 4 periods every step of the ampm runs at tt and ss_cold was within 0.005 dB
# of its settled amplitude, and 2 periods hold a whole-period DFT
STEPPED_TIMING = (20, 6, 4, 2)


def stepped_deck():
    """benches/ampm.sp with the top plate saved, as text. Its timing line must hold STEPPED_TIMING."""
    deck = (BENCHES / "ampm.sp").read_text()
    start, segment = STEPPED_TIMING[:2]
    timing = f".param fc=915meg tstart={{{start}/fc}} tseg={{{segment}/fc}} "
    saved = re.compile(r"^((?:save|write ampm\.raw) v\(load\)) ", re.M)
    if not any(line.startswith(timing) for line in deck.splitlines()):
        raise BlockRunError(f"benches/ampm.sp has no timing line of {start} and {segment} periods")
    if len(saved.findall(deck)) != 2:
        raise BlockRunError("benches/ampm.sp has no save and write lines to add rf to")
    return saved.sub(r"\1 v(rf) ", deck)


# Echoed by every deck that write_deck writes, so that run_deck can check the settings it ran with
SETTINGS_ECHO = ("echo ngspice settings: num_threads=$num_threads ngbehavior=$ngbehavior",
                 "if $?ng_nomodcheck", "  echo ngspice settings: ng_nomodcheck", "end")


def write_deck(text, workdir, name, includes, parameters=""):
    """Write a deck into workdir with the includes and parameters after its title line, its own
    relative includes pointed at benches/, the settings echoed in its .control block, and the
    .spiceinit that run_deck expects."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {BENCHES / match.group(1)}"
        body.append(line)
        if line.strip().lower() == ".control":
            body.extend(SETTINGS_ECHO)
    if ".control" not in (line.strip().lower() for line in body):
        raise BlockRunError(f"{name}: the deck has no .control block to echo its settings from")
    head = [lines[0]] + [f".include {path}" for path in includes]
    if parameters:
        head.append(parameters)
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(head + body + [".end"]) + "\n")
    return deck


def _bench_deck(template, workdir, includes, parameters=""):
    """One of the block runs' decks in benches/, written into workdir."""
    return write_deck((BENCHES / template).read_text(), workdir, Path(template).stem, includes, parameters)


def run_deck(deck, workdir):
    """ngspice in batch mode in workdir; a failed run, or one without the expected settings, raises BlockRunError."""
    log = workdir / (deck.stem + ".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BlockRunError(f"{deck.name}: ngspice exited with {done.returncode} (see {log})")
    for line in (done.stdout + done.stderr).splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or "aborted" in line.lower():
            raise BlockRunError(f"{deck.name}: {line.strip()} (see {log})")
    settings = " ".join(line for line in done.stdout.splitlines() if line.startswith("ngspice settings:"))
    missing = [setting for setting in SETTINGS if setting not in settings]
    if missing:
        raise BlockRunError(f"{deck.name}: ran without {', '.join(missing)} (see {log})")


def _final(workdir, includes):
    """On-resistance and saturation current of one unary final in ohm and A, and its plate's capacitance in F."""
    run_deck(_bench_deck("model_final.sp", workdir, includes), workdir)
    plot = measure.read_plot(workdir / "model_final.raw", "operating")
    vdd = float(plot["v(vddpa)"][0])

    # current into the plate from its forcing source
    def current(name):
        return -float(plot[f"i(vp_{name})"][0])

    figures = {
        "r_on_n": 0.05 / current("on_n"),
        "r_on_p": -0.05 / current("on_p"),
        "i_sat_n": current("sat_n"),
        "i_sat_p": -current("sat_p"),
    }
    node = measure.read_plot(workdir / "model_node.raw", "ac")
    frequency = float(np.real(node["frequency"][0]))
    figures["c_node"] = -float(np.imag(node["i(vp_node)"][0])) / (2 * np.pi * frequency)
    wrong = [name for name, value in figures.items() if not value > 0]
    if wrong:
        raise BlockRunError(f"model_final: {', '.join(wrong)} not positive ({figures}, vddpa {vdd} V)")
    return figures


def _clock(workdir, includes, vdd, fc):
    """Plate duty, edges and delays of the lone switching cell, and the trunk delay, in seconds and as a fraction."""
    parameters = f".param fc={fc:.9g} step_cycles={STEP_CYCLES} stop_cycles={STOP_CYCLES}"
    run_deck(_bench_deck("model_clock.sp", workdir, includes, parameters), workdir)
    plot = measure.read_plot(workdir / "model_clock.raw", "transient")
    time, leaf, plate = plot["time"], plot["v(l0)"], plot["v(xcore.p0)"]
    period = 1.0 / fc
    if time[-1] < STOP_CYCLES * period * (1 - 1e-6):
        raise BlockRunError(f"model_clock: the run stops at {time[-1] * 1e9:.3f} ns")

    # windows: trunk-load lines low, then high
    low = (STEP_CYCLES - MEASURED_CYCLES) * period
    high = (STOP_CYCLES - MEASURED_CYCLES) * period
    half = 0.5 * vdd

    def delay(late, early):
        return (late - early) % period

    def shift(after, before):
        return (after - before + 0.5 * period) % period - 0.5 * period

    leaf_low = measure.edge_phases(time, leaf, half, low, MEASURED_CYCLES, fc)
    leaf_high = measure.edge_phases(time, leaf, half, high, MEASURED_CYCLES, fc)
    plate_half = measure.edge_phases(time, plate, half, low, MEASURED_CYCLES, fc)
    plate_low = measure.edge_phases(time, plate, 0.1 * vdd, low, MEASURED_CYCLES, fc)
    plate_high = measure.edge_phases(time, plate, 0.9 * vdd, low, MEASURED_CYCLES, fc)
    rises, _ = measure.crossings(time, leaf, half, low, low + MEASURED_CYCLES * period)

    # supply power over whole periods: the clock path (receiver, tree, the cells' clock inputs) and cell 0
    def power(current, start):
        return -vdd * measure.mean_between(time, current, start, start + MEASURED_CYCLES * period)

    trunk_rise = shift(leaf_high[0], leaf_low[0])
    trunk_fall = shift(leaf_high[1], leaf_low[1])
    rise_edge, fall_edge = edge_tables(time, plate, leaf_low, vdd, low, fc)
    return {
        "rise_edge_s": rise_edge,
        "fall_edge_s": fall_edge,
        "duty": measure.duty_cycle(time, plate, half, low, MEASURED_CYCLES, fc),
        "duty_loaded": measure.duty_cycle(time, plate, half, high, MEASURED_CYCLES, fc),
        "plate_rise_s": delay(plate_high[0], plate_low[0]),
        "plate_fall_s": delay(plate_low[1], plate_high[1]),
        "edge_delay_rise_s": delay(plate_half[0], leaf_low[0]),
        "edge_delay_fall_s": delay(plate_half[1], leaf_low[1]),
        "trunk_delay_s": 0.5 * (trunk_rise + trunk_fall),
        "trunk_delay_rise_s": trunk_rise,
        "trunk_delay_fall_s": trunk_fall,
        "period_s": float(np.mean(np.diff(rises))),
        "p_clock_w": power(plot["i(vvdd)"], low),
        "p_clock_loaded_w": power(plot["i(vvdd)"], high),
        "p_cell_w": power(plot["i(vvddc)"], low),
    }


def edge_tables(time, plate, leaf, vdd, start, fc):
    """Delay from the leaf's crossing of vdd/2 to the plate's crossing of each of EDGE_LEVELS of its
    swing, for the rising and the falling edge, in seconds. `leaf` holds the leaf's (rise, fall)
    positions in the period. A table that does not rise with the level is refused."""
    period = 1.0 / fc
    tables = ([], [])
    for level in EDGE_LEVELS:
        rise = measure.edge_phases(time, plate, level * vdd, start, MEASURED_CYCLES, fc)[0]
        fall = measure.edge_phases(time, plate, (1 - level) * vdd, start, MEASURED_CYCLES, fc)[1]
        tables[0].append((rise - leaf[0]) % period)
        tables[1].append((fall - leaf[1]) % period)
    for sense, table in zip(("rising", "falling"), tables):
        if np.any(np.diff(table) <= 0):
            raise BlockRunError(f"model_clock: the plate's {sense} edge does not pass its levels in order")
    return tables


def run_blocks(header, netlist, workdir, vdd, fc=915e6):
    """Every block figure that the model reads, at the corner that `header` sets, as a dict in SI units.

    Keys: r_on_n, r_on_p (ohm), i_sat_n, i_sat_p (A), c_node (F), duty, duty_loaded (fraction), plate_rise_s,
    plate_fall_s, edge_delay_rise_s, edge_delay_fall_s, trunk_delay_s, trunk_delay_rise_s, trunk_delay_fall_s,
    period_s (s), p_clock_w, p_clock_loaded_w, p_cell_w (W), and rise_edge_s and fall_edge_s, lists of delays
    to each of EDGE_LEVELS (s).
    """
    workdir = Path(workdir)
    header, kit, netlist = includes(header, netlist)
    figures = _final(workdir, [header, netlist])
    figures.update(_clock(workdir, [header, kit, netlist], float(vdd), float(fc)))
    return figures


def includes(header, netlist):
    """The corner's header, the kit's standard cells and the signoff netlist, as checked paths."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    paths = [Path(header).resolve(), kit, Path(netlist).resolve()]
    for path in paths:
        if not path.is_file():
            raise BlockRunError(f"{path} is not there")
    return paths
