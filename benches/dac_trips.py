# ----------------------------------------------------------------------
# dac_trips.py   DAC trip points of the model stage, a probe a clock
# ----------------------------------------------------------------------
"""Trip searches of the data and error slicers at a list of codes each.

Every slicer of the circuit runs in one transient. Once a clock each takes the next probe
of its own search: from a guess it steps away from its first decision,
doubling the step, until the decision turns, and then halves the bracket
down to RESOLUTION. A finished search prints its trip, and the slicer
moves to its next code, whose decisions are passed over for SETTLE clocks
(SIGN_SETTLE after a sign change) before its search starts. Its guess is
the opposite code's trip mirrored, where that was searched, and otherwise
the last trip extrapolated along the slope found so far. Code 0 may be
planned as well, and a mirror then turns about its trip.
"""

import dataclasses
import math
import pathlib
import re

HERE     = pathlib.Path(__file__).resolve().parent
CIRCUIT  = HERE / "dac_trips.spice"
INCLUDES = ("header.spice", "cells.spice", "levels.spice")

# ----------------------------------------------------------------------
# Timing and search
# ----------------------------------------------------------------------
# The clock's first rising crossing lies half a period plus half an edge
# after the start. Decisions are read, and the next probe applied, 50 ps
# after each crossing, when q has settled at every corner; the sources and
# the DAC then get 75 ps before the next sampling instant.
PERIOD        = 125e-12
FIRST_CROSS   = 70e-12
READ_AFTER    = 50e-12
TIME_STEP     = 1e-12

FIRST_STEP    = 2e-3         # first step away from an extrapolated guess, volts
MIRROR_STEP   = 1e-3         # the same from a guess mirrored from the opposite code
RESOLUTION    = 0.25e-3      # bracket at which a search ends
SEARCH_LIMIT  = 0.6          # volts; probes stop here, and a search that has not turned fails
SETTLE        = 2            # clocks passed over after a code change
SIGN_SETTLE   = 4            # the same after a sign change
SEARCH_CYCLES = 28           # probes one search may take at most
NOMINAL_STEP  = 2.3e-3       # volts a code, for the first guess only


class TripError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Slicer:
    name: str                # thr or err, the deck's prefix
    bits: int                # magnitude bits

    @property
    def limit(self):
        return 2 ** self.bits - 1


SLICERS = {"data": Slicer("thr", 6), "err": Slicer("err", 7)}


def code_name(code):
    return f"m{-code}" if code < 0 else f"{code}"


def check_plan(plan, slicers=None, held=None):
    """plan maps each slicer (data and err by default) to its codes, in the order searched.

    held names the slicers that search nothing, each held at code 0 with a
    fixed differential input.
    """
    slicers = slicers or SLICERS
    held = held or {}
    if set(plan) & set(held):
        raise TripError(f"a slicer is both searched and held: {', '.join(sorted(set(plan) & set(held)))}")
    if set(plan) | set(held) != set(slicers):
        raise TripError(f"a plan names the {' and '.join(sorted(slicers))} slicers, "
                        f"not {', '.join(sorted(set(plan) | set(held)))}")
    if not plan:
        raise TripError("a plan searches no slicer")
    for kind, volts in held.items():
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not abs(volts) <= SEARCH_LIMIT:
            raise TripError(f"the {kind} slicer is held at {volts!r}, not a level within +-{SEARCH_LIMIT} V")
    for kind, codes in plan.items():
        limit = slicers[kind].limit
        if not codes:
            raise TripError(f"no code for the {kind} slicer")
        if len(set(codes)) != len(codes):
            raise TripError(f"the {kind} slicer's codes repeat: {codes}")
        for code in codes:
            if isinstance(code, bool) or not isinstance(code, int) or not abs(code) <= limit:
                raise TripError(f"{kind} code {code!r} is not a whole code from 0 to {limit} of either sign")


def kind_of(slicer, slicers=None):
    return next(kind for kind, own in (slicers or SLICERS).items() if own is slicer)


def check_positions(plan, positions):
    """Positions, where given, are finite and distinct for every planned code of each slicer."""
    if positions is None:
        return
    if set(positions) != set(plan):
        raise TripError(f"positions name the {' and '.join(sorted(plan))} slicers, not {', '.join(sorted(positions))}")
    for kind, codes in plan.items():
        own = positions[kind]
        if missing := [code for code in codes if code not in own]:
            raise TripError(f"the {kind} slicer has no position for code {missing[0]}")
        values = [own[code] for code in codes]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise TripError(f"the {kind} slicer's positions are not all finite numbers")
        if len(set(values)) != len(values):
            raise TripError(f"two of the {kind} slicer's codes share a position")


# ----------------------------------------------------------------------
# Control
# ----------------------------------------------------------------------
def code_lines(slicer, code, vdd):
    """alter lines that set a slicer's sign and magnitude bits."""
    s = slicer.name
    magnitude = abs(code)
    lines = [f"alter v{s}_s dc = {vdd if code < 0 else 0:.6g}"]
    lines += [f"alter v{s}_m{k} dc = {vdd if (magnitude >> k) & 1 else 0:.6g}" for k in range(slicer.bits)]
    return lines


def slicer_updates(slicer, codes, vdd, positions=None, resolution=RESOLUTION):
    """One clock's update of a slicer: its decision, its search and its next probe.

    positions places each code on the axis along which guesses are
    extrapolated; by default a code sits at its own value.
    """
    s = slicer.name
    place = (lambda code: f"{code}") if positions is None else (lambda code: f"{positions[code]:.9g}")
    lines = [f"if v({s}_q)[n-1] > half",
             f"  let d_{s} = 1",
             "else",
             f"  let d_{s} = 0",
             "end",
             f"if wait_{s} > 0",
             f"  let wait_{s} = wait_{s} - 1",
             f"else",
             f"  if ci_{s} < {len(codes)}",
             f"    let probes_{s} = probes_{s} + 1",
             # bisection
             f"    if ph_{s} = 2",
             f"      if d_{s} = 1",
             f"        let hi_{s} = v_{s}",
             "      else",
             f"        let lo_{s} = v_{s}",
             "      end",
             "    end",
             # expanding: stop once the decision turns
             f"    if ph_{s} = 1",
             f"      if d_{s} = 1",
             f"        let hi_{s} = v_{s}",
             f"        if dir_{s} > 0",
             f"          let ph_{s} = 2",
             "        end",
             "      else",
             f"        let lo_{s} = v_{s}",
             f"        if dir_{s} < 0",
             f"          let ph_{s} = 2",
             "        end",
             "      end",
             "    end",
             # first probe of a search
             f"    if ph_{s} = 0",
             f"      if d_{s} = 1",
             f"        let hi_{s} = v_{s}",
             f"        let dir_{s} = -1",
             "      else",
             f"        let lo_{s} = v_{s}",
             f"        let dir_{s} = 1",
             "      end",
             f"      let ph_{s} = 1",
             "    end",
             f"    if ph_{s} = 2",
             f"      if hi_{s} - lo_{s} < {1.001 * resolution:.9e}",
             f"        let ph_{s} = 3",
             "      end",
             "    end",
             f"    if probes_{s} > {SEARCH_CYCLES}",
             f"      let ph_{s} = 5",
             "    end",
             # next probe
             f"    if ph_{s} = 1",
             f"      let v_{s} = v_{s} + dir_{s}*st_{s}",
             f"      let st_{s} = 2*st_{s}",
             "    end",
             f"    if ph_{s} = 2",
             f"      let v_{s} = (lo_{s} + hi_{s})/2",
             "    end",
             # a probe beyond the range is held at its end once; a search
             # that has not turned there has no trip
             f"    if abs(v_{s}) > {SEARCH_LIMIT:.6g}",
             f"      if edge_{s} > 0",
             f"        let ph_{s} = 4",
             "      else",
             f"        let v_{s} = {SEARCH_LIMIT:.6g}*dir_{s}",
             f"        let edge_{s} = 1",
             "      end",
             "    end"]

    # a finished search prints its trip and sets the next code
    lines += [f"    if ph_{s} = 3",
              f"      let trip_{s} = (lo_{s} + hi_{s})/2",
              f"      let mv_{s} = 1000*trip_{s}"]
    for index, code in enumerate(codes):
        lines += [f"      if ci_{s} = {index}",
                  f'        echo "trip_{s}_{code_name(code)} = $&mv_{s}"',
                  f"        let t_{s}_{code_name(code)} = trip_{s}"]
        if index == 0:
            lines += [f"        let first_{s} = trip_{s}"]
            if (code if positions is None else positions[code]) != 0:
                lines += [f"        let est_{s} = trip_{s}/{place(code)}"]
        else:
            span = f"{code - codes[0]}" if positions is None else f"{positions[code] - positions[codes[0]]:.9g}"
            lines += [f"        let est_{s} = (trip_{s} - first_{s})/{span}"]
        if index + 1 < len(codes):
            following = codes[index + 1]
            settle = SIGN_SETTLE if following * code < 0 else SETTLE
            lines += ["        " + line for line in code_lines(slicer, following, vdd)]
            if following and -following in codes[:index + 1]:
                # mirrored from the opposite code, whose trip lies as far from the offset
                centre = f"2*t_{s}_0 " if 0 in codes[:index + 1] else ""
                lines += [f"        let v_{s} = {centre}-t_{s}_{code_name(-following)}",
                          f"        let first_st_{s} = {MIRROR_STEP:.9e}"]
            else:
                gap = f"{following - code}" if positions is None else f"{positions[following] - positions[code]:.9g}"
                lines += [f"        let v_{s} = trip_{s} + {gap}*est_{s}",
                          f"        let first_st_{s} = {FIRST_STEP:.9e}"]
            lines += [
                      f"        if v_{s} > {SEARCH_LIMIT:.6g}",
                      f"          let v_{s} = {SEARCH_LIMIT:.6g}",
                      "        end",
                      f"        if v_{s} < {-SEARCH_LIMIT:.6g}",
                      f"          let v_{s} = {-SEARCH_LIMIT:.6g}",
                      "        end",
                      f"        let wait_{s} = {settle}"]
        lines += ["      end"]
    lines += [f"      let ci_{s} = ci_{s} + 1",
              f"      let ph_{s} = 0",
              f"      let st_{s} = first_st_{s}",
              f"      let probes_{s} = 0",
              f"      let edge_{s} = 0",
              "    end",
              "  end",
              "end",
              f"let h_{s} = v_{s}/2",
              f"alter v{s}_p dc = h_{s}",
              f"alter v{s}_n dc = h_{s}"]
    return lines


def control(vdd, plan, positions=None, time_step=TIME_STEP, resolution=RESOLUTION, slicers=None, held=None):
    """The control block: the first codes set, then a stop and an update every clock.

    positions maps data and err to a position for each planned code (see
    slicer_updates), for example its nominal trip in steps. slicers names
    the deck's slicers by their plan keys (data and err by default), and
    held those of them that search nothing (see check_plan).
    """
    slicers = slicers or SLICERS
    held = held or {}
    check_plan(plan, slicers, held)
    check_positions(plan, positions)
    kinds = [(slicers[kind], plan[kind]) for kind in slicers if kind in plan]
    cycles = max(sum(SIGN_SETTLE + SEARCH_CYCLES + 2 for _ in codes) for _, codes in kinds)
    end = FIRST_CROSS + READ_AFTER + (cycles + 1) * PERIOD
    lines = ["set noaskquit",
             "save time vcm " + " ".join(f"{slicer.name}_q" for slicer, _ in kinds),
             f"let half = {vdd / 2:.6g}",
             f"let per = {PERIOD:.6e}",
             f"let tnext = {FIRST_CROSS + READ_AFTER:.6e}"]
    for slicer, codes in kinds:
        s = slicer.name
        guess = (codes[0] if positions is None else positions[kind_of(slicer, slicers)][codes[0]]) * NOMINAL_STEP
        lines += [f"let ci_{s} = 0", f"let ph_{s} = 0", f"let wait_{s} = {SIGN_SETTLE}",
                  f"let v_{s} = {guess:.9e}", f"let st_{s} = {FIRST_STEP:.9e}", f"let lo_{s} = 0",
                  f"let hi_{s} = 0", f"let dir_{s} = 0", f"let probes_{s} = 0",
                  f"let first_{s} = 0", f"let est_{s} = {NOMINAL_STEP:.9e}", f"let edge_{s} = 0",
                  f"let first_st_{s} = {FIRST_STEP:.9e}",
                  f"let h_{s} = v_{s}/2", f"alter v{s}_p dc = h_{s}", f"alter v{s}_n dc = h_{s}"]
        lines += code_lines(slicer, codes[0], vdd)
    for kind, volts in held.items():
        s = slicers[kind].name
        lines += [f"alter v{s}_p dc = {volts / 2:.9e}", f"alter v{s}_n dc = {volts / 2:.9e}"]
    lines += ["let cycles = 0",
              "stop when time > $&tnext",
              f"tran {time_step:.3e} {end:.6e} 0 {time_step:.3e}",
              "let running = 1",
              "while running > 0",
              "  delete all",
              "  let n = length(time)",
              "  let cycles = cycles + 1"]
    for slicer, codes in kinds:
        own = None if positions is None else positions[kind_of(slicer, slicers)]
        lines += ["  " + line for line in slicer_updates(slicer, codes, vdd, own, resolution)]
    done = " & ".join(f"(ci_{slicer.name} > {len(codes) - 1} | ph_{slicer.name} > 3)" for slicer, codes in kinds)
    lines += [f"  if {done}",
              "    let running = 0",
              "  end",
              f"  if cycles >= {cycles}",
              "    let running = 0",
              "  end",
              "  if running > 0",
              "    let tnext = tnext + per",
              "    stop when time > $&tnext",
              "    resume",
              "  end",
              "end"]
    for slicer, _ in kinds:
        s = slicer.name
        lines += [f'echo "codes_done_{s} = $&ci_{s}"', f'echo "state_{s} = $&ph_{s}"']
    lines += ["let vcm_mv = 1000*v(vcm)[length(time)-1]",
              'echo "vcm_mv = $&vcm_mv"', 'echo "cycles = $&cycles"', "echo run_end", "quit 0"]
    return lines


def circuit(cells):
    """The circuit's text with its slicer and bias instances bound to other cells.

    cells maps a cell that the circuit places (slicer, err_slicer, rx_bias)
    to the one that takes its place, for example a copy with mismatch.
    """
    lines, placed = [], set()
    for line in CIRCUIT.read_text().splitlines():
        if line.startswith("+") and lines and lines[-1][:1].lower() == "x":
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1] in cells:
            placed.add(words[-1])
            lines[index] = " ".join(words[:-1] + [cells[words[-1]]])
    if missing := sorted(set(cells) - placed):
        raise TripError(f"the trip circuit places no {', '.join(missing)}")
    return "\n".join(lines)


def deck(title, vdd, plan, includes=INCLUDES, cells=None, positions=None, time_step=TIME_STEP,
         resolution=RESOLUTION, slicers=None, circuit_file=CIRCUIT, held=None):
    """Whole deck: corner header, cells, levels, the circuit and the control block.

    With cells the circuit is written into the deck with those cells in
    place of its own (see circuit). slicers and circuit_file name another
    circuit's slicers and file, such as the slicers behind the CTLE.
    """
    body = circuit(cells) if cells else f".include {circuit_file}"
    return "\n".join([title, *(f".include {name}" for name in includes), body,
                      ".control", *control(vdd, plan, positions, time_step, resolution, slicers, held),
                      ".endc", ".end", ""])


# ----------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------
TRIP_LINE = re.compile(r"trip_(\w+?)_(m?\d+) = (\S+)")


def results(log, plan, slicers=None, held=None):
    """Trips in volts, keyed (kind, code); every planned code must have one."""
    slicers = slicers or SLICERS
    check_plan(plan, slicers, held)
    kinds = {slicer.name: kind for kind, slicer in slicers.items() if kind in plan}
    trips = {}
    for line in log.splitlines():
        if not line.startswith("trip_"):
            continue
        match = TRIP_LINE.fullmatch(line.strip())
        if not match:
            raise TripError(f"garbled trip line: {line.strip()}")
        name, code_text, value = match.groups()
        if name not in kinds:
            raise TripError(f"trip line of an unknown slicer: {line.strip()}")
        code = -int(code_text[1:]) if code_text.startswith("m") else int(code_text)
        key = (kinds[name], code)
        if key in trips:
            raise TripError(f"the {key[0]} slicer's trip at code {code} is printed twice")
        try:
            trips[key] = float(value) * 1e-3
        except ValueError as error:
            raise TripError(f"garbled trip line: {line.strip()}") from error
    for kind, codes in plan.items():
        slicer = slicers[kind]
        state = re.search(rf"^state_{slicer.name} = (\S+)", log, re.MULTILINE)
        if missing := [code for code in codes if (kind, code) not in trips]:
            detail = {"4": "a probe went beyond the search range", "5": "a search ran out of probes"}.get(
                state.group(1) if state else "", "the run ended first")
            raise TripError(f"the {kind} slicer has no trip at code {missing[0]}: {detail}")
        if unplanned := [code for (name, code) in trips if name == kind and code not in codes]:
            raise TripError(f"the {kind} slicer printed a trip at code {unplanned[0]}, which was not planned")
    return trips
