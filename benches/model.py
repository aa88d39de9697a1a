#!/usr/bin/env python3
# ==============================================================================
# model.py  Block runs of one corner sample, then the model's SFDR
# ==============================================================================
"""The model's parameters come from this run's own simulations at the corner
and mismatch sample that signoff sets, never from a file another bench wrote.

One ngspice session holds zantrel_analog with the tester pins of
static_linearity. The first transient, at 27 C and 1.20 V in trim mode,
clears one trim bit of every cell at a time and reads each cascode current,
the reference cells, the half step and the sense pair. The second, at the
corner, reads the same chain in data mode and then clocks a full-scale step
up and down at 1 GS/s, from which each cell's switch currents give its
switching instant and shape. A second deck of the array alone, with its
switch gates held by sources, gives the output admittance of a cell from .ac
and the output noise from .noise. That deck draws its own mismatch, which
moves neither quantity beyond the second order.
"""

import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zantrel import tester  # noqa: E402
from zantrel import measure  # noqa: E402
from zantrel import model  # noqa: E402
from zantrel.measure import MeasureError  # noqa: E402
from zantrel.ngshared import Session  # noqa: E402

UNARY = 15
BINARY = 4
CELLS = UNARY + BINARY
TRIM_BITS = 5
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.20
LSB_AMPS = 10e-6
PERIOD_NS = 1.0
PAD_FARADS = 0.5e-12
LOAD_OHMS = 50.0

# ------------------------------------------------------------------------------
# Trim chain, both transients
# ------------------------------------------------------------------------------
# Every cell clears the same bit at once, which pulls vbn for about 20 ns, so
# each chain code is read 29.9 ns after its change and again 10 ns earlier,
# as in static_linearity.
CHAIN = (31, 30, 28, 24, 16, 0)
CHAIN_START_NS = 20.0
CHAIN_NS = 30.0
CHAIN_EARLY_NS = 10.0
SENSE_CELL = 7

# ------------------------------------------------------------------------------
# Clocked step at the corner
# ------------------------------------------------------------------------------
# Clock edges one period apart after the chain. The code goes to 255 a
# quarter period after edge 1 and back to 0 a quarter period after edge 4, so
# the periods after edges 1 to 6 are held off with the next code at the
# masters, turn-on, held on, held on with the next code at the masters,
# turn-off and held off.
STEP_START_NS = CHAIN_START_NS + len(CHAIN) * CHAIN_NS
STEP_EDGES = 7
DATA_DELAY_NS = 0.25
CLOCK_HIGH_NS = 0.5
EVENTS = {"held_off_next": 1, "turn_on": 2, "held_on": 3, "held_on_next": 4, "turn_off": 5, "held_off": 6}
GRID_POINTS = 200

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
TRAN_STEP_NS = 0.01
CHAIN_MAX_STEP_NS = 0.5
RELTOL = 1e-4
AC_FREQUENCIES = "dec 4 1e6 1e9"
NOISE_FREQUENCIES = "dec 20 1e6 5e8"
NOISE_CODE = 128
SEED = 1


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------

def schedules():
    """Tester pins of both transients: trim chain, trim mode and the clocked step.

    Returns pins (name to [(ns, level)]) and the three pin groups gated apart.
    """
    pins = {}
    for cell in range(UNARY):
        for bit in range(TRIM_BITS):
            changes = [(0.0, (CHAIN[0] >> bit) & 1)]
            changes += [(CHAIN_START_NS + index * CHAIN_NS, (code >> bit) & 1)
                        for index, code in enumerate(CHAIN) if index]
            pins[f"trim{TRIM_BITS * cell + bit}"] = changes
    trim_pins = list(pins)

    mode = {f"park{k}": [(0.0, int(k == SENSE_CELL or k >= UNARY))] for k in range(CELLS)}
    mode.update({name: [(0.0, 1)] for name in ("spare_cal", "half", "pre_en")})
    mode.update({name: [(0.0, 0)] for name in ("az", "cmp_clk")})
    pins.update(mode)

    names = [f"u{k}" for k in range(UNARY)] + [f"b{j}" for j in range(BINARY)]
    complements = [f"ub{k}" for k in range(UNARY)] + [f"bb{j}" for j in range(BINARY)]
    high_from = STEP_START_NS + 1 + DATA_DELAY_NS
    low_from = STEP_START_NS + 4 + DATA_DELAY_NS
    step = {}
    for name, complement in zip(names, complements):
        step[name] = [(0.0, 0), (high_from, 1), (low_from, 0)]
        step[complement] = [(0.0, 1), (high_from, 0), (low_from, 1)]
    step["clk"] = [(0.0, 0)]
    for edge in range(1, STEP_EDGES + 1):
        start = STEP_START_NS + edge * PERIOD_NS
        step["clk"] += [(start, 1), (start + CLOCK_HIGH_NS, 0)]
    pins.update(step)
    return pins, trim_pins, list(mode), list(step)


def chain_reads(offset=0.0):
    late = [CHAIN_START_NS + (index + 1) * CHAIN_NS - 0.1 for index in range(len(CHAIN))]
    return np.array(late), np.array(late) - CHAIN_EARLY_NS


# ------------------------------------------------------------------------------
# Currents from the chains
# ------------------------------------------------------------------------------

def chain_currents(record, names, reference):
    """Code-0 current and bit currents of each named cascode from the chain reads.

    Clearing a bit in every cell at once pulls vbn, which only iref refills,
    so the binary cells move with the unary ones for microseconds. Each level
    is therefore taken against the binary cells read at the same instant and
    scaled by their current at the first read, where vbn is still that of the
    operating point and of any held code.
    """
    late, early = chain_reads()
    binary = [sum(tester.sample(record, name, instants) for name in reference) for instants in (late, early)]
    base, bits, settle = [], [], 0.0
    for name in names:
        levels = tester.sample(record, name, late) / binary[0] * binary[0][0]
        base_level, weights = measure.chain_weights(CHAIN, levels)
        base.append(base_level)
        bits.append(list(map(float, weights)))
        earlier = tester.sample(record, name, early) / binary[1] * binary[0][0]
        settle = max(settle, float(np.max(np.abs(levels - earlier))))
    return base, bits, settle


def first_read(record, name):
    late, _ = chain_reads()
    return float(tester.sample(record, name, late[:1])[0])


def trim_conditions(record):
    """Currents and sense resistors in trim mode at 27 C and 1.20 V, at the first chain read."""
    reference = [f"bcal{j}" for j in range(BINARY)]
    base, bits, settle = chain_currents(record, [f"cas{k}" for k in range(UNARY)], reference)
    binary = [first_read(record, name) for name in reference]
    spare, half = first_read(record, "spare"), first_read(record, "halfstep")
    sense_a = (TRIM_SUPPLY - first_read(record, "sense_a")) / first_read(record, f"cal{SENSE_CELL}")
    sense_b = (TRIM_SUPPLY - first_read(record, "sense_b")) / (sum(binary) + spare + half)
    return {"unary_base_a": base, "unary_bit_a": bits, "binary_a": binary, "spare_a": spare,
            "half_step_a": half, "sense_a_ohms": sense_a, "sense_b_ohms": sense_b}, settle


def held_conditions(record):
    """Currents in data mode at the corner."""
    reference = [f"bcas{j}" for j in range(BINARY)]
    base, bits, settle = chain_currents(record, [f"cas{k}" for k in range(UNARY)], reference)
    binary = [first_read(record, name) for name in reference]
    return {"unary_base_a": base, "unary_bit_a": bits, "binary_a": binary}, settle


# ------------------------------------------------------------------------------
# Switching from the clocked step
# ------------------------------------------------------------------------------

def clock_edges(record, supply):
    """Times of the clk pin's rising crossings of half the logic level in the step."""
    edges = measure.crossings(record["time"], record["clk"], 0.5 * supply, rising=True)
    edges = edges[edges > STEP_START_NS * 1e-9]
    if edges.size != STEP_EDGES:
        raise MeasureError(f"the clocked step shows {edges.size} rising clock edges, not {STEP_EDGES}")
    return edges


def switching(record, supply):
    """Each cell's switch currents, normalised to its own current, one period after each edge."""
    edges = clock_edges(record, supply)
    grid = np.linspace(0.0, PERIOD_NS * 1e-9, GRID_POINTS + 1)
    on_names = [f"iswp{k}" for k in range(UNARY)] + [f"ibswp{j}" for j in range(BINARY)]
    off_names = [f"iswn{k}" for k in range(UNARY)] + [f"ibswn{j}" for j in range(BINARY)]
    cascodes = [f"cas{k}" for k in range(UNARY)] + [f"bcas{j}" for j in range(BINARY)]
    timing = {"period_s": PERIOD_NS * 1e-9, "time_s": list(map(float, grid))}
    for event, edge in EVENTS.items():
        instants = edges[edge - 1] + grid
        on_side, off_side = [], []
        for on, off, cascode in zip(on_names, off_names, cascodes):
            before = edges[0] - 0.05e-9
            current = float(measure.sample(record["time"], record[cascode], np.array([before]))[0])
            on_side.append(list(map(float, measure.sample(record["time"], record[on], instants) / current)))
            off_side.append(list(map(float, measure.sample(record["time"], record[off], instants) / current)))
        timing[f"{event}_on"] = on_side
        timing[f"{event}_off"] = off_side
    return timing, edges


def switching_figures(timing):
    """Instants at which each cell's on-side current crosses half, and the feedthrough left.

    A cell that does not cross in its own turn period switched in another
    one, which the model takes from the waveforms as they are. It is counted
    and left out of the mean and spread.
    """
    grid = np.array(timing["time_s"])
    figures = {"cells_switching_elsewhere": 0}
    for event, rising in (("turn_on", True), ("turn_off", False)):
        instants = []
        for shape in timing[f"{event}_on"]:
            found = measure.crossings(grid, np.array(shape), 0.5, rising=rising)
            instants.append(found[0] if found.size else np.nan)
        instants = np.array(instants)
        figures["cells_switching_elsewhere"] = max(figures["cells_switching_elsewhere"], int(np.sum(np.isnan(instants))))
        if np.all(np.isnan(instants)):
            raise MeasureError(f"no cell's on-side current crosses half in the {event} period")
        figures[f"{event}_mean_ps"] = float(np.nanmean(instants) * 1e12)
        figures[f"{event}_spread_ps"] = float((np.nanmax(instants[:UNARY]) - np.nanmin(instants[:UNARY])) * 1e12)
    for event, level in (("held_on", 1.0), ("held_off", 0.0)):
        figures[f"{event}_fraction_max"] = float(max(np.max(np.abs(np.array(shape) - level))
                                                     for shape in timing[f"{event}_on"]))
        figures[f"{event}_next_fraction_max"] = float(max(np.max(np.abs(np.array(shape) - level))
                                                          for shape in timing[f"{event}_next_on"]))
    return figures


# ------------------------------------------------------------------------------
# Output admittance and noise of the array
# ------------------------------------------------------------------------------

def array_deck(header, netlist, supply, logic, code, driven):
    """The array with its bias, rail, loads and sense pair, switch gates held at a code.

    With driven, both outputs are held by sources at the mid-scale level and
    the array's admittance is read at outp; otherwise the loads and pads are
    connected for .noise.
    """
    states = tester.wanted_states(code)
    lines = [f"model array code {code}", f".include {header}", f".include {netlist}", "",
             f"vvdda  vdda  0  {supply:g}", f"iiref  0  iref  dc 10u{'' if driven else ' ac 1'}", "riref  iref  0  100meg",
             "ciref  iref  0  1p", "xbias  iref vbn vbc vdda 0  bias", "xrail  vl vbn vdda 0  driver_rail",
             "xsense sense_a sense_b vdda  sense"]
    for k, level in enumerate(states):
        on, off = (f"swp{k}", f"swn{k}") if k < UNARY else (f"bswp{k - UNARY}", f"bswn{k - UNARY}")
        if not level:
            on, off = off, on
        lines += [f"vg_{on} {on} 0 {supply:g}", f"vg_{off} {off} vl 0"]
    trims = " ".join(f"t{i}" for i in range(TRIM_BITS * UNARY))
    lines += [f"vtrim{i} t{i} 0 {logic if (16 >> (i % TRIM_BITS)) & 1 else 0:g}" for i in range(TRIM_BITS * UNARY)]
    lines += ["vcal cal 0 0", "vhalf half 0 0"]
    ports = " ".join(["outp outn sense_a sense_b", *[f"swp{k}" for k in range(UNARY)], *[f"swn{k}" for k in range(UNARY)],
                      *["cal"] * UNARY, *[f"bswp{j}" for j in range(BINARY)], *[f"bswn{j}" for j in range(BINARY)],
                      *["cal"] * BINARY, "cal half", trims])
    lines += [f"xarray {ports} vbn vbc vdda 0 cell_array"]
    if driven:
        level = supply - LOAD_OHMS * 127.5 * LSB_AMPS
        lines += [f"vxp outp 0 dc {level:g} ac 1", f"vxn outn 0 dc {level:g}",
                  f"xloadalone loadp loadn vdda output_load", f"vlp loadp 0 dc {level:g} ac 1", f"vln loadn 0 dc {level:g}"]
    else:
        lines += ["xload outp outn vdda output_load", f"cpadp outp 0 {PAD_FARADS:g}", f"cpadn outn 0 {PAD_FARADS:g}"]
    return "\n".join(lines + [".end"]) + "\n"


def array_farads_low(values, omega):
    return float(values["array", 0].imag[0] / omega[0])


def admittance(session, folder, header, netlist, supply, logic):
    """Output admittance one unary cell adds at outp, and the load and array without cells."""
    values = {}
    for code in (0, 255):
        path = folder / f"model_array_{code}.sp"
        path.write_text(array_deck(header, netlist, supply, logic, code, driven=True))
        session.command(f"source {path}")
        session.command(f"ac {AC_FREQUENCIES}")
        for name, source in (("array", "vxp"), ("load", "vlp")):
            session.command(f"let y_c = -{source}#branch")
            session.command("let y_re = real(y_c)")
            session.command("let y_im = imag(y_c)")
            values[name, code] = session.vector("y_re") + 1j * session.vector("y_im")
        session.command("let f_hz = real(frequency)")
        frequency = session.vector("f_hz")
    omega = 2 * np.pi * frequency
    cell = (values["array", 255] - values["array", 0]) * 16 / 255
    load = values["load", 0]
    if np.any(values["array", 255].real <= 0) or np.any(load.real <= 0) or array_farads_low(values, omega) <= 0:
        raise MeasureError("the admittance at outp is not a positive conductance and capacitance; check the .ac signs")
    array_farads = float(np.mean(values["array", 0].imag / omega))
    load_farads = float(np.mean((load.imag / omega)))
    return {
        "load_ohms": [float(1 / load.real[0])] * 2,
        "load_farads": [PAD_FARADS + load_farads + array_farads] * 2,
        "cell_frequency_hz": list(map(float, frequency)),
        "cell_real_s": list(map(float, cell.real)),
        "cell_imag_s": list(map(float, cell.imag)),
        "cell_off_farads": 0.0,
    }, {"cell_farads": float(np.mean(cell.imag / omega)), "cell_ohms": float(1 / cell.real[0]),
        "array_off_farads": array_farads}


def noise(session, folder, header, netlist, supply, logic, load_ohms):
    """Differential output noise at mid-scale, as a current density over the first Nyquist zone."""
    path = folder / "model_noise.sp"
    path.write_text(array_deck(header, netlist, supply, logic, NOISE_CODE, driven=False))
    session.command(f"source {path}")

    # KLU has no noise analysis
    session.command("option sparse")
    session.command(f"noise v(outn,outp) iiref {NOISE_FREQUENCIES}")
    plots = " ".join(session.command("setplot")).split()
    spectrum = None
    for plot in sorted({word for word in plots if word.startswith("noise") and word[5:].isdigit()}):
        session.command(f"setplot {plot}")
        if any("onoise_spectrum" in line for line in session.command("display")):
            frequency, spectrum = session.vector("frequency"), session.vector("onoise_spectrum")
    if spectrum is None:
        raise MeasureError("the noise analysis left no output spectrum")
    total = float(np.sqrt(np.trapezoid(spectrum ** 2, frequency)))
    low, high = frequency[0], frequency[-1]
    if not total > 0:
        raise MeasureError(f"integrated output noise {total!r} V is not positive")
    return total / np.sqrt(high - low) / load_ohms, total


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def record_of(session, names):
    record = {"time": session.vector("time")}
    record.update({name: session.vector(vector) for name, vector in names})
    return record


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp, supply, logic = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("TEMP", "VDD", "DVDD"))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    pins, trim_pins, mode_pins, step_pins = schedules()
    path = folder / "model.sp"
    text = tester.deck(header, netlist, ROOT / "circuit/zantrel_analog.sp", pins)
    path.write_text(text.replace(".save ", ".save v(clk) ", 1))
    names = tester.voltages() + tester.currents() + [("clk", "clk")]
    stop = STEP_START_NS + (STEP_EDGES + 1) * PERIOD_NS

    started = time.process_time()
    session = Session(folder / "model.log")
    try:
        session.command(f"source {path}")
        session.command(f"option rshunt={tester.RSHUNT_OHMS:g}")
        session.command(f"option reltol={RELTOL:g}")

        # trim mode at 27 C and 1.20 V
        session.command(f"option temp={TRIM_TEMP:g}")
        session.command(f"alter vvdda dc={TRIM_SUPPLY:g}")
        tester.gate(session, trim_pins + mode_pins, TRIM_SUPPLY)
        session.command(f"tran {TRAN_STEP_NS:g}n {STEP_START_NS:.3f}n 0 {CHAIN_MAX_STEP_NS:g}n")
        trim_record = record_of(session, names)

        # data mode at the corner, chain then the clocked step
        tester.gate(session, mode_pins, 0)
        tester.gate(session, trim_pins + step_pins, logic)
        session.command(f"option temp={temp:g}")
        session.command(f"alter vvdda dc={supply:g}")
        session.command(f"tran {TRAN_STEP_NS:g}n {stop:.3f}n 0 {CHAIN_MAX_STEP_NS:g}n")
        record = record_of(session, names)
        np.savez_compressed(folder / "model_transients.npz", **{f"trim_{k}": v for k, v in trim_record.items()},
                            **{f"corner_{k}": v for k, v in record.items()})
        transient_cpu = time.process_time() - started

        output, impedance = admittance(session, folder, header, netlist, supply, logic)
        density, total_noise = noise(session, folder, header, netlist, supply, logic, output["load_ohms"][0])
    finally:
        session.flush()

    trim, trim_settle = trim_conditions(trim_record)
    held, held_settle = held_conditions(record)
    timing, _ = switching(record, logic)
    parameters = {
        "corner": corner,
        "lsb_a": LSB_AMPS,
        "trim": trim,
        "held": held,
        "comparator_offset_v": tester.COMPARATOR_OFFSET_SENSE,
        "output": output,
        "timing": timing,
        "noise": {"current_density_a_rthz": density},
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    figures = {
        "chain_settle_lsb": max(trim_settle, held_settle) / LSB_AMPS,
        "cell_output_farads": impedance["cell_farads"],
        "cell_output_ohms": impedance["cell_ohms"],
        "output_noise_uv": total_noise * 1e6,
        "transient_cpu_s": transient_cpu,
    }
    figures.update(switching_figures(timing))
    figures.update(model.figures(parameters, seed=SEED))
    figures["cpu_s"] = time.process_time() - started + child_cpu()
    for name, value in figures.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    return 0


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def admittance_only(path):
    """The output admittance alone, for a bench whose session is already used."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply, logic = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "DVDD"))
    session = Session(folder / "model_array.log")
    try:
        output, _ = admittance(session, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               supply, logic)
    finally:
        session.flush()
    Path(path).write_text(json.dumps(output, indent=1))
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--admittance":
            sys.exit(admittance_only(sys.argv[2]))
        sys.exit(main())
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
