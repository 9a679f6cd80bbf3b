# ==============================================================================
# blockrun.py   Model parameters from mismatch-free copies of the cell
# ==============================================================================

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from citar.challenges import CHALLENGE_B
from citar.spice import SimulationError, kit_mismatch, parse_figures, run_deck

ROLES = ("inverter_nmos", "inverter_pmos", "switch_nmos", "switch_pmos",
         "disabled_inverter_nmos", "disabled_inverter_pmos", "precharge")
PMOS_ROLES = ("inverter_pmos", "switch_pmos", "disabled_inverter_pmos", "precharge")
ENABLED_ROLES = ("inverter_nmos", "inverter_pmos", "switch_nmos", "switch_pmos")
REFERENCE_ROLE = {role: "inverter_pmos" if role in PMOS_ROLES else "inverter_nmos" for role in ROLES}

COPY      = "xcopy"
CHALLENGE = CHALLENGE_B
EXTRA_BIT = 12                     # R4 joins B in the unbalance run

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------
PRE_AT     = 0.2e-9
PRE_EDGE   = 150e-12
FIRST_SPAN = 2e-9
FIND_SPAN  = 10e-9
PRINT_STEP = "10p"
MAX_STEP   = "0.2n"

# A long run first stops FIRST_SPAN after PRE, and is run again over
# FIND_SPAN only when its split has not reached its level by then. Both runs
# take the same time steps up to the earlier end, so the crossing is the same.

# The reference is balanced by a current into Q before anything is probed,
# in two secant steps read where the split first reaches BALANCE_SPLIT. A
# balanced cell races long enough for the PMOS to conduct, so the probe,
# where the known current alone has split Q and QB by PROBE_SPLIT, weighs the
# PMOS as the decision does. An unbalanced reference regenerates before the
# PMOS turn on at ss_cold and gave a PMOS share of a third of the settled one.
BALANCE_SPLIT = 0.025
BALANCE_STEPS = (20e-9, 2e-9)
PROBE_SPLIT   = 0.025

# At the probe the balanced reference must stay within this share of PROBE_SPLIT.
BALANCED = 0.25

# The extra column of the unbalance run is read where it splits the cell by
# this much, long before the probe time, against an inverter NMOS step of
# FINDING_STEP from the unbalanced reference.
UNBALANCE_SPLIT = 0.05
FINDING_STEP    = 1e-3

# The probe runs stop this long after the probe time, which each of them
# holds as a breakpoint, so no reading is interpolated.
PROBE_MARGIN = 20e-12

# Steps of the probe runs, each about as large in MF as KNOWN_CURRENT, so
# that every reading at the probe stays linear.
DELVTO_STEP   = 0.1e-3
FACTUO_STEP   = 0.0005
WIDTH_STEP    = 0.4e-9
LENGTH_STEP   = 0.2e-9
KNOWN_CURRENT = 5e-9

# Vectors of the constant plot, which outlive the run that sets them
CONSTANT_VECTORS = ("t_probe", "t_stop", "t_read", "t_end", "i_bal", "i_probe", "i_known", "trial",
                    "s_low", "s_high")

# A reading left at this value means that its measure failed.
UNREAD = 99.0


@dataclass(frozen=True)
class Move:
    name:  str            # run name, e.g. delvto_switch_nmos
    lines: tuple          # alter lines that set the run up
    undo:  tuple          # alter lines that restore the copy


@dataclass
class Parameters:
    wf:        float
    offset:    float                       # V of MF, every challenge
    noise:     float                       # V of MF, estimate from .noise
    unbalance: float                       # V of MF per enabled column
    weight:    dict
    idgm:      dict                        # V
    kw:        dict                        # V/m
    kl:        dict                        # V/m
    sizes:     dict                        # width_nmos and so on, m
    sigmas:    dict                        # sigma_delvto_nmos and so on
    columns:   list = field(default_factory=lambda: [0.0] * 16)   # V of MF for each enabled bit
    extra:     dict = field(default_factory=dict)


def kit_name(device, instance=COPY):
    return f"@n.{instance}.{device.path}.nsg13_lv_{device.kind}"


# ------------------------------------------------------------------------------
# devices of each role
# ------------------------------------------------------------------------------
def role_devices(stacks, singles, challenge=CHALLENGE):
    """Devices of each role under a challenge, each with the sign of its step:
    +1 in a stack that drives Q, -1 in one that drives QB."""
    if not 0 < challenge <= 0xFFFF:
        raise ValueError(f"challenge {challenge!r} is not a 16-bit word")
    out = {role: [] for role in ROLES}
    for bit, (side, devices) in sorted(stacks.items()):
        sign = 1 if side == "left" else -1
        enabled = challenge >> bit & 1
        for role, device in devices.items():
            if enabled:
                out[role].append((device, sign))
            elif role.startswith("inverter"):
                out[f"disabled_{role}"].append((device, sign))
    out["precharge"] = [(singles["precharge_left"], 1), (singles["precharge_right"], -1)]
    for role, devices in out.items():
        if not devices:
            raise ValueError(f"challenge 0x{challenge:04X} leaves no device in role {role}")
    return out


def steps(geometry=()):
    """(parameter, step, roles) of the probe runs, W and L only for the roles in geometry."""
    unknown = set(geometry) - set(ROLES)
    if unknown:
        raise ValueError(f"no role named {sorted(unknown)}")
    out = [("delvto", DELVTO_STEP, ROLES), ("factuo", FACTUO_STEP, ROLES)]
    chosen = tuple(role for role in ROLES if role in geometry)
    return out + ([("w", WIDTH_STEP, chosen), ("l", LENGTH_STEP, chosen)] if chosen else [])


def nominal(device, parameter):
    return {"delvto": 0.0, "factuo": 1.0, "w": device.width, "l": device.length}[parameter]


def moves(roles, geometry=()):
    """Every probe run after the reference, each role stepped up on the Q side
    and down on the QB side."""
    out = []
    for parameter, step, stepped in steps(geometry):
        for role in stepped:
            lines = tuple(f"alter {kit_name(device)}[{parameter}] = {nominal(device, parameter) + sign * step:.6e}"
                          for device, sign in roles[role])
            undo = tuple(f"alter {kit_name(device)}[{parameter}] = {nominal(device, parameter):.6e}"
                         for device, _ in roles[role])
            out.append(Move(f"{parameter}_{role}", lines, undo))
    return out


def mismatch_free(devices):
    """Alter lines that give every device of the copy its drawn values."""
    lines = []
    for device in devices:
        name = kit_name(device)
        lines += [f"alter {name}[{parameter}] = {nominal(device, parameter):.6e}"
                  for parameter in ("delvto", "factuo", "w", "l")]
    return lines


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def circuit(header, netlist, challenge, vdd, pre_static=False):
    """One copy of the cell with its line drives; PRE is held high for .noise."""
    ports = " ".join(f"copy_c{bit}" for bit in range(16)) + " " + " ".join(f"copy_cb{bit}" for bit in range(16))
    pre = f"{vdd}" if pre_static else f"PWL(0 0 {PRE_AT:.4e} 0 {PRE_AT + PRE_EDGE:.4e} {vdd})"
    lines = [f"* CITAR block run, challenge 0x{challenge:04X}",
             f".include {header}",
             f".include {netlist}",
             ".option method=gear reltol=1e-4",
             f"VDD vdd 0 {vdd}",
             f"VPRE copy_pre_drive 0 {pre}",
             "RPRE copy_pre_drive copy_pre 100",
             "VWL copy_wl 0 0",
             "RBL copy_bl vdd 20k",
             "RBLB copy_blb vdd 20k",
             "VMARK copy_mark 0 PWL(0 0 1 0)",
             "RMARK copy_mark 0 1k",
             f"IKNOWN {COPY}.qb {COPY}.q dc 0 ac 1"]
    for bit in range(16):
        value = challenge >> bit & 1
        lines += [f"VC{bit} copy_c_drive{bit} 0 {vdd * value}",
                  f"RC{bit} copy_c_drive{bit} copy_c{bit} 500",
                  f"XLC{bit} copy_c{bit} 0 cparasitic C=290f",
                  f"VCB{bit} copy_cb_drive{bit} 0 {vdd * (1 - value)}",
                  f"RCB{bit} copy_cb_drive{bit} copy_cb{bit} 500"]
    lines.append(f"{COPY.upper()} copy_bl copy_blb copy_wl copy_pre {ports} vdd 0 puf_cell")
    return "\n".join(lines) + "\n"


def reading_lines(name):
    return [f"let split = v({COPY}.q) - v({COPY}.qb)",
            f"let reading = {UNREAD}",
            "meas tran reading find split at=$&t_probe",
            f'echo "blockrun_{name} = $&reading"']


def long_run(level, vector="size"):
    """A run to FIRST_SPAN after PRE, repeated to FIND_SPAN if the split stays below level."""
    short_run = f"tran {PRINT_STEP} {PRE_AT + FIRST_SPAN:.4e} 0 {MAX_STEP}"
    run = f"tran {PRINT_STEP} {PRE_AT + FIND_SPAN:.4e} 0 {MAX_STEP}"
    size = f"let {vector} = abs(v({COPY}.q) - v({COPY}.qb))"
    return [short_run, size, f"if vecmax({vector}) lt {level}", f"  {run}", f"  {size}", "end"]


def challenge_lines(challenge, vdd):
    """Alter lines that put a challenge on the line drives of the copy."""
    if not 0 < challenge <= 0xFFFF:
        raise ValueError(f"challenge {challenge!r} is not a 16-bit word")
    lines = []
    for bit in range(16):
        value = challenge >> bit & 1
        lines += [f"alter vc{bit} dc = {vdd * value}", f"alter vcb{bit} dc = {vdd * (1 - value)}"]
    return lines


def measured_split(name, at):
    """Q - QB into the constant vector name, at a time in seconds or in the constant vector at."""
    when = f"{at:.4e}" if isinstance(at, float) else f"$&{at}"
    return [f"let split = v({COPY}.q) - v({COPY}.qb)",
            f"let m_value = {UNREAD}",
            f"meas tran m_value find split at={when}",
            f"let {name} = m_value"]


def balance_lines(name, reference_file=None):
    """Secant steps on the current into Q that balance the copy, left in i_bal.

    Each step reads the split where it first reaches BALANCE_SPLIT (or at the
    end of the run), then again with a trial current towards balance, and
    moves i_bal to the zero of the line through both readings.
    """
    out = ["let i_bal = 0"]
    for index, step in enumerate(BALANCE_STEPS):
        out += ["alter @iknown[dc] = $&i_bal", *long_run(BALANCE_SPLIT)]
        if index == 0 and reference_file:
            out.append(f"wrdata {reference_file} v({COPY}.q) v({COPY}.qb)")
        out += [f"let t_read = {PRE_AT + FIND_SPAN - PROBE_MARGIN:.4e}",
                f"if vecmax(size) gt {BALANCE_SPLIT}",
                f"  meas tran m_time when size={BALANCE_SPLIT} rise=1 from={PRE_AT:.4e}",
                "  let t_read = m_time",
                "end",
                *measured_split("s_low", "t_read"),
                f"let trial = i_bal + {step:.4e}",
                "if s_low gt 0",
                f"  let trial = i_bal - {step:.4e}",
                "end",
                f"let t_end = t_read + {PROBE_MARGIN:.4e}",
                "alter @iknown[dc] = $&trial",
                f"tran {PRINT_STEP} $&t_end 0 {MAX_STEP}",
                *measured_split("s_high", "t_read"),
                f"if s_low eq {UNREAD} | s_high eq {UNREAD} | s_high eq s_low",
                f'  echo "block run: balance of {name} read no slope"',
                "  quit 1",
                "end",
                "let i_bal = i_bal - (trial - i_bal)*s_low/(s_high - s_low)"]
    return out + ["alter @iknown[dc] = 0", f'echo "blockrun_balance_{name} = $&i_bal"']


def control(devices, roles, vdd, challenge=CHALLENGE, geometry=(), with_unbalance=True, offsets=()):
    """Control lines of the block run, for the circuit of circuit() at challenge.

    offsets are further (name, challenge) pairs whose balancing current is
    measured after the probe runs.
    """
    probe_run = f"tran {PRINT_STEP} $&t_stop 0 {MAX_STEP}"
    check = kit_name(devices[0])
    out = [f"save v({COPY}.q) v({COPY}.qb)", *mismatch_free(devices),
           f"let drawn_error = abs({check}[delvto]) + abs({check}[factuo] - 1)",
           'echo "blockrun_drawn_error = $&drawn_error"',
           # vectors of the constant plot survive the runs that follow
           "setplot const", *[f"let {vector} = -1" for vector in CONSTANT_VECTORS]]

    # unbalanced reference, inverter NMOS step and one column more on the right
    first = roles["inverter_nmos"]
    out += balance_lines("reference", "blockrun_reference.txt" if with_unbalance else None)
    out.append("let i_probe = i_bal")
    if with_unbalance:
        finding = [("inverter", tuple(f"alter {kit_name(d)}[delvto] = {s * FINDING_STEP:.6e}" for d, s in first),
                    tuple(f"alter {kit_name(d)}[delvto] = 0" for d, _ in first)),
                   ("unbalance", (f"alter vc{EXTRA_BIT} dc = {vdd}", f"alter vcb{EXTRA_BIT} dc = 0"),
                    (f"alter vc{EXTRA_BIT} dc = 0", f"alter vcb{EXTRA_BIT} dc = {vdd}"))]
        if challenge >> EXTRA_BIT & 1:
            raise ValueError(f"challenge 0x{challenge:04X} already enables the extra column R{EXTRA_BIT - 8}")
        for name, lines, undo in finding:
            out += [*lines, *long_run(UNBALANCE_SPLIT), f"wrdata blockrun_{name}.txt v({COPY}.q) v({COPY}.qb)", *undo]

    # probe time: the known current alone splits the balanced copy by PROBE_SPLIT
    out += [f"let i_known = i_probe + {KNOWN_CURRENT:.4e}",
            "alter @iknown[dc] = $&i_known", *long_run(PROBE_SPLIT),
            f"if vecmax(size) gt {PROBE_SPLIT}",
            f"  meas tran m_time when size={PROBE_SPLIT} rise=1 from={PRE_AT:.4e}",
            "  let t_probe = m_time",
            "end",
            "if t_probe lt 0",
            f'  echo "block run: the known current did not split the copy within {FIND_SPAN:.1e} s"',
            "  quit 1",
            "end",
            f"let t_stop = t_probe + {PROBE_MARGIN:.4e}",
            "alter @vmark[pwl] = [ 0 0 $&t_probe 0 $&t_stop 0 ]",
            'echo "blockrun_t_probe = $&t_probe"']

    # probe runs, every one on the balancing current
    out += ["alter @iknown[dc] = $&i_known", probe_run, *reading_lines("current"),
            "alter @iknown[dc] = $&i_probe", probe_run, *reading_lines("reference")]
    for move in moves(roles, geometry):
        out += [*move.lines, probe_run, *reading_lines(move.name), *move.undo]
    out.append("alter @iknown[dc] = 0")

    # balance of further challenges
    for name, word in offsets:
        out += [*challenge_lines(word, vdd), *balance_lines(name)]
    if offsets:
        out += challenge_lines(challenge, vdd)
    return out


def run_names(geometry=(), offsets=()):
    """Names that the block run prints, each after blockrun_."""
    names = ["drawn_error", "balance_reference", "t_probe", "current", "reference"]
    names += [f"{parameter}_{role}" for parameter, _, stepped in steps(geometry) for role in stepped]
    names += [f"balance_{name}" for name, _ in offsets]
    return [f"blockrun_{name}" for name in names]


def printed(log_text, geometry=(), offsets=()):
    """The block run's figures from an ngspice log, without their blockrun_ prefix."""
    figures = parse_figures(log_text, run_names(geometry, offsets))
    return {name[len("blockrun_"):]: value for name, value in figures.items()}


def deck(header, netlist, devices, roles, vdd, challenge=CHALLENGE, geometry=(), with_unbalance=True, offsets=()):
    return "\n".join([circuit(header, netlist, challenge, vdd).rstrip(),
                      ".control", "set num_threads=1",
                      *control(devices, roles, vdd, challenge, geometry, with_unbalance, offsets),
                      "quit 0", ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# readings
# ------------------------------------------------------------------------------
def read_waveform(path):
    """Time and Q - QB from a wrdata file of v(q) and v(qb)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"block run wrote no waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"waveform {path} is garbled: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise SimulationError(f"waveform {path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                              "expected time, Q, time, QB")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or not np.array_equal(time, data[:, 2]):
        raise SimulationError(f"waveform {path} does not run forward in one time base")
    return time, data[:, 1] - data[:, 3]


def first_crossing(time, split, level):
    """First time at which |split| reaches level, by linear interpolation."""
    size = np.abs(split)
    above = np.nonzero(size >= level)[0]
    if above.size == 0:
        raise ValueError(f"the split never reaches {level} V")
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (level - size[index - 1]) / (size[index] - size[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def readings(figures):
    """The probe readings as splits in V; every one must have been measured."""
    if abs(figures["drawn_error"]) > 1e-12:
        raise SimulationError(f"the copy is not mismatch-free after alter ({figures['drawn_error']:g})")
    out = {}
    for name, value in figures.items():
        if name in ("drawn_error", "t_probe") or name.startswith("balance_"):
            continue
        if not math.isfinite(value) or abs(value) >= UNREAD / 2:
            raise SimulationError(f"block run reading {name} was not measured")
        out[name] = value
    if "reference" in out and "current" in out and abs(out["reference"]) > BALANCED * PROBE_SPLIT:
        raise SimulationError(f"the balanced reference splits by {out['reference']:g} V at the probe, "
                              f"over {BALANCED * PROBE_SPLIT:g} V")
    return out


def counts(roles):
    return {role: len(devices) for role, devices in roles.items()}


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------
def per_device(values, device_counts, parameter, step, stepped=ROLES):
    """Q - QB per unit of parameter on one device of each role, stepped up on the Q side."""
    out = {}
    for role in stepped:
        count = device_counts[role]
        if count <= 0:
            raise ValueError(f"role {role} has no device")
        out[role] = (values[f"{parameter}_{role}"] - values["reference"]) / (count * step)
    return out


def derive(values, device_counts, geometry=()):
    """WF, gain, weights, Id/gm, KW, KL and offset from the probe readings.

    A left NMOS stepped up by dV moves MF by (1 - WF) dV and a left PMOS by
    -WF dV, and the split is the gain times MF. KW and KL of a role left out
    of geometry are zero.
    """
    per_threshold = per_device(values, device_counts, "delvto", DELVTO_STEP)
    per_factor = per_device(values, device_counts, "factuo", FACTUO_STEP)
    nmos, pmos = per_threshold["inverter_nmos"], per_threshold["inverter_pmos"]
    gain = nmos - pmos
    if not gain > 0:
        raise ValueError(f"inverter readings give no positive gain (NMOS {nmos:g}, PMOS {pmos:g} per V)")
    weight, idgm = {}, {}
    for role in ROLES:
        if per_threshold[role] == 0:
            raise ValueError(f"the delvto reading of {role} is zero, so its weight and Id/gm are undefined")
        weight[role] = per_threshold[role] / per_threshold[REFERENCE_ROLE[role]]
        # a factuo step of df acts as a threshold shift of -df * Id/gm
        idgm[role] = -per_factor[role] / per_threshold[role]

    # a W step of dw acts as a threshold shift of KW * dw, and an L step alike
    kw = {role: 0.0 for role in ROLES}
    kl = {role: 0.0 for role in ROLES}
    stepped = tuple(role for role in ROLES if role in geometry)
    if stepped:
        per_width = per_device(values, device_counts, "w", WIDTH_STEP, stepped)
        per_length = per_device(values, device_counts, "l", LENGTH_STEP, stepped)
        for role in stepped:
            kw[role] = per_width[role] / per_threshold[role]
            kl[role] = per_length[role] / per_threshold[role]
    return {"wf": -pmos / gain, "gain": gain, "weight": weight,
            "idgm": idgm, "kw": kw, "kl": kl, "per_threshold": per_threshold, "per_factor": per_factor}


def unbalance(reference, inverter, extra, inverter_count, wf):
    """MF of one more enabled column on the right, in V.

    Each waveform is (time, split). The extra column splits the cell by
    UNBALANCE_SPLIT long before the probe time, so it is compared with the
    inverter NMOS run at that earlier time, while both are still linear.
    """
    when = first_crossing(*extra, UNBALANCE_SPLIT)
    for name, (time, _) in (("reference", reference), ("inverter", inverter)):
        if not time[0] <= when <= time[-1]:
            raise ValueError(f"the {name} waveform ends at {time[-1]:g} s, before the unbalance time {when:g} s")
    base = np.interp(when, *reference)
    column = np.interp(when, *extra) - base
    stepped = np.interp(when, *inverter) - base
    if stepped == 0:
        raise ValueError("the inverter NMOS run has not split from the reference at the unbalance time")
    step_mf = inverter_count * (1 - wf) * FINDING_STEP
    return column / stepped * step_mf, when


def current_gain(values, gain):
    """V of MF per A of current into Q, from the known-current run."""
    per_ampere = (values["current"] - values["reference"]) / KNOWN_CURRENT
    if not per_ampere > 0:
        raise ValueError("a current into Q did not raise Q - QB in the block run")
    return per_ampere / gain


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
def noise_bandwidth(t_probe):
    """Noise bandwidth of the race from PRE to the probe time, 1/(2T)."""
    window = t_probe - (PRE_AT + PRE_EDGE / 2)
    if not window > 0:
        raise ValueError(f"probe time {t_probe:g} s lies before PRE")
    return 1 / (2 * window)


def noise_deck(header, netlist, devices, vdd, bandwidth):
    """The mismatch-free copy at its balanced point with the footer on, and
    .noise of Q - QB referred to the current source into Q."""
    if not bandwidth > 1e6:
        raise ValueError(f"noise bandwidth {bandwidth:g} Hz is below the 1 MHz start")
    half = vdd / 2
    return "\n".join([circuit(header, netlist, CHALLENGE, vdd, pre_static=True).rstrip(),
                      f".nodeset v({COPY}.q)={half} v({COPY}.qb)={half}",
                      ".control", "set num_threads=1", *mismatch_free(devices),
                      "op",
                      f"let balance = v({COPY}.q) - v({COPY}.qb)",
                      'echo "noise_balance = $&balance"',
                      f"noise v({COPY}.q, {COPY}.qb) iknown dec 20 1e6 {bandwidth:.4e}",
                      "let input_total = inoise_total",
                      'echo "noise_input = $&input_total"',
                      "quit 0", ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# parameter file
# ------------------------------------------------------------------------------
def kit_sigmas(width_nmos, length_nmos, width_pmos, length_pmos, table=None):
    """Device sigmas of the model's own draws, from the kit's mismatch coefficients."""
    table = kit_mismatch() if table is None else table
    out = {}
    for kind, width, length in (("nmos", width_nmos, length_nmos), ("pmos", width_pmos, length_pmos)):
        root_area = math.sqrt(width * length * 1e12)
        out[f"sigma_delvto_{kind}"] = table[(kind, "delvto")] / root_area
        out[f"sigma_factuo_{kind}"] = table[(kind, "factuo")] / root_area
    for name in ("dw", "dl"):
        if table[("nmos", name)] != table[("pmos", name)]:
            raise ValueError(f"the kit gives NMOS and PMOS different {name} sigmas, and the model takes one")
        out[f"sigma_{name}"] = table[("nmos", name)]
    return out


def role_sizes(roles):
    """Drawn (W, L) of each role; every device of a role must share them."""
    out = {}
    for role, devices in roles.items():
        sizes = {(device.width, device.length) for device, _ in devices}
        if len(sizes) != 1:
            raise ValueError(f"the {role} devices are not all one size: {sorted(sizes)}")
        out[role] = sizes.pop()
    return out


def drawn_sizes(roles):
    """Drawn W and L of each channel type, from which the model takes dW and dL."""
    sizes = role_sizes(roles)
    for role in ROLES:
        reference = REFERENCE_ROLE[role]
        if sizes[role] != sizes[reference]:
            raise ValueError(f"the {role} devices are {sizes[role]}, not the {reference} size {sizes[reference]}, "
                             "and the model takes one size per channel type")
    return {"width_nmos": sizes["inverter_nmos"][0], "length_nmos": sizes["inverter_nmos"][1],
            "width_pmos": sizes["inverter_pmos"][0], "length_pmos": sizes["inverter_pmos"][1]}


COLUMN_NAMES = [f"column_offset_{'left' if bit < 8 else 'right'}_{bit % 8}" for bit in range(16)]

PARAMETER_ORDER = (["wf", "offset", "noise", "unbalance"] + COLUMN_NAMES + [f"weight_{role}" for role in ROLES]
                   + [f"idgm_{role}" for role in ROLES] + [f"kw_{role}" for role in ROLES]
                   + [f"kl_{role}" for role in ROLES]
                   + ["width_nmos", "length_nmos", "width_pmos", "length_pmos",
                      "sigma_delvto_nmos", "sigma_delvto_pmos", "sigma_factuo_nmos", "sigma_factuo_pmos",
                      "sigma_dw", "sigma_dl"])


def parameter_text(parameters, title):
    values = {"wf": parameters.wf, "offset": parameters.offset, "noise": parameters.noise,
              "unbalance": parameters.unbalance, **parameters.sizes, **parameters.sigmas}
    values.update({f"weight_{role}": parameters.weight[role] for role in ROLES})
    values.update({f"idgm_{role}": parameters.idgm[role] for role in ROLES})
    values.update({f"kw_{role}": parameters.kw[role] for role in ROLES})
    values.update({f"kl_{role}": parameters.kl[role] for role in ROLES})
    if len(parameters.columns) != 16:
        raise ValueError(f"the model takes 16 column offsets, got {len(parameters.columns)}")
    values.update(zip(COLUMN_NAMES, parameters.columns))
    lines = [f"# {title}"]
    for name in PARAMETER_ORDER:
        if name not in values or not math.isfinite(values[name]):
            raise ValueError(f"model parameter {name} is {values.get(name, 'missing')}")
        lines.append(f"{name:<30}{values[name]:.6e}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def measure(folder, header, netlist, stacks, singles, devices, vdd, with_noise=True, geometry=ROLES,
            challenge=CHALLENGE, with_unbalance=True, offsets=()):
    """Block run and, with_noise, the noise run; returns Parameters."""
    folder = Path(folder)
    roles = role_devices(stacks, singles, challenge)
    text = deck(header, netlist, devices, roles, vdd, challenge, geometry, with_unbalance, offsets)
    run_deck(text, folder, "blockrun", run_names(geometry, offsets))
    figures = printed((folder / "blockrun.log").read_text(), geometry, offsets)
    return assemble(folder, header, netlist, roles, figures, vdd, devices if with_noise else None, geometry,
                    with_unbalance, offsets)


def assemble(folder, header, netlist, roles, figures, vdd, devices=None, geometry=(), with_unbalance=True,
             offsets=()):
    """Parameters from the printed figures and waveforms of a block run in
    folder; given the cell's devices, the noise run is made as well.

    The offset is that of the block run's own challenge, and extra["offsets"]
    holds that of every further challenge, each the MF that the current
    which balances it stands for.
    """
    folder = Path(folder)
    values = readings(figures)
    device_counts = counts(roles)
    derived = derive(values, device_counts, geometry)
    per_ampere = current_gain(values, derived["gain"])
    extra = {"gain": derived["gain"], "t_probe": figures["t_probe"], "mf_per_ampere": per_ampere,
             "offsets": {name: -figures[f"balance_{name}"] * per_ampere for name, _ in offsets}}

    column = 0.0
    if with_unbalance:
        waveforms = {name: read_waveform(folder / f"blockrun_{name}.txt")
                     for name in ("reference", "inverter", "unbalance")}
        column, when = unbalance(waveforms["reference"], waveforms["inverter"], waveforms["unbalance"],
                                 device_counts["inverter_nmos"], derived["wf"])
        extra["t_unbalance"] = when

    noise = 0.0
    if devices is not None:
        bandwidth = noise_bandwidth(figures["t_probe"])
        result = run_deck(noise_deck(header, netlist, devices, vdd, bandwidth), folder, "noise",
                          ["noise_balance", "noise_input"])
        # .noise refers the noise of every device to a current into Q over the bandwidth 1/(2T) of the race
        # to the probe time; the known-current run turns that current into volts of MF.
        noise = result["noise_input"] * per_ampere
        extra.update(noise_bandwidth=bandwidth, noise_balance=result["noise_balance"],
                     noise_input=result["noise_input"])
    return Parameters(wf=derived["wf"], offset=-figures["balance_reference"] * per_ampere, noise=noise,
                      unbalance=column, weight=derived["weight"], idgm=derived["idgm"], kw=derived["kw"],
                      kl=derived["kl"], sizes=drawn_sizes(roles), sigmas=kit_sigmas(**drawn_sizes(roles)),
                      extra=extra)


# ------------------------------------------------------------------------------
# offsets of the columns
# ------------------------------------------------------------------------------
def enabled_bits(challenge):
    return [bit for bit in range(16) if challenge >> bit & 1]


def column_offsets(measured):
    """A constant and 16 column terms whose sums give the measured offsets.

    measured maps challenges to their offsets. Balanced challenges cannot
    tell a left term raised by x from a right term lowered by x, so of all
    fits the one with the least sum of squares is taken. Returns (constant,
    terms, residuals by challenge).
    """
    words = sorted(measured)
    if len(words) < 17:
        raise ValueError(f"a constant and 16 column terms need at least 17 challenges, got {len(words)}")
    matrix = np.zeros((len(words), 17))
    for row, word in enumerate(words):
        matrix[row, 0] = 1.0
        for bit in enabled_bits(word):
            matrix[row, 1 + bit] = 1.0
    target = np.array([measured[word] for word in words])
    if np.linalg.matrix_rank(matrix) < 16:
        raise ValueError("the challenges do not tell the column terms apart")
    solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
    residuals = dict(zip(words, matrix @ solution - target))
    return float(solution[0]), [float(value) for value in solution[1:]], residuals


def two_challenge_offsets(first, first_offset, second, second_offset):
    """Column terms that give two challenges exactly their offsets.

    Each offset is spread evenly over the columns that one challenge enables
    and the other does not, so both challenges need such columns.
    """
    own_first = [bit for bit in enabled_bits(first) if not second >> bit & 1]
    own_second = [bit for bit in enabled_bits(second) if not first >> bit & 1]
    if not own_first or not own_second:
        raise ValueError(f"0x{first:04X} and 0x{second:04X} share every column of one of them")
    terms = [0.0] * 16
    for bit in own_first:
        terms[bit] = first_offset / len(own_first)
    for bit in own_second:
        terms[bit] = second_offset / len(own_second)
    return terms


def one_column_pairs():
    """(name, challenge) of the fifteen runs with one column a side, Li with Ri
    and Li+1 with Ri, whose offsets set the column terms."""
    pairs = [(f"l{column}_r{column}", 1 << column | 1 << (8 + column)) for column in range(8)]
    pairs += [(f"l{column + 1}_r{column}", 1 << (column + 1) | 1 << (8 + column)) for column in range(7)]
    return pairs
