# ==============================================================================
# tester.py  Tester trim at 27 C and the held-code sweep
# ==============================================================================
"""The production tester's procedure on the analog core: the trim chain read
at 27 C and 1.20 V, the decisions it computes from the currents, the sense
pair and the preamp's residual offset, then the held codes swept at the
corner. static_linearity, model_check and the model bench share it.

Both transients run in one ngspice session, so the mismatch sample of the
trim is the sample of the sweep. Every tester pin follows a schedule written
before the run, because a transient stopped and resumed from Python ends
with a time step too small at the iref pin.
"""

import json
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from zantrel import measure
from zantrel.measure import MeasureError
from zantrel.ngshared import Session

UNARY = 15
BINARY = 4
DRIVERS = UNARY + BINARY
TRIM_BITS = 5
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.20
NOMINAL_CODE = 16
UNARY_LSB = 16
GATE_MARGIN = 0.15
EDGE_NS = 0.05

# Comparator offset, three sigma, referred to the sense nodes. cal_offset,
# fed through the sense pair with the array's wiring, gives the preamp and
# comparator threshold within -1.49 mV to +1.22 mV at three sigma over 10
# fixed-seed samples at fast (make budgets on commit 6c243c2), the widest of
# the three corners, and that end is taken for both signs. The preamp's own
# residual is measured in the run as well, so this counts it twice.
COMPARATOR_OFFSET_SENSE = 1.49e-3

# ------------------------------------------------------------------------------
# Trim schedule
# ------------------------------------------------------------------------------
# Every cell starts at code 31 and drops one trim bit a phase, and the cascode
# currents of all cells are read together against the reference cells. No
# bit is turned on, because a gate that is turned on charges from vbn, which
# only iref refills (about 1.5 us). A bit that is turned off is within 1% of
# its final current 3.3 ns after its pin at slow (cal_trim_bit), and each
# phase is read 20 and 30 ns after its change.
CHAIN = (31, 30, 28, 24, 16, 0)
CHAIN_NS = 30.0
START_NS = 20.0
SETTLE_CHECK_NS = 10.0

# One cell is parked and compared twice, one trim step apart, for the preamp's
# residual offset, its gain and the sense resistor values.
RESIDUAL_CELL = 7
RESIDUAL_CODES = (16, 17)
PARK_NS = 40.0
AUTO_ZERO_NS = 16.0
WAIT_NS = 8.0
COMPARE_NS = 8.0

# ------------------------------------------------------------------------------
# Code sweep
# ------------------------------------------------------------------------------
# Each code is held CODE_NS. The clock rises CLOCK_NS after the data and the
# code is read at the end of its hold, and again SETTLE_NS earlier. On the
# extracted array every sweep code read 4.9 ns after its clock edge was within
# 0.002 LSB of its reading 3 ns later, at all three corners.
SWEEP_START_NS = 20.0
CODE_NS = 6.0
CLOCK_NS = 1.0
CLOCK_HIGH_NS = 1.0
SETTLE_NS = 2.0
WEIGHT_CODES = [0, 1, 2, 4, 8] + [16 * m for m in range(1, 16)] + [240 + (1 << j) for j in range(BINARY)] + [255]
CHECK_CODES = [19, 50, 87, 118, 127, 129, 161, 199, 230]
SWEEP_CODES = WEIGHT_CODES + CHECK_CODES
SETTLE_TOLERANCE_LSB = 0.02

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
TRAN_STEP_NS = 0.2
MAX_STEP_NS = 2.0
TRIM_RELTOL = 1e-4
SWEEP_RELTOL = 1e-3
TRIM_TRTOL = 14
SWEEP_TRTOL = 14
TEMPERATURE_TOLERANCE_PCT = 0.1
RSHUNT_OHMS = 1e12


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------

def wanted_states(code):
    """Data level of each latch driver at a code: thermometer, then binary."""
    return [int((code >> 4) > k) for k in range(UNARY)] + [(code >> j) & 1 for j in range(BINARY)]


def pwl(changes, high):
    """PWL text from (time in ns, level 0 or 1) pairs, each held until the next."""
    points = [f"0 {changes[0][1] * high:g}"]
    for (_, before), (start, after) in zip(changes, changes[1:]):
        if after != before:
            points.append(f"{start:.3f}n {before * high:g} {start + EDGE_NS:.3f}n {after * high:g}")
    return "pwl(" + " ".join(points) + ")"


def trim_schedule():
    """Tester pin levels of the first transient and its read instants.

    Returns pins (name to [(ns, level)]), reads (name to ns) and the stop time.
    """
    pins = {}
    for cell in range(UNARY):
        for bit in range(TRIM_BITS):
            pins[f"trim{TRIM_BITS * cell + bit}"] = [(0.0, (CHAIN[0] >> bit) & 1)]
    pins.update({f"park{k}": [(0.0, int(k >= UNARY))] for k in range(DRIVERS)})
    pins.update({name: [(0.0, 1)] for name in ("spare_cal", "half", "pre_en")})
    pins.update({name: [(0.0, 0)] for name in ("az", "cmp_clk")})

    def code(cell, value, at):
        for bit in range(TRIM_BITS):
            pins[f"trim{TRIM_BITS * cell + bit}"].append((at, (value >> bit) & 1))

    reads = {}
    now = START_NS
    for index, value in enumerate(CHAIN):
        if index:
            for cell in range(UNARY):
                code(cell, value, now)
        now += CHAIN_NS
        reads[f"chain{index}"] = now
        reads[f"chain{index}_early"] = now - SETTLE_CHECK_NS

    # residual offset of the preamp at one parked cell
    pins[f"park{RESIDUAL_CELL}"].append((now, 1))
    code(RESIDUAL_CELL, RESIDUAL_CODES[0], now)
    now += PARK_NS
    for index, value in enumerate(RESIDUAL_CODES):
        code(RESIDUAL_CELL, value, now)
        pins["az"] += [(now, 1), (now + AUTO_ZERO_NS, 0)]
        now += AUTO_ZERO_NS + WAIT_NS
        pins["cmp_clk"] += [(now, 1), (now + COMPARE_NS, 0)]
        reads[f"compare{index}"] = now
        now += COMPARE_NS
    return pins, reads, now + 1.0


def sweep_schedule(codes):
    """Data, complement and clock pins of the second transient, read instants and stop."""
    names = [f"u{k}" for k in range(UNARY)] + [f"b{j}" for j in range(BINARY)]
    complements = [f"ub{k}" for k in range(UNARY)] + [f"bb{j}" for j in range(BINARY)]
    pins = {name: [(0.0, 0)] for name in names + complements + ["clk"]}
    reads = []
    for index, code in enumerate(codes):
        start = SWEEP_START_NS + index * CODE_NS
        for name, complement, level in zip(names, complements, wanted_states(code)):
            pins[name].append((start, level))
            pins[complement].append((start, 1 - level))
        pins["clk"] += [(start + CLOCK_NS, 1), (start + CLOCK_NS + CLOCK_HIGH_NS, 0)]
        reads.append(start + CODE_NS - 0.1)
    return pins, np.array(reads), SWEEP_START_NS + len(codes) * CODE_NS + 1.0


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def device(path, quantity="ids"):
    return f"@n.xanalog.xarray.{path}.nsg13_lv_nmos[{quantity}]"


def currents():
    """Saved device currents: name, vector."""
    names = [(f"cas{k}", device(f"xunary{k}.xcas")) for k in range(UNARY)]
    names += [(f"cal{k}", device(f"xunary{k}.xcal")) for k in range(UNARY)]
    for k in range(UNARY):
        names += [(f"isw{side}{k}", device(f"xunary{k}.xsw{side}")) for side in ("p", "n")]
    for j in range(BINARY):
        names += [(f"bcal{j}", device(f"xbinary{j}.xcal")), (f"bcas{j}", device(f"xbinary{j}.xcas"))]
        names += [(f"ibsw{side}{j}", device(f"xbinary{j}.xsw{side}")) for side in ("p", "n")]
    names += [("spare", device("xspare.xcal")), ("halfstep", device("xspare.xhalfon"))]
    return names


def deck(header, netlist, core, pins, gains=None, holds=None, supply=TRIM_SUPPLY):
    """The analog core with every tester pin driven by a gated schedule.

    Each pin is the sum of its 0/1 schedule through a VCVS, whose gain is the
    logic level in the transient that plays it and 0 otherwise, and of a DC
    hold level. The session sets gains and holds with alter.
    """
    gains, holds = gains or {}, holds or {}
    lines = ["static linearity core", f".include {header}", f".include {netlist}", f".include {core}", "",
             f"vvdda  vdda  0  {supply:g}", "iiref  0  iref  10u", "riref  iref  0  100meg", "ciref  iref  0  1p", ""]
    for pin, changes in pins.items():
        lines += [f"vs_{pin}  s_{pin}  0  {pwl(changes, 1.0)}",
                  f"eg_{pin}  g_{pin}  h_{pin}  s_{pin}  0  {gains.get(pin, 0):g}",
                  f"vh_{pin}  h_{pin}  0  {holds.get(pin, 0):g}",
                  f"rp_{pin}  g_{pin}  {pin}  1k"]

    # Every latch holds code 0 at the operating point
    lines += [f".ic v(xanalog.xdriver{k}.s)=0 v(xanalog.xdriver{k}.sb)={supply:g}"
              f" v(xanalog.xdriver{k}.m)=0 v(xanalog.xdriver{k}.mb)={supply:g}" for k in range(DRIVERS + 1)]

    names = [f"u{k}" for k in range(UNARY)]
    complements = [f"ub{k}" for k in range(UNARY)]
    ports = " ".join(["vdda 0 iref clk", *names, *complements, *[f"b{j}" for j in range(BINARY)],
                      *[f"bb{j}" for j in range(BINARY)], "outp outn", *[f"park{k}" for k in range(DRIVERS)],
                      "spare_cal half pre_en az cmp_clk cmp_q", *[f"trim{i}" for i in range(TRIM_BITS * UNARY)]])
    lines += ["", f"xanalog {ports} zantrel_analog", "cpadp  outp  0  0.5p", "cpadn  outn  0  0.5p", ""]

    saves = ["v(outp)", "v(outn)", "v(xanalog.pre_p)", "v(xanalog.pre_n)", "v(cmp_q)",
             "v(xanalog.sense_a)", "v(xanalog.sense_b)", "v(xanalog.vl)", "v(xanalog.vbn)", "v(xanalog.vbc)"]
    saves += [f"v(xanalog.{name}{k})" for k in range(UNARY) for name in ("swp", "swn")]
    saves += [f"v(xanalog.{name}{j})" for j in range(BINARY) for name in ("bswp", "bswn")]
    saves += [vector for _, vector in currents()]
    lines += [".save " + " ".join(saves), ".end"]
    return "\n".join(lines) + "\n"


def gate(session, pins, level):
    """Plays the schedules of pins at level, or holds them with level 0."""
    for pin in pins:
        session.command(f"alter eg_{pin} gain={level:g}")


def hold(session, pin, level):
    session.command(f"alter vh_{pin} dc={level:g}")


# ------------------------------------------------------------------------------
# Trim from the first transient
# ------------------------------------------------------------------------------

def sample(record, name, instants):
    return measure.sample(record["time"], record[name], np.asarray(instants, float) * 1e-9)


def reference(record, instants):
    """Binary cells and spare unit in trim mode: sixteen units into sense_b."""
    return sum(sample(record, f"bcal{j}", instants) for j in range(BINARY)) + sample(record, "spare", instants)


def chain_levels(record, reads):
    """Each cell's cascode current over the reference at every chain code, late and early."""
    late = [reads[f"chain{index}"] for index in range(len(CHAIN))]
    early = [reads[f"chain{index}_early"] for index in range(len(CHAIN))]
    levels = {}
    for name, instants in (("late", late), ("early", early)):
        ref = reference(record, instants)
        levels[name] = np.array([sample(record, f"cas{k}", instants) / ref for k in range(UNARY)])
    half = sample(record, "halfstep", late) / reference(record, late)
    return levels["late"], levels["early"], float(np.mean(half)), float(np.mean(reference(record, late)))


def comparisons(record, reads, supply):
    """Sense and preamp figures at the residual cell's comparisons."""
    instants = np.array([reads[f"compare{index}"] for index in range(len(RESIDUAL_CODES))]) - 0.1
    sense_a = sample(record, "sense_a", instants)
    sense_b = sample(record, "sense_b", instants)
    into_a = sum(sample(record, f"cal{k}", instants) for k in range(UNARY))
    into_b = reference(record, instants) + sample(record, "halfstep", instants)
    parked = [f"iswp{RESIDUAL_CELL}", f"iswn{RESIDUAL_CELL}"] + [f"ibsw{side}{j}" for j in range(BINARY) for side in "pn"]
    return {
        "inputs": sense_a - sense_b,
        "outputs": sample(record, "pre_p", instants) - sample(record, "pre_n", instants),
        "sense_a_ohms": float(np.mean((supply - sense_a) / into_a)),
        "sense_b_ohms": float(np.mean((supply - sense_b) / into_b)),
        "parked": float(np.max(sum(np.abs(sample(record, name, instants)) for name in parked))),
        "trim_mode_level": float(sample(record, f"cas{RESIDUAL_CELL}", instants[:1])[0] / reference(record, instants[:1])[0]),
    }


def trim(record, reads, supply=TRIM_SUPPLY):
    """Codes of every cell from the tester's computed decisions, with figures."""
    late, early, half, unit = chain_levels(record, reads)
    compared = comparisons(record, reads, supply)
    residual, gain = measure.residual_offset(compared["inputs"], compared["outputs"])
    ohms_a, ohms_b = compared["sense_a_ohms"], compared["sense_b_ohms"]

    levels = [measure.code_levels(*measure.chain_weights(CHAIN, late[k])) for k in range(UNARY)]
    offsets = {"preamp": residual, "plus": residual + COMPARATOR_OFFSET_SENSE,
               "minus": residual - COMPARATOR_OFFSET_SENSE, "ideal": 0.0}
    codes, visited, thresholds = {}, [], {}
    for name, offset in offsets.items():
        thresholds[name] = (ohms_b * (1 + half) + offset / unit) / ohms_a
        codes[name] = [measure.tester_code(levels[k], thresholds[name]) for k in range(UNARY)]
    codes["nearest"] = [int(np.argmin(np.abs(levels[k] - 1))) for k in range(UNARY)]
    for k in range(UNARY):
        trial = 0
        for bit in reversed(range(TRIM_BITS)):
            visited.append(levels[k][trial | 1 << bit])
            trial |= ((codes["preamp"][k] >> bit) & 1) << bit

    # sense levels of every computed comparison, for the preamp's input range
    sense_a = supply - ohms_a * unit * np.array(visited)
    sense_b = supply - ohms_b * unit * (1 + half)
    common_mode = 0.5 * (sense_a + sense_b)

    # the chain's own code 16 against the residual cell's trim mode read
    chain16 = late[RESIDUAL_CELL][CHAIN.index(NOMINAL_CODE)]
    return {
        "codes": codes,
        "levels": [list(map(float, values)) for values in levels],
        "residues": [float((levels[k][codes["preamp"][k]] - 1) * UNARY_LSB) for k in range(UNARY)],
        "figures": {
            "preamp_residual_mv": residual * 1e3,
            "preamp_gain": gain,
            "sense_a_ohms": ohms_a,
            "sense_b_ohms": ohms_b,
            "half_step_lsb": half * UNARY_LSB,
            "chain_settle_lsb": measure.worst((late - early) * UNARY_LSB),
            "trim_mode_difference_lsb": (compared["trim_mode_level"] - chain16) * UNARY_LSB,
            "parked_current_lsb": compared["parked"] / (unit / UNARY_LSB),
            "preamp_common_mode_min_v": float(common_mode.min()),
            "preamp_common_mode_max_v": float(common_mode.max()),
            "codes_differing_from_ideal": sum(a != b for a, b in zip(codes["preamp"], codes["ideal"])),
            "codes_not_nearest": sum(a != b for a, b in zip(codes["preamp"], codes["nearest"])),
            "rounding_point_lsb": (thresholds["preamp"] - 1) * UNARY_LSB,
        },
    }


# ------------------------------------------------------------------------------
# Sweep from the second transient
# ------------------------------------------------------------------------------

def gate_check(record, reads, supply):
    """Every switch gate at its code's level where the code is read."""
    low = sample(record, "vl", reads) + GATE_MARGIN
    pairs = [(f"swp{k}", f"swn{k}") for k in range(UNARY)] + [(f"bswp{j}", f"bswn{j}") for j in range(BINARY)]
    for k, (positive, negative) in enumerate(pairs):
        wanted = np.array([wanted_states(code)[k] for code in SWEEP_CODES], bool)
        up, down = sample(record, positive, reads), sample(record, negative, reads)
        high = np.where(wanted, up, down)
        other = np.where(wanted, down, up)
        bad = np.nonzero((high < supply - GATE_MARGIN) | (other > low))[0]
        if bad.size:
            index = int(bad[0])
            raise MeasureError(f"code {SWEEP_CODES[index]}: switch gates of driver {k} do not hold the code "
                               f"({high[index]:.3f} V and {other[index]:.3f} V)")


def sweep(record, reads):
    """Outputs of the weight codes, check codes, and the settling of each read."""
    late = sample(record, "outn", reads) - sample(record, "outp", reads)
    early = sample(record, "outn", reads - SETTLE_NS) - sample(record, "outp", reads - SETTLE_NS)
    weights = {code: value for code, value in zip(SWEEP_CODES, late) if code in WEIGHT_CODES}
    checks = {code: value for code, value in zip(SWEEP_CODES[len(WEIGHT_CODES):], late[len(WEIGHT_CODES):])}
    checks[255] = weights[255]
    lsb = (weights[255] - weights[0]) / 255
    return weights, checks, float(np.max(np.abs(late - early)) / lsb)


def shifted(outputs, levels, codes, new_codes, lsb):
    """The transfer curve with the trim codes changed, from each cell's own
    computed levels: a unary cell adds its change to every code above it."""
    result = np.array(outputs, float)
    for cell, (old, new) in enumerate(zip(codes, new_codes)):
        result[np.arange(256) >> 4 > cell] += (levels[cell][new] - levels[cell][old]) * UNARY_LSB * lsb
    return result


def linearity(outputs):
    inl, dnl = measure.inl_dnl(outputs)
    return {"inl": measure.worst(inl), "dnl": measure.worst(dnl)}


def transfer(weights, checks, trimmed):
    """INL and DNL of the held codes and of the other code sets, with the
    superposition error added because only the sweep codes are converted."""
    outputs = measure.superpose(weights)
    lsb = (weights[255] - weights[0]) / 255
    errors = {code: float((outputs[code] - value) / lsb) for code, value in checks.items()}
    superposition = measure.worst(list(errors.values()))
    codes, levels = trimmed["codes"], trimmed["levels"]
    variants = {name: linearity(shifted(outputs, levels, codes["preamp"], codes[name], lsb))
                for name in ("preamp", "plus", "minus")}
    untrimmed = linearity(shifted(outputs, levels, codes["preamp"], [NOMINAL_CODE] * UNARY, lsb))
    nearest = linearity(shifted(outputs, levels, codes["preamp"], codes["nearest"], lsb))
    unary = np.diff([weights[0]] + [weights[16 * m] for m in range(1, 16)]) / lsb
    return {
        "inl_lsb": max(v["inl"] for v in variants.values()) + superposition,
        "dnl_lsb": max(v["dnl"] for v in variants.values()) + superposition,
        "inl_untrimmed_lsb": untrimmed["inl"] + superposition,
        "dnl_untrimmed_lsb": untrimmed["dnl"] + superposition,
        "inl_preamp_only_lsb": variants["preamp"]["inl"] + superposition,
        "inl_nearest_codes_lsb": nearest["inl"] + superposition,
        "superposition_error_lsb": superposition,
    }, errors, outputs, unary


# ------------------------------------------------------------------------------
# Temperature check
# ------------------------------------------------------------------------------

def fresh_point(folder, text, names):
    """Operating point of the same deck in a new ngspice run: name to value.

    It is the first point of a transient, as in the session, so that the .ic
    lines hold every latch driver at code 0; a plain op ignores them and may
    settle a holding latch in another state.
    """
    path = folder / "static_linearity_fresh.sp"
    control = [".control", f"option rshunt={RSHUNT_OHMS:g}", f"option reltol={SWEEP_RELTOL:g}", "tran 1p 2p"]
    for index, (_, name) in enumerate(names):
        control += [f"let probe_{index} = {name}", f"print probe_{index}[0]"]
    path.write_text(text.replace(".end\n", "\n".join(control + [".endc", ".end"]) + "\n"))
    log = folder / "static_linearity_fresh.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    values = {}
    for index, (label, _) in enumerate(names):
        found = re.search(rf"probe_{index}\[0\]\s*=\s*([-+0-9.eE]+)", output)
        if found:
            values[label] = float(found.group(1))
    if status != 0 or len(values) != len(names):
        raise MeasureError(f"the fresh run at the corner failed (exit {status}) or printed no "
                           f"{', '.join(label for label, _ in names if label not in values)}; see {log.name}")
    return values


def held_level(pin, codes, logic):
    """Level of a tester pin in the second transient: the trim codes, everything else low."""
    if pin.startswith("trim"):
        cell, bit = divmod(int(pin[4:]), TRIM_BITS)
        return logic * ((codes[cell] >> bit) & 1)
    return 0.0


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

def record_of(session, names):
    record = {"time": session.vector("time")}
    record.update({name: session.vector(vector) for name, vector in names})
    return record


def voltages():
    names = [("sense_a", "xanalog.sense_a"), ("sense_b", "xanalog.sense_b"), ("pre_p", "xanalog.pre_p"),
             ("pre_n", "xanalog.pre_n"), ("vl", "xanalog.vl"), ("vbn", "xanalog.vbn"), ("vbc", "xanalog.vbc"),
             ("outp", "outp"), ("outn", "outn")]
    names += [(f"{name}{k}", f"xanalog.{name}{k}") for k in range(UNARY) for name in ("swp", "swn")]
    names += [(f"{name}{j}", f"xanalog.{name}{j}") for j in range(BINARY) for name in ("bswp", "bswn")]
    return names



def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, header, netlist, core, temp, supply, logic):
    """Trim at 27 C and 1.20 V, then the codes held and swept at the corner.

    Returns the trim result, the sweep result with its figures, and the
    reason the run fails (None when it does not). Both records and both
    results are written into folder.
    """
    trim_pins, trim_reads, trim_stop = trim_schedule()
    sweep_pins, sweep_reads, sweep_stop = sweep_schedule(SWEEP_CODES)
    path = folder / "static_linearity.sp"
    path.write_text(deck(header, netlist, core, {**trim_pins, **sweep_pins}))
    names = voltages() + currents()

    started = time.process_time()
    session = Session(folder / "static_linearity.log")
    try:
        session.command(f"source {path}")

        # trim at 27 C and 1.20 V. A shunt of 1 Tohm on every node (at most
        # 1.3 pA, 1e-6 of a unit) lets the operating point of the drawn array
        # converge at slow, where gmin and source stepping both failed.
        session.command(f"option rshunt={RSHUNT_OHMS:g}")
        session.command(f"option temp={TRIM_TEMP:g}")
        session.command(f"alter vvdda dc={TRIM_SUPPLY:g}")
        gate(session, trim_pins, TRIM_SUPPLY)
        session.command(f"option reltol={TRIM_RELTOL:g}")
        session.command(f"option trtol={TRIM_TRTOL:g}")
        session.command(f"tran {TRAN_STEP_NS:g}n {trim_stop:.3f}n 0 {MAX_STEP_NS:g}n")
        trim_record = record_of(session, names)
        np.savez_compressed(folder / "static_linearity_trim.npz", **trim_record)
        trimmed = trim(trim_record, trim_reads)
        (folder / "static_linearity_trim.json").write_text(json.dumps(trimmed, indent=1))
        trim_cpu = time.process_time() - started
        print(f"trim transient done, {trim_cpu:.0f} s", file=sys.stderr, flush=True)

        # codes held, the sweep at the corner
        codes = trimmed["codes"]["preamp"]
        gate(session, trim_pins, 0)
        for pin in trim_pins:
            hold(session, pin, held_level(pin, codes, logic))
        session.command(f"option temp={temp:g}")
        session.command(f"alter vvdda dc={supply:g}")
        gate(session, sweep_pins, logic)
        session.command(f"option reltol={SWEEP_RELTOL:g}")
        session.command(f"option trtol={SWEEP_TRTOL:g}")
        session.command(f"tran {TRAN_STEP_NS:g}n {sweep_stop:.3f}n 0 {MAX_STEP_NS:g}n")
        record = record_of(session, names)
        np.savez_compressed(folder / "static_linearity_sweep.npz", **record)
        print(f"sweep transient done, {time.process_time() - started:.0f} s", file=sys.stderr, flush=True)
    finally:
        session.flush()

    gate_check(record, sweep_reads, supply)
    weights, checks, settle = sweep(record, sweep_reads)
    figures, errors, outputs, unary = transfer(weights, checks, trimmed)

    # the same deck run fresh at the corner
    probes = [("vbn", "v(xanalog.vbn)"), ("cell0", device("xunary0.xcas"))]
    held = deck(header, netlist, core, {**trim_pins, **sweep_pins}, gains={pin: logic for pin in sweep_pins},
                holds={pin: held_level(pin, codes, logic) for pin in trim_pins}, supply=supply)
    fresh = fresh_point(folder, held, probes)
    in_session = {"vbn": record["vbn"][0], "cell0": record["cas0"][0]}
    mismatch = {label: abs(in_session[label] / fresh[label] - 1) * 100 for label in fresh}

    figures.update(trimmed["figures"])
    figures.update({
        "sweep_settle_lsb": settle,
        "temperature_check_vbn_pct": mismatch["vbn"],
        "temperature_check_cell_pct": mismatch["cell0"],
        "residue_lsb": measure.worst(trimmed["residues"]),
        "trim_cpu_s": trim_cpu,
        "cpu_s": time.process_time() - started + child_cpu(),
    })
    result = {"codes": trimmed["codes"], "residues": trimmed["residues"], "levels": trimmed["levels"],
              "weights": {str(k): v for k, v in weights.items()}, "superposition_errors": errors,
              "unary_weights_lsb": list(unary), "outputs": list(outputs), "figures": figures,
              "fresh": fresh, "in_session": in_session}
    (folder / "static_linearity.json").write_text(json.dumps(result, indent=1))

    # The figures are printed before either check fails the run
    failure = None
    if max(mismatch.values()) > TEMPERATURE_TOLERANCE_PCT:
        failure = (f"after the temperature change the session differs from a fresh run by "
                   f"{max(mismatch.values()):.3f}%, more than {TEMPERATURE_TOLERANCE_PCT}%")
    elif settle > SETTLE_TOLERANCE_LSB:
        failure = f"a sweep code moved {settle:.4f} LSB in the last {SETTLE_NS:g} ns of its hold"
    return trimmed, result, failure


# ------------------------------------------------------------------------------
# Decisions of the on-chip search, the tester's way
# ------------------------------------------------------------------------------

def search_margins(drop_a, drop_b, cell, reference_current, residual):
    """What the tester method decides at each comparison of an on-chip search.

    Each sense resistor takes one value for the whole search, the median of
    its drop over its current, so the decision rests on the cell and reference
    currents, the resistor values and the preamp's residual offset, as in the
    trim above. A positive margin keeps the trial bit.
    """
    ohms_a = float(np.median(drop_a / cell))
    ohms_b = float(np.median(drop_b / reference_current))
    return ohms_b * reference_current - ohms_a * cell + residual


def search_agreement(margins, kept):
    """Whether the tester method reaches the on-chip code, and how many of
    its differing decisions lie outside the comparator's three-sigma offset."""
    differing = (np.asarray(margins) > 0) != np.asarray(kept)
    outside = int(np.sum(differing & (np.abs(margins) > COMPARATOR_OFFSET_SENSE)))
    return not differing.any(), outside
