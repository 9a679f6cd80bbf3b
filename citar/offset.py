# ==============================================================================
# offset.py   Systematic offset of the cell against its mismatch sigma
# ==============================================================================

import math
from dataclasses import dataclass

from citar.finder import read_subcircuits, size
from citar.spice import device_sigmas, run_deck

PHASE  = 50e-9
PRE_AT = 20e-9
SETTLE = 25e-9
EDGE   = 10e-12

# The sensitivity runs stop this long after the probe time, since the reading
# is taken there and the rest of the decision is not needed.
PROBE_MARGIN = 0.3e-9

# A 1 ns maximum step moved the sigma by 0.05% against 0.2 ns, at two thirds
# of the run time; the decision itself is stepped by the error control.
MAX_STEP = "1n"

# Q - QB that the known current may reach at the probe time, in V
LINEAR_SPLIT = 0.02

# A later search stage reads Q - QB where the run at the last trip current
# last splits by this share of VDD, well into its regeneration.
RESTART_SPLIT = 0.25

# A reading left at this value means that its measure failed.
UNREAD = 99.0

COLUMN_ROLES = ("inverter_pmos", "switch_pmos", "switch_nmos", "inverter_nmos")


@dataclass(frozen=True)
class Probe:
    name:    str      # figure name, e.g. inverter_nmos_left
    role:    str
    side:    str      # "left", "right" or "both"
    devices: tuple    # finder.Device, all moved together


@dataclass(frozen=True)
class Search:
    start:      float = 0.0
    first_step: float = 100e-9
    span:       float = 10e-6
    tolerance:  float = 0.05e-9
    runs:       int   = 16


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
    """Every group of devices whose mismatch is read for a challenge.

    The enabled columns of one role and side are moved together, and so are
    the disabled inverters of one side and the 16 footer fingers. Their
    switches and the access devices are off through the decision and are
    left out. Each group is read once for its threshold and once for its
    current factor, and every device of the group takes the group's mean.
    """
    columns, singles, footers = cell
    out = []
    for side, (enabled, disabled) in side_columns(challenge).items():
        for role in COLUMN_ROLES:
            out.append(Probe(f"{role}_{side}", role, side, tuple(columns[(side, column)][role] for column in enabled)))
        if disabled:
            for role in ("inverter_pmos", "inverter_nmos"):
                out.append(Probe(f"disabled_{role}_{side}", f"disabled_{role}", side,
                                 tuple(columns[(side, column)][role] for column in disabled)))
        out.append(Probe(f"precharge_{side}", "precharge", side, (singles[f"precharge_{side}"],)))
    out.append(Probe("footer", "footer", "both", tuple(footers)))
    return out


def offset_sigma(sensitivities, probe_list, table):
    """Offset sigma in A from each group's sensitivity per device, in A per V
    and A per unit factor."""
    total = 0.0
    for probe in probe_list:
        per_threshold, per_factor = sensitivities[probe.name]
        for device in probe.devices:
            threshold_sigma, factor_sigma = device_sigmas(table, device.kind, device.width, device.length)
            total += (per_threshold * threshold_sigma) ** 2 + (per_factor * factor_sigma) ** 2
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
# trip search
# ------------------------------------------------------------------------------
def search_lines(first, evaluate, label, settings=Search(), result="trip", start=None):
    """Control lines that find the current at which a reading crosses zero.

    first and evaluate are control lines that run the circuit at the vector
    current and leave the vector reading, which must rise with the current.
    first runs once, at the start current (a vector named by start, or else
    the start of the settings). Steps growing fourfold bracket the
    root within the span, and regula falsi with the Illinois halving closes
    the bracket. The search ends when its next estimate lies within the
    tolerance of the last point run, or of the other end while that end
    keeps its own reading rather than a halved one. A search that brackets
    nothing within the span, or still moves after the set number of runs,
    quits with status 1.
    """
    span = f"{settings.span:.6e}"
    tolerance = f"{settings.tolerance:.6e}"
    start = f"{settings.start:.6e}" if start is None else start
    check = ["let search_runs = search_runs + 1",
             f"if abs(reading) ge {UNREAD / 2}",
             f'  echo "{label}: the reading at $&current A was not measured"',
             "  quit 1",
             "end"]
    return [
        # vectors of the constant plot survive the runs that follow
        "setplot const",
        f"let current = {start}", f"let reading = {UNREAD}", "let search_runs = 0",
        f"let search_step = {settings.first_step:.6e}", "let search_direction = 1",
        "let search_a = 0", "let search_fa = 0", "let search_b = 0", "let search_fb = 0", "let search_next = 0",
        "let search_near = 0", "let search_open = 1", "let search_exact = 1", f"let {result} = 0",
        *first, *check,
        "let search_a = current", "let search_fa = reading",
        "let search_b = current", "let search_fb = reading",
        "if reading gt 0", "  let search_direction = -1", "end",

        # bracket
        "while search_fa*search_fb gt 0",
        f"  if abs(search_b) ge {span}",
        f'    echo "{label}: the reading keeps its sign up to {span} A"',
        "    quit 1",
        "  end",
        "  let search_a = search_b", "let search_fa = search_fb",
        "  let search_b = search_a + search_direction*search_step",
        f"  if abs(search_b) gt {span}",
        f"    let search_b = search_direction*{span}",
        "  end",
        "  let search_step = search_step*4",
        "  let current = search_b",
        *evaluate, *check,
        "  let search_fb = reading",
        "end",

        # regula falsi, Illinois
        "while search_open ne 0",
        "  let search_next = search_b",
        "  if search_fb ne 0",
        "    let search_next = search_b - search_fb*(search_b - search_a)/(search_fb - search_fa)",
        "  end",
        f"  let search_near = abs(search_next - search_b) lt {tolerance}",
        f"  if search_exact gt 0 & abs(search_next - search_a) lt {tolerance}",
        "    let search_near = 1",
        "  end",
        "  if search_near gt 0",
        "    let search_open = 0",
        "  else",
        f"    if search_runs ge {settings.runs}",
        f'      echo "{label}: no convergence in {settings.runs} runs"',
        "      quit 1",
        "    end",
        "    let current = search_next",
        *evaluate, *check,
        "    if reading*search_fb lt 0",
        "      let search_a = search_b", "let search_fa = search_fb", "let search_exact = 1",
        "    else",
        "      let search_fa = search_fa/2", "let search_exact = 0",
        "    end",
        "    let search_b = search_next", "let search_fb = reading",
        "  end",
        "end",
        f"let {result} = search_next",
        f'echo "{result}_runs = $&search_runs"']


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Race:
    start:    float             # PRE starts to rise, and the test current steps on
    end:      float             # end of a full run, where the decision is read
    find:     float = 10e-9     # span after start in which the first search run finds its reading time
    step:     str = "20p"
    max_step: str = MAX_STEP


OFFSET_RACE = Race(PRE_AT, PRE_AT + SETTLE)


def stimulus(challenge, vdd):
    """One read of one cell: CB set, C released at 5 ns, PRE at 20 ns, and
    the test current from QB into Q from PRE on."""
    lines = [f"VDD vdd 0 {vdd}",
             f"VPRE pre_drive 0 PWL(0 0 {PRE_AT} 0 {PRE_AT + 150e-12} {vdd})",
             "RPRE pre_drive pre 100",
             "VWL wl 0 0",
             "RBL bl vdd 20k",
             "RBLB blb vdd 20k",
             injection(OFFSET_RACE)]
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


def injection(race):
    """The test current source from QB into Q of the cell XDUT, off at first."""
    return f"IINJ xdut.qb xdut.q PWL(0 0 {race.start:.4e} 0 {race.start + EDGE:.4e} 0)"


def inject(race, vector):
    """Sets the test current to a vector of the control block."""
    return f"alter @iinj[pwl] = [ 0 0 {race.start:.4e} 0 {race.start + EDGE:.4e} $&{vector} ]"


def full_run(race):
    """One read to the end of the race, with the final Q and QB."""
    at = race.end - 0.1e-9
    return [f"tran {race.step} {race.end:.4e} 0 {race.max_step}",
            f"meas tran q_end find v(xdut.q) at={at:.4e}",
            f"meas tran qb_end find v(xdut.qb) at={at:.4e}"]


def short_run(race, time):
    """One read up to t_stop, with Q - QB at time in the vector reading."""
    return [f"tran {race.step} $&t_stop 0 {race.max_step}",
            "let split = v(xdut.q) - v(xdut.qb)",
            f"let reading = {UNREAD}",
            f"meas tran reading find split at=$&{time}"]


def common_crossing(race, vdd, label, result):
    """Time at which the common mode of Q and QB falls to VDD/2 in the last run."""
    return ["let common = (v(xdut.q) + v(xdut.qb))/2",
            "let crossing = -1",
            f"if vecmin(common) gt {vdd / 2}",
            f'  echo "{label}: the common mode never fell to VDD/2"', "  quit 1",
            "end",
            f"meas tran crossing when common={vdd / 2} fall=1 from={race.start:.4e}",
            "if crossing lt 0", f'  echo "{label}: the common mode never fell to VDD/2"', "  quit 1", "end",
            f"let {result} = crossing"]


def search_start(race, vdd, label):
    """First search run, over the find span at the start current. The search
    reads Q - QB where the common mode falls to VDD/2, or earlier where Q and
    QB split by LINEAR_SPLIT for the last time."""
    return [inject(race, "current"),
            f"tran {race.step} {race.start + race.find:.4e} 0 {race.max_step}",
            *common_crossing(race, vdd, label, "t_read"),
            "let size = abs(v(xdut.q) - v(xdut.qb))",
            f"if vecmax(size) gt {LINEAR_SPLIT}",
            f"  meas tran t_linear when size={LINEAR_SPLIT} rise=last from={race.start:.4e}",
            "  if t_linear lt t_read", "    let t_read = t_linear", "  end",
            "end",
            f"let t_stop = t_read + {PROBE_MARGIN}",
            "let split = v(xdut.q) - v(xdut.qb)",
            f"let reading = {UNREAD}",
            "meas tran reading find split at=$&t_read"]


def trip_search(race, vdd, label, search=Search()):
    """Control lines that leave the trip current in trip. The vectors t_read
    and t_stop must exist in the constant plot before the first run."""
    return [*search_lines(search_start(race, vdd, label), [inject(race, "current"), *short_run(race, "t_read")],
                          label, search),
            'echo "trip = $&trip"']


def restart_run(race, vdd, label):
    """First run of a later search stage: the full read at the last trip
    current, read where it last splits Q and QB by RESTART_SPLIT of VDD."""
    level = RESTART_SPLIT * vdd
    return [inject(race, "current"), *full_run(race),
            "let size = abs(v(xdut.q) - v(xdut.qb))",
            f"if vecmax(size) lt {level}",
            f'  echo "{label}: the cell stays balanced at $&current A, yet misses the decision check"',
            "  quit 1",
            "end",
            f"meas tran t_split when size={level} rise=last from={race.start:.4e}",
            "let t_read = t_split",
            f"let t_stop = t_read + {PROBE_MARGIN}",
            "let split = v(xdut.q) - v(xdut.qb)",
            f"let reading = {UNREAD}",
            "meas tran reading find split at=$&t_read"]


def checked_trip(race, vdd, known, label, search=Search(), stages=6):
    """Control lines that leave the trip current in trip, checked against the
    decision, with the probe time in t_probe.

    The decision must read 1 with the known current on top of the trip
    current and 0 with it taken off. Where it does not, the search starts
    again from its last trip current, reading where a run at that current
    last splits Q and QB by RESTART_SPLIT of VDD, which is later as the
    current comes nearer the trip. The vectors t_read, t_stop, t_probe and
    extra must exist in the constant plot before the first run.
    """
    first = ["if stage eq 0", *search_start(race, vdd, label), "else", *restart_run(race, vdd, label), "end"]
    evaluate = [inject(race, "current"), *short_run(race, "t_read")]
    return [
        "setplot const", "let stage = 0", "let settled = 0", f"let restart = {search.start:.6e}",
        "let high = 0", "let low = 0", f"let known_reading = {UNREAD}",
        "while settled eq 0",
        *search_lines(first, evaluate, label, search, start="restart"),

        # The probe times come from a run with the known current on top
        # of the trip current, since at the trip current itself the cell
        # can stay balanced to the end. Where the cell regenerates before
        # its common mode reaches VDD/2 (sf), the probe moves earlier, to
        # where that run has split Q and QB by LINEAR_SPLIT, so every
        # reading stays linear.
        f"let extra = trip + {known}",
        inject(race, "extra"), *full_run(race),
        "let high = q_end gt qb_end",
        "if high gt 0",
        *common_crossing(race, vdd, label, "t_probe"),
        "  let split = v(xdut.q) - v(xdut.qb)",
        "  let t_linear = -1",
        f"  meas tran t_linear when split={LINEAR_SPLIT} rise=1 from={race.start:.4e}",
        "  if t_linear gt 0 & t_linear lt t_probe", "    let t_probe = t_linear", "  end",
        f"  let reading = {UNREAD}",
        "  meas tran reading find split at=$&t_probe",
        "  let known_reading = reading",
        "end",
        f"let extra = trip - {known}",
        inject(race, "extra"), *full_run(race),
        "let low = q_end lt qb_end",

        "if high gt 0 & low gt 0",
        "  let settled = 1",
        "else",
        "  let stage = stage + 1",
        f"  if stage ge {stages}",
        f'    echo "{label}: the decision does not flip within {known:g} A of the trip current after {stages} stages"',
        "    quit 1",
        "  end",
        "  let restart = trip",
        "end",
        "end",
        'echo "trip = $&trip"',
        'echo "trip_stages = $&stage"',
        'echo "t_probe = $&t_probe"',
        'echo "known = $&known_reading"']


def base_reading(race):
    """Q - QB at the probe time at the trip current, which is left on."""
    return [f"let t_stop = t_probe + {PROBE_MARGIN}",
            inject(race, "trip"), *short_run(race, "t_probe"),
            'echo "base = $&reading"']


def moved_lines(race, name, devices, parameter, nominal, step):
    """One reading with every device moved by its share of step."""
    value = nominal + step / len(devices)
    return [*(f"alter {device.probe()}[{parameter}] = {value:.6e}" for device in devices),
            *short_run(race, "t_probe"),
            f'echo "{name}_{parameter} = $&reading"',
            *(f"alter {device.probe()}[{parameter}] = {nominal}" for device in devices)]


def control_offset(probe_list, vdd, known, threshold_step, factor_step, search=Search()):
    # vectors made before the first tran live in the constant plot and survive later runs
    out = ["set num_threads=1", "save v(xdut.q) v(xdut.qb)",
           "let t_read = -1", "let t_probe = -1", "let t_stop = 0", "let extra = 0",
           *checked_trip(OFFSET_RACE, vdd, known, "offset bench", search),
           *base_reading(OFFSET_RACE)]
    for probe in probe_list:
        out += moved_lines(OFFSET_RACE, probe.name, probe.devices, "delvto", 0, threshold_step)
        out += moved_lines(OFFSET_RACE, probe.name, probe.devices, "factuo", 1, factor_step)
    out.append("quit 0")
    return "\n".join(out)


def deck(header, netlist_file, challenge, vdd, control):
    return "\n".join([
        f"* CITAR offset bench, challenge 0x{challenge:04X}",
        f".include {header}",
        f".include {netlist_file}",
        ".option method=gear reltol=1e-4",
        stimulus(challenge, vdd),
        ".control", control, ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
@dataclass
class Settings:
    known:          float = 20e-9
    threshold_step: float = 2e-3
    factor_step:    float = 0.01


def sensitivities(figures, probe_list, known, threshold_step, factor_step):
    """Sensitivity per device of each group, (A per V, A per unit factor),
    from the readings against the base and the known current."""
    gain = (figures["known"] - figures["base"]) / known
    if not gain > 0:
        raise ValueError("a current into Q did not raise Q - QB")
    out = {}
    for probe in probe_list:
        out[probe.name] = tuple((figures[f"{probe.name}_{parameter}"] - figures["base"]) / gain / step
                                for parameter, step in (("delvto", threshold_step), ("factuo", factor_step)))
    return out


def measure_challenge(folder, header, netlist_file, cell, challenge, vdd, settings=Settings()):
    probe_list = probes(cell, challenge)
    control = control_offset(probe_list, vdd, settings.known, settings.threshold_step, settings.factor_step)
    names = ["trip", "trip_runs", "t_probe", "base", "known"]
    for probe in probe_list:
        names += [f"{probe.name}_delvto", f"{probe.name}_factuo"]
    figures = run_deck(deck(header, netlist_file, challenge, vdd, control), folder,
                       f"offset_{challenge:04x}", names)
    weights = sensitivities(figures, probe_list, settings.known, settings.threshold_step, settings.factor_step)
    return figures["trip"], probe_list, weights, figures
