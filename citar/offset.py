# ==============================================================================
# offset.py   Systematic offset of the cell against its mismatch sigma
# ==============================================================================
"""Offset of the PUF cell in units of its own mismatch offset sigma.

A differential current injected into Q and out of QB from the start of
EVALUATE is bisected until the decision flips, with mismatch off. That trip
current is the systematic offset. With the trip current applied, each device
role is moved by a small threshold and current-factor step through `alter`,
and Q - QB is read at the moment the common mode falls through VDD/2. A run
with a known extra current scales those readings to current, and the kit's
Pelgrom coefficients weight them into the offset sigma.
"""

import math
from dataclasses import dataclass

from citar.spice import device_sigmas, run_deck

INJECTION = "IINJ QB Q PWL(0 0 {tinj} 0 {tinj+10p} {iinj})"
PHASE = 50e-9
PRE_AT = 20e-9
SETTLE = 25e-9


@dataclass(frozen=True)
class Role:
    name:   str
    side:   str      # "enabled", "disabled" or "cell"
    device: str      # instance inside a column, or inside the cell
    kind:   str
    width:  float
    length: float


ROLES = [
    Role("inverter_nmos",          "enabled",  "xmni", "nmos", 0.15e-6, 0.13e-6),
    Role("switch_nmos",            "enabled",  "xmns", "nmos", 0.15e-6, 0.13e-6),
    Role("inverter_pmos",          "enabled",  "xmpi", "pmos", 0.15e-6, 0.13e-6),
    Role("switch_pmos",            "enabled",  "xmps", "pmos", 0.15e-6, 0.13e-6),
    Role("footer",                 "enabled",  "xmf",  "nmos", 0.30e-6, 0.13e-6),
    Role("disabled_inverter_nmos", "disabled", "xmni", "nmos", 0.15e-6, 0.13e-6),
    Role("disabled_switch_nmos",   "disabled", "xmns", "nmos", 0.15e-6, 0.13e-6),
    Role("disabled_inverter_pmos", "disabled", "xmpi", "pmos", 0.15e-6, 0.13e-6),
    Role("disabled_switch_pmos",   "disabled", "xmps", "pmos", 0.15e-6, 0.13e-6),
    Role("disabled_footer",        "disabled", "xmf",  "nmos", 0.30e-6, 0.13e-6),
    Role("precharge",              "cell",     "xmpq", "pmos", 0.15e-6, 0.13e-6),
    Role("access",                 "cell",     "xmaq", "nmos", 0.15e-6, 1.00e-6),
]


# ------------------------------------------------------------------------------
# pure arithmetic
# ------------------------------------------------------------------------------
def left_columns(challenge):
    """Enabled and disabled left columns of a balanced challenge."""
    if not 0 <= challenge <= 0xFFFF:
        raise ValueError(f"challenge {challenge!r} is not 16 bits")
    left = challenge & 0xFF
    right = challenge >> 8
    if bin(left).count("1") != bin(right).count("1") or left == 0:
        raise ValueError(f"challenge 0x{challenge:04X} is not balanced")
    enabled = [column for column in range(8) if left >> column & 1]
    disabled = [column for column in range(8) if not left >> column & 1]
    return enabled, disabled


def device_path(role, challenge):
    """ngspice instance path of the left device standing for a role."""
    enabled, disabled = left_columns(challenge)
    if role.side == "cell":
        return f"xdut.{role.device}"
    columns = enabled if role.side == "enabled" else disabled
    if not columns:
        return None
    return f"xdut.xl{columns[0]}.{role.device}"


def devices_per_side(role, challenge):
    enabled, disabled = left_columns(challenge)
    return {"enabled": len(enabled), "disabled": len(disabled), "cell": 1}[role.side]


def offset_sigma(sensitivities, challenge, table):
    """Offset sigma in A from per-role sensitivities in A per V and A per unit factor.

    Each role stands for its mirror image on the other side, with the
    opposite sign, so a role counts twice for every device of its kind per side.
    """
    total = 0.0
    for role in ROLES:
        if role.name not in sensitivities:
            continue
        threshold_sigma, factor_sigma = device_sigmas(table, role.kind, role.width, role.length)
        per_threshold, per_factor = sensitivities[role.name]
        count = 2 * devices_per_side(role, challenge)
        total += count * ((per_threshold * threshold_sigma) ** 2 + (per_factor * factor_sigma) ** 2)
    if total <= 0:
        raise ValueError("offset sigma came out as zero; no sensitivity was measured")
    return math.sqrt(total)


def worst_ratio(trips, sigmas):
    """The larger of |trip| / sigma over the challenges; both maps share keys."""
    if set(trips) != set(sigmas) or not trips:
        raise ValueError("trip currents and sigmas must cover the same challenges")
    return max(abs(trips[name]) / sigmas[name] for name in trips)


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


def transient(tail=""):
    stop = PRE_AT + SETTLE
    return (f"reset\n{tail}tran 20p {stop:.4e} 0 0.2n\n"
            f"meas tran q_end find v(xdut.q) at={stop - 0.1e-9:.4e}\n"
            f"meas tran qb_end find v(xdut.qb) at={stop - 0.1e-9:.4e}\n")


def control_offset(challenge, vdd, span, steps, known, threshold_step, factor_step):
    half = vdd / 2
    # vectors made before the first tran live in the constant plot and survive later runs
    out = ["set num_threads=1", "save v(xdut.q) v(xdut.qb)",
           f"let lo = {-span}", f"let hi = {span}", "let n = 0", "let mid = 0", "let trip = 0",
           "let t_probe = -1", "let base = 0", "let extra = 0", "let moved = 0",
           f"while n lt {steps}",
           "  let mid = (lo + hi)/2",
           "  alterparam iinj = $&mid",
           transient(),
           "  if q_end gt qb_end", "    let hi = mid", "  else", "    let lo = mid", "  end",
           "  let n = n + 1", "end",
           "let trip = (lo + hi)/2",
           'echo "trip = $&trip"',
           "alterparam iinj = $&trip",
           transient(),
           "let common = (v(xdut.q) + v(xdut.qb))/2",
           "let crossing = -1",
           f"meas tran crossing when common={half} fall=1 from={PRE_AT:.4e}",
           "if crossing lt 0", '  echo "offset bench: the common mode never fell to VDD/2"', "  quit 1", "end",
           "let t_probe = crossing",
           "let split = v(xdut.q) - v(xdut.qb)",
           "meas tran reading find split at=$&t_probe",
           "let base = reading",
           'echo "t_probe = $&t_probe"',
           'echo "base = $&base"',
           f"let extra = trip + {known}",
           "alterparam iinj = $&extra",
           transient(),
           "let split = v(xdut.q) - v(xdut.qb)",
           "meas tran reading find split at=$&t_probe",
           'echo "known = $&reading"',
           "alterparam iinj = $&trip"]
    for role in ROLES:
        path = device_path(role, challenge)
        if path is None:
            continue
        device = f"@n.{path}.nsg13_lv_{role.kind}"
        for parameter, nominal, step in (("delvto", 0, threshold_step), ("factuo", 1, factor_step)):
            out.append(transient(f"alter {device}[{parameter}] = {nominal + step}\n"))
            out.append("let split = v(xdut.q) - v(xdut.qb)")
            out.append("meas tran reading find split at=$&t_probe")
            out.append(f'echo "{role.name}_{parameter} = $&reading"')
            out.append(f"alter {device}[{parameter}] = {nominal}")
    out.append("quit 0")
    return "\n".join(out)


def control_signs(vdd):
    """One left inverter NMOS, then one left inverter PMOS, shifted up by 30 mV."""
    out = ["set num_threads=1", "save v(xdut.q) v(xdut.qb)", "let sign_nmos = -1", "let sign_pmos = -1"]
    for name, device in (("sign_nmos", "@n.xdut.xl0.xmni.nsg13_lv_nmos"),
                         ("sign_pmos", "@n.xdut.xl0.xmpi.nsg13_lv_pmos")):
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


def measure_challenge(folder, header, netlist_file, challenge, vdd, settings=Settings()):
    control = control_offset(challenge, vdd, settings.span, settings.steps, settings.known,
                             settings.threshold_step, settings.factor_step)
    names = ["trip", "t_probe", "base", "known"]
    for role in ROLES:
        if device_path(role, challenge) is not None:
            names += [f"{role.name}_delvto", f"{role.name}_factuo"]
    figures = run_deck(deck(header, netlist_file, challenge, vdd, control), folder,
                       f"offset_{challenge:04x}", names)
    trip = figures["trip"]
    if abs(trip) >= 0.99 * settings.span:
        raise ValueError(f"trip current of 0x{challenge:04X} sits at the search limit")
    gain = (figures["known"] - figures["base"]) / settings.known
    if gain <= 0:
        raise ValueError(f"a current into Q did not raise Q - QB for 0x{challenge:04X}")
    sensitivities = {}
    for role in ROLES:
        if device_path(role, challenge) is None:
            continue
        per_threshold = (figures[f"{role.name}_delvto"] - figures["base"]) / gain / settings.threshold_step
        per_factor = (figures[f"{role.name}_factuo"] - figures["base"]) / gain / settings.factor_step
        sensitivities[role.name] = (per_threshold, per_factor)
    return trip, sensitivities, figures


def measure_footer(folder, header, netlist_file, vdd):
    text = deck(header, netlist_file, 0xFFFF, vdd, control_footer(vdd))
    return run_deck(text, folder, "offset_footer", ["vg_fraction"])["vg_fraction"]


def measure_signs(folder, header, netlist_file, vdd):
    return run_deck(deck(header, netlist_file, 0x0F0F, vdd, control_signs(vdd)), folder,
                    "offset_signs", ["sign_nmos", "sign_pmos"])
