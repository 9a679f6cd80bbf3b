# ==============================================================================
# offset.py   Systematic offset of the cell against its mismatch sigma
# ==============================================================================

import math
from dataclasses import dataclass

from citar.finder import read_subcircuits, size
from citar.spice import device_sigmas, run_deck

INJECTION = "IINJ QB Q PWL(0 0 {tinj} 0 {tinj+10p} {iinj})"
PHASE = 50e-9
PRE_AT = 20e-9
SETTLE = 25e-9

# The sensitivity runs stop this long after the probe time, since the reading
# is taken there and the rest of the decision is not needed.
PROBE_MARGIN = 0.3e-9

# A 1 ns maximum step moved the sigma by 0.05% against 0.2 ns, at two thirds
# of the run time; the decision itself is stepped by the error control.
MAX_STEP = "1n"

# Q - QB that the known current may reach at the probe time, in V
LINEAR_SPLIT = 0.02


@dataclass(frozen=True)
class Probe:
    name:   str      # figure name, e.g. inverter_nmos_left2
    role:   str
    side:   str      # "left", "right" or "both"
    device: object   # finder.Device
    count:  int      # devices of the cell this reading stands for
    factor: bool     # its current factor is moved too


# ------------------------------------------------------------------------------
# challenge and devices
# ------------------------------------------------------------------------------
def side_columns(challenge):
    """Enabled and disabled columns of one side of a balanced challenge."""
    if not 0 <= challenge <= 0xFFFF:
        raise ValueError(f"challenge {challenge!r} is not 16 bits")
    left = challenge & 0xFF
    right = challenge >> 8
    if bin(left).count("1") != bin(right).count("1") or left == 0:
        raise ValueError(f"challenge 0x{challenge:04X} is not balanced")
    columns = {}
    for side, bits in (("left", left), ("right", right)):
        enabled = [column for column in range(8) if bits >> column & 1]
        disabled = [column for column in range(8) if not bits >> column & 1]
        columns[side] = (enabled, disabled)
    return columns


def probes(cell, challenge):
    """Every device whose mismatch is read for a challenge.

    Each enabled column is read on its own, on both sides. A disabled column
    moves the decision only through leakage and gate load, so the first one
    of each side stands for all of that side, and its switches and the access
    devices, whose gates are off through the decision, are left out. The 16
    footer fingers are parallel on VG, so one stands for all. The current
    factor is moved on the first enabled column of each role and side only
    (factor=True), and its ratio to the threshold reading carries to the
    other columns of that role and side.
    """
    columns, singles, footers = cell
    out = []
    for side, (enabled, disabled) in side_columns(challenge).items():
        for index, column in enumerate(enabled):
            for role, device in columns[(side, column)].items():
                out.append(Probe(f"{role}_{side}{column}", role, side, device, 1, index == 0))
        if disabled:
            for role in ("inverter_pmos", "inverter_nmos"):
                device = columns[(side, disabled[0])][role]
                out.append(Probe(f"disabled_{role}_{side}{disabled[0]}", f"disabled_{role}", side, device,
                                 len(disabled), True))
        out.append(Probe(f"precharge_{side}", "precharge", side, singles[f"precharge_{side}"], 1, True))
    out.append(Probe("footer", "footer", "both", footers[0], len(footers), True))
    return out


def factor_weights(readings, probe_list):
    """Threshold and factor sensitivity of every probe, the factor one carried
    by role and side from the probe that moved it."""
    ratios = {}
    for probe in probe_list:
        if probe.factor:
            per_threshold, per_factor = readings[probe.name]
            ratios[(probe.role, probe.side)] = per_factor / per_threshold if per_threshold else 0.0
    out = {}
    for probe in probe_list:
        per_threshold, per_factor = readings[probe.name]
        if not probe.factor:
            if (probe.role, probe.side) not in ratios:
                raise ValueError(f"no factor reading for {probe.role} on the {probe.side} side")
            per_factor = per_threshold * ratios[(probe.role, probe.side)]
        out[probe.name] = (per_threshold, per_factor)
    return out


def offset_sigma(sensitivities, probe_list, table):
    """Offset sigma in A from each probe's sensitivity in A per V and A per unit factor."""
    total = 0.0
    for probe in probe_list:
        threshold_sigma, factor_sigma = device_sigmas(table, probe.device.kind, probe.device.width,
                                                      probe.device.length)
        per_threshold, per_factor = sensitivities[probe.name]
        total += probe.count * ((per_threshold * threshold_sigma) ** 2 + (per_factor * factor_sigma) ** 2)
    if total <= 0:
        raise ValueError("offset sigma came out as zero; no sensitivity was measured")
    return math.sqrt(total)


def worst_ratio(trips, sigmas):
    """The larger of |trip| / sigma over the challenges; both maps share keys."""
    if set(trips) != set(sigmas) or not trips:
        raise ValueError("trip currents and sigmas must cover the same challenges")
    return max(abs(trips[name]) / sigmas[name] for name in trips)


# ------------------------------------------------------------------------------
# wiring capacitance
# ------------------------------------------------------------------------------
def cell_capacitors(text, top="puf_cell"):
    """Capacitors inside the cell as (net, net, farad), nets in lower case."""
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise ValueError(f"no .subckt {top} in the netlist")
    out = []
    for line in subcircuits[top][1]:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line without a value: {line}")
        farad = size(words[3])
        out.append((words[1].lower(), words[2].lower(), farad))
    return out


def between(capacitors, first, second):
    """All capacitance between two nets, in farad."""
    return sum(value for one, two, value in capacitors if {one, two} == {first, second})


def matching(capacitors):
    """PRE-to-Q less PRE-to-QB, and all of Q less all of QB, in farad."""
    def total(net):
        return sum(value for one, two, value in capacitors if net in (one, two) and one != two)

    return (between(capacitors, "pre", "q") - between(capacitors, "pre", "qb"), total("q") - total("qb"),
            total("q"), total("qb"))


def coupling_difference(capacitors, net):
    """Coupling from net to Q less that from net to QB, in farad."""
    if not any(net in (one, two) for one, two, _ in capacitors):
        raise ValueError(f"no capacitor touches {net}")
    return between(capacitors, net, "q") - between(capacitors, net, "qb")


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def inject(netlist):
    """The cell netlist with the differential test current added inside puf_cell."""
    lines = netlist.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", "puf_cell"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            lines.insert(index, INJECTION)
            return "\n".join(lines) + "\n"
    raise ValueError("no .subckt puf_cell found in the netlist")


def stimulus(challenge, vdd):
    """One read of one cell: CB set, C released at 5 ns, PRE at 20 ns."""
    lines = [f"VDD vdd 0 {vdd}",
             f"VPRE pre_drive 0 PWL(0 0 {PRE_AT} 0 {PRE_AT + 150e-12} {vdd})",
             "RPRE pre_drive pre 100",
             "VWL wl 0 0",
             "RBL bl vdd 20k",
             "RBLB blb vdd 20k"]
    for bit in range(16):
        value = (challenge >> bit) & 1
        lines.append(f"VC{bit} c_drive{bit} 0 PWL(0 0 5n 0 6n {vdd * value})")
        lines.append(f"RC{bit} c_drive{bit} c{bit} 500")
        lines.append(f"XLC{bit} c{bit} 0 cparasitic C=290f")
        lines.append(f"VCB{bit} cb_drive{bit} 0 {vdd * (1 - value)}")
        lines.append(f"RCB{bit} cb_drive{bit} cb{bit} 500")
    ports = " ".join(f"c{bit}" for bit in range(16)) + " " + " ".join(f"cb{bit}" for bit in range(16))
    lines.append(f"XDUT bl blb wl pre {ports} vdd 0 puf_cell")
    return "\n".join(lines)


def transient(tail="", stop=None):
    """A reset and one read; stop=None runs to the full settle time."""
    end = f"{PRE_AT + SETTLE:.4e}" if stop is None else stop
    run = f"reset\n{tail}tran 20p {end} 0 {MAX_STEP}\n"
    if stop is not None:
        return run
    return (run + f"meas tran q_end find v(xdut.q) at={PRE_AT + SETTLE - 0.1e-9:.4e}\n"
            f"meas tran qb_end find v(xdut.qb) at={PRE_AT + SETTLE - 0.1e-9:.4e}\n")


def control_offset(probe_list, vdd, span, steps, known, threshold_step, factor_step):
    half = vdd / 2
    # vectors made before the first tran live in the constant plot and survive later runs
    out = ["set num_threads=1", "save v(xdut.q) v(xdut.qb)",
           f"let lo = {-span}", f"let hi = {span}", "let n = 0", "let mid = 0", "let trip = 0",
           "let t_probe = -1", "let t_stop = 0", "let base = 0", "let extra = 0",
           f"while n lt {steps}",
           "  let mid = (lo + hi)/2",
           "  alterparam iinj = $&mid",
           transient(),
           "  if q_end gt qb_end", "    let hi = mid", "  else", "    let lo = mid", "  end",
           "  let n = n + 1", "end",
           "let trip = (lo + hi)/2",
           'echo "trip = $&trip"',
           # The probe times come from a run with the known current on top
           # of the trip current, since at the trip current itself the cell
           # can stay balanced to the end. Where the cell regenerates before
           # its common mode reaches VDD/2 (sf), the probe moves earlier, to
           # where that run has split Q and QB by LINEAR_SPLIT, so every
           # reading stays linear.
           f"let extra = trip + {known}",
           "alterparam iinj = $&extra",
           transient(),
           "let common = (v(xdut.q) + v(xdut.qb))/2",
           "let crossing = -1",
           f"meas tran crossing when common={half} fall=1 from={PRE_AT:.4e}",
           "if crossing lt 0", '  echo "offset bench: the common mode never fell to VDD/2"', "  quit 1", "end",
           "let t_probe = crossing",
           "let split = v(xdut.q) - v(xdut.qb)",
           "let t_linear = -1",
           f"meas tran t_linear when split={LINEAR_SPLIT} rise=1 from={PRE_AT:.4e}",
           "if t_linear gt 0 & t_linear lt t_probe", "  let t_probe = t_linear", "end",
           "alterparam iinj = $&trip",
           f"let t_stop = t_probe + {PROBE_MARGIN}",
           transient(stop="$&t_stop"),
           "let split = v(xdut.q) - v(xdut.qb)",
           "meas tran reading find split at=$&t_probe",
           "let base = reading",
           'echo "t_probe = $&t_probe"',
           'echo "base = $&base"',
           f"let extra = trip + {known}",
           "alterparam iinj = $&extra",
           transient(stop="$&t_stop"),
           "let split = v(xdut.q) - v(xdut.qb)",
           "meas tran reading find split at=$&t_probe",
           'echo "known = $&reading"',
           "alterparam iinj = $&trip"]
    for probe in probe_list:
        device = probe.device.probe()
        moves = [("delvto", 0, threshold_step)] + ([("factuo", 1, factor_step)] if probe.factor else [])
        for parameter, nominal, step in moves:
            out.append(transient(f"alter {device}[{parameter}] = {nominal + step}\n", stop="$&t_stop"))
            out.append("let split = v(xdut.q) - v(xdut.qb)")
            out.append("meas tran reading find split at=$&t_probe")
            out.append(f'echo "{probe.name}_{parameter} = $&reading"')
            out.append(f"alter {device}[{parameter}] = {nominal}")
    out.append("quit 0")
    return "\n".join(out)


def control_signs(cell):
    """Left inverter NMOS of L0, then its inverter PMOS, shifted up by 30 mV, challenge A."""
    columns = cell[0]
    out = ["set num_threads=1", "save v(xdut.q) v(xdut.qb)", "let sign_nmos = -1", "let sign_pmos = -1"]
    for name, role in (("sign_nmos", "inverter_nmos"), ("sign_pmos", "inverter_pmos")):
        device = columns[("left", 0)][role].probe()
        out.append(transient(f"alter {device}[delvto] = 0.03\n"))
        out.append(f"let {name} = q_end gt qb_end")
        out.append(f'echo "{name} = $&{name}"')
        out.append(f"alter {device}[delvto] = 0")
    out.append("quit 0")
    return "\n".join(out)


def control_footer(vdd):
    """VG from 1 ns after PRE crosses VDD/2 to the end of EVALUATE, every branch on."""
    stop = PRE_AT + PHASE
    return "\n".join([
        "set num_threads=1", "save v(xdut.vg) v(pre)",
        f"tran 20p {stop:.4e} 0 0.2n",
        "let t_pre = -1",
        f"meas tran t_pre when v(pre)={vdd / 2} rise=1",
        "if t_pre lt 0", '  echo "offset bench: PRE never rose"', "  quit 1", "end",
        "let t_late = t_pre + 1n",
        f"meas tran vg_late max v(xdut.vg) from=$&t_late to={stop - 0.1e-9:.4e}",
        f"let vg_fraction = vg_late/{vdd}",
        'echo "vg_fraction = $&vg_fraction"',
        "quit 0"])


def deck(header, netlist_file, challenge, vdd, control):
    return "\n".join([
        f"* CITAR offset bench, challenge 0x{challenge:04X}",
        f".include {header}",
        f".include {netlist_file}",
        f".param iinj=0 tinj={PRE_AT}",
        ".option method=gear reltol=1e-4",
        stimulus(challenge, vdd),
        ".control", control, ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
@dataclass
class Settings:
    span:           float = 10e-6
    steps:          int   = 15
    known:          float = 20e-9
    threshold_step: float = 2e-3
    factor_step:    float = 0.01


def measure_challenge(folder, header, netlist_file, cell, challenge, vdd, settings=Settings()):
    probe_list = probes(cell, challenge)
    control = control_offset(probe_list, vdd, settings.span, settings.steps, settings.known,
                             settings.threshold_step, settings.factor_step)
    names = ["trip", "t_probe", "base", "known"]
    for probe in probe_list:
        names += [f"{probe.name}_delvto"] + ([f"{probe.name}_factuo"] if probe.factor else [])
    figures = run_deck(deck(header, netlist_file, challenge, vdd, control), folder,
                       f"offset_{challenge:04x}", names)
    trip = figures["trip"]
    if abs(trip) >= 0.99 * settings.span:
        raise ValueError(f"trip current of 0x{challenge:04X} sits at the search limit")
    gain = (figures["known"] - figures["base"]) / settings.known
    if gain <= 0:
        raise ValueError(f"a current into Q did not raise Q - QB for 0x{challenge:04X}")
    readings = {}
    for probe in probe_list:
        per_threshold = (figures[f"{probe.name}_delvto"] - figures["base"]) / gain / settings.threshold_step
        per_factor = 0.0
        if probe.factor:
            per_factor = (figures[f"{probe.name}_factuo"] - figures["base"]) / gain / settings.factor_step
        readings[probe.name] = (per_threshold, per_factor)
    return trip, probe_list, factor_weights(readings, probe_list), figures


def measure_footer(folder, header, netlist_file, vdd):
    text = deck(header, netlist_file, 0xFFFF, vdd, control_footer(vdd))
    return run_deck(text, folder, "offset_footer", ["vg_fraction"])["vg_fraction"]


def measure_signs(folder, header, netlist_file, cell, vdd):
    return run_deck(deck(header, netlist_file, 0x0F0F, vdd, control_signs(cell)), folder,
                    "offset_signs", ["sign_nmos", "sign_pmos"])
