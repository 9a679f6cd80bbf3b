# ==============================================================================
# sign.py   Known-sign reads, footer and history shift of the cell
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from citar import blockrun
from citar.challenges import CHALLENGE_A, CHALLENGE_B
from citar.offset import (OFFSET_RACE, PHASE, PRE_AT, Race, Search, base_reading, checked_trip, deck, full_run,
                          injection, moved_lines, side_columns, trip_search)
from citar.spice import run_deck

ROOT = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class SignCase:
    name:      str      # figure name
    role:      str      # device of column L0
    parameter: str
    step:      float    # added to the drawn value


# A left PMOS with factuo 1.10 moves MF by WF x 0.1 x Id/gm, 0.3 to 1.3 mV,
# less than the cell's own offset at A (-1.0 to -1.2 mV of MF), so that case
# is decided by the offset and is printed without a row. The PMOS factor case
# of the row uses the factor of the known-answer bench, factuo 12, which
# clears the largest offset by three where WF is smallest.
SIGN_CASES = (SignCase("sign_nmos",              "inverter_nmos", "delvto", 0.03),
              SignCase("sign_pmos",              "inverter_pmos", "delvto", 0.03),
              SignCase("sign_nmos_factuo",       "inverter_nmos", "factuo", 0.10),
              SignCase("sign_pmos_factuo",       "inverter_pmos", "factuo", 11.0),
              SignCase("sign_pmos_factuo_small", "inverter_pmos", "factuo", 0.10),
              SignCase("sign_nmos_width",        "inverter_nmos", "w",      10e-9))

# B read of the history line files: its EVAL edge, and the end of a full run
# just before WL rises
HISTORY_EVAL = 300e-9
HISTORY_RACE = Race(HISTORY_EVAL, HISTORY_EVAL + PHASE - 1e-9, step="0.1n", max_step="20n")
PRECEDING_READS = {"b": "B", "a": "A", "t0": "T0"}
REFERENCE = "b"


@dataclass
class HistorySettings:
    known:          float = 20e-9
    threshold_step: float = 2e-3
    first_step:     float = 2e-9


# ------------------------------------------------------------------------------
# known-sign reads
# ------------------------------------------------------------------------------
def control_signs(cell):
    """Each case on its own device of L0, challenge A, mismatch off."""
    columns = cell[0]
    out = ["set num_threads=1", "save v(xdut.q) v(xdut.qb)"]
    for case in SIGN_CASES:
        device = columns[("left", 0)][case.role]
        drawn = blockrun.nominal(device, case.parameter)
        out += [f"alter {device.probe()}[{case.parameter}] = {drawn + case.step:.6e}",
                *full_run(OFFSET_RACE),
                f"let {case.name} = q_end gt qb_end",
                "let split_mv = (q_end - qb_end)*1e3",
                f'echo "{case.name} = $&{case.name}"',
                f'echo "{case.name}_split_mv = $&split_mv"',
                f"alter {device.probe()}[{case.parameter}] = {drawn:.6e}"]
    out.append("quit 0")
    return "\n".join(out)


def sign_names():
    return [name for case in SIGN_CASES for name in (case.name, f"{case.name}_split_mv")]


def measure_signs(folder, header, netlist_file, cell, vdd):
    return run_deck(deck(header, netlist_file, CHALLENGE_A, vdd, control_signs(cell)), folder, "sign_cases",
                    sign_names())


# ------------------------------------------------------------------------------
# footer
# ------------------------------------------------------------------------------
def control_footer(vdd):
    """VG from 1 ns after PRE crosses VDD/2 to the end of EVALUATE, every branch on."""
    stop = PRE_AT + PHASE
    return "\n".join([
        "set num_threads=1", "save v(xdut.vg) v(pre)",
        f"tran 20p {stop:.4e} 0 0.2n",
        "let t_pre = -1",
        f"meas tran t_pre when v(pre)={vdd / 2} rise=1",
        "if t_pre lt 0", '  echo "sign bench: PRE never rose"', "  quit 1", "end",
        "let t_late = t_pre + 1n",
        f"meas tran vg_late max v(xdut.vg) from=$&t_late to={stop - 0.1e-9:.4e}",
        f"let vg_fraction = vg_late/{vdd}",
        'echo "vg_fraction = $&vg_fraction"',
        "quit 0"])


def measure_footer(folder, header, netlist_file, vdd):
    text = deck(header, netlist_file, 0xFFFF, vdd, control_footer(vdd))
    return run_deck(text, folder, "sign_footer", ["vg_fraction"])["vg_fraction"]


# ------------------------------------------------------------------------------
# history shift
# ------------------------------------------------------------------------------
def left_inverters(cell, role, challenge=CHALLENGE_B):
    columns = cell[0]
    enabled, _ = side_columns(challenge)["left"]
    return tuple(columns[("left", column)][role] for column in enabled)


def control_history(vdd, label, settings, cell=None, start=None):
    """B read after B (given the cell): trip search, probe time, and the
    readings of the left inverter NMOS and PMOS. Any other B read: the trip
    search alone, from the start current with a short first step."""
    search = Search() if start is None else Search(start=start, first_step=settings.first_step)
    out = ["set num_threads=1", "save v(xdut.q) v(xdut.qb) v(pre)",
           "let t_read = -1", "let t_probe = -1", "let t_stop = 0", "let extra = 0",
           *(trip_search(HISTORY_RACE, vdd, label, search) if cell is None
             else checked_trip(HISTORY_RACE, vdd, settings.known, label, search))]
    if cell is not None:
        out += [*base_reading(HISTORY_RACE),
                f"meas tran t_pre when v(pre)={vdd / 2} rise=1 from={HISTORY_EVAL:.4e}",
                'echo "t_pre = $&t_pre"']
        for role in ("inverter_nmos", "inverter_pmos"):
            out += moved_lines(HISTORY_RACE, role, left_inverters(cell, role), "delvto", 0, settings.threshold_step)
    out.append("quit 0")
    return "\n".join(out)


def history_deck(header, netlist_file, name, control):
    """The cell on the lines of the cell bench, reading B after one read of
    PRECEDING_READS[name], with the test current in the B read."""
    return "\n".join([
        f"* CITAR sign bench, B read after {PRECEDING_READS[name]}",
        f".include {header}",
        f".include {netlist_file}",
        f".include {ROOT / 'spice/read_buffer.spice'}",
        # as in the cell bench
        ".option method=gear reltol=1e-4 rshunt=1e12",
        "VDD vdd 0 {vdd}",
        f".include {ROOT / 'tests/cases' / f'history_after_{name}.spice'}",
        f".include {ROOT / 'benches/cell_fixture.spice'}",
        injection(HISTORY_RACE),
        ".control", control, ".endc", ".end", ""])


def left_sensitivities(figures, known, step):
    """Trip sensitivity in A per V of one left inverter NMOS and PMOS, from
    the readings against the base and the known current."""
    gain = (figures["known"] - figures["base"]) / known
    if not gain > 0:
        raise ValueError("a current into Q did not raise Q - QB in the B read")
    return tuple((figures[f"{role}_delvto"] - figures["base"]) / gain / step
                 for role in ("inverter_nmos", "inverter_pmos"))


def mf_per_ampere(nmos, pmos):
    """V of MF per A of current into Q, from the trip sensitivities in A per V
    of a left inverter NMOS (n) and PMOS (p).

    A left NMOS step of dV moves MF by (1 - WF) dV and a left PMOS step by
    -WF dV, with WF = -p / (n - p), while they inject n dV and p dV.
    """
    if not (math.isfinite(nmos) and math.isfinite(pmos)):
        raise ValueError(f"sensitivities {nmos!r} and {pmos!r} are not numbers")
    if not nmos - pmos > 0:
        raise ValueError(f"left inverter sensitivities give no positive gain (NMOS {nmos:g}, PMOS {pmos:g} A/V)")
    return 1 / (nmos - pmos)


def history_ratio(shifts, noise):
    """The larger |shift| over the noise-equivalent offset, both in V of MF."""
    if not shifts:
        raise ValueError("no history shift to judge")
    if not (math.isfinite(noise) and noise > 0):
        raise ValueError(f"noise-equivalent offset {noise!r} is not a positive number")
    values = list(shifts.values())
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"history shifts {values} are not all numbers")
    return max(abs(value) for value in values) / noise


def race_bandwidth(window):
    """Noise bandwidth 1/(2T) of a race T long from PRE at VDD/2, through the
    block run's own time base."""
    return blockrun.noise_bandwidth(blockrun.PRE_AT + blockrun.PRE_EDGE / 2 + window)


@dataclass
class History:
    trips:      dict     # A, by preceding read
    nmos:       float    # A per V, one left inverter NMOS at B
    pmos:       float
    per_ampere: float    # V of MF per A
    window:     float    # s, PRE at VDD/2 to the probe time
    bandwidth:  float    # Hz
    noise:      float    # A rms, input-referred, estimate from .noise
    shifts:     dict     # V of MF, against B after B


def measure_history(folder, header, netlist_file, cell, devices, vdd, settings=HistorySettings()):
    """Trip currents of B after B, A and T0, the B read's sensitivities and
    its noise. The searches after A and T0 start from the trip after B."""
    names = ["trip", "trip_runs", "t_probe", "t_pre", "known", "base", "inverter_nmos_delvto",
             "inverter_pmos_delvto"]
    control = control_history(vdd, "sign bench, B after B", settings, cell=cell)
    figures = run_deck(history_deck(header, netlist_file, REFERENCE, control), folder,
                       f"sign_history_{REFERENCE}", names)
    trips = {REFERENCE: figures["trip"]}
    for name, read in PRECEDING_READS.items():
        if name != REFERENCE:
            control = control_history(vdd, f"sign bench, B after {read}", settings, start=trips[REFERENCE])
            trips[name] = run_deck(history_deck(header, netlist_file, name, control), folder,
                                   f"sign_history_{name}", ["trip", "trip_runs"])["trip"]

    nmos, pmos = left_sensitivities(figures, settings.known, settings.threshold_step)
    per_ampere = mf_per_ampere(nmos, pmos)
    window = figures["t_probe"] - figures["t_pre"]
    bandwidth = race_bandwidth(window)
    noise = run_deck(blockrun.noise_deck(header, netlist_file, devices, vdd, bandwidth), folder, "sign_noise",
                     ["noise_balance", "noise_input"])["noise_input"]
    shifts = {name: (trip - trips[REFERENCE]) * per_ampere for name, trip in trips.items() if name != REFERENCE}
    return History(trips, nmos, pmos, per_ampere, window, bandwidth, noise, shifts)
