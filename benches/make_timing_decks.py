#!/usr/bin/env python3
"""Clock and input timing benches"""
import argparse
import itertools
from pathlib import Path

from make_decks import SLICES, cell_node, checkerboard_bit, column_of, compose, number_list, row_of

ROWS = 16
COLUMNS = 4
PINS = ["we"] + [f"a{bit}" for bit in range(6)] + [f"d{bit}" for bit in range(4)]

# bench timing in ns
FIRST_EDGE = 4.0
HOLD = 1.0
RAMP = 0.05
MAX_STEP = 0.1

# At 0.1 ns KLU stopped on a timestep too small in a clock trial at tt, where
# four input latches reopened at once. 0.08 ns ran every trial at tt and
# ss_cold through, with the same minimums as 0.05 ns and 11% less CPU.
CLOCK_MAX_STEP = 0.08
BENCH_HIGH = 8.0
BENCH_LOW = 8.0

TABLES_NOTE = "pin levels a line a pin (we, a0 to a5, d0 to d3), expected cells four rows a line"

# clock searches: geometric, from the bench clock down to a value that must
# fail; the low and cycle ends lie below every corner's failing value seen
# (1.41 ns low at ff_hot), so five steps resolve each to 7%
CLOCK_STEPS = 5
CLOCK_SHORTEST = {"high": 0.1, "low": 1.0, "cycle": 2.0}

# One sequence holds every ordered pair of access kinds, each pair moving to
# another row and another column with opposite data.
CLOCK_ACCESSES = [("read", 46, 1), ("read", 0, 0), ("write", 63, 1), ("write", 20, 0), ("read", 39, 1)]

# input searches: linear, between a value that must pass and one that must fail
INPUT_STEPS = 7
INPUT_RANGE = {"setup": (4.0, -1.0), "hold": (2.0, -3.0)}

# Each input trial moves one pin group; its words lie in bit slice 0, and every
# early or late capture of that group changes a read or a stored cell.
INPUT_TRIALS = {
    "row": {
        "pins": ["a2"],
        "preset": {59: 1, 63: 0},
        "accesses": [("read", 63, 0), ("write", 59, 0), ("write", 63, 1), ("read", 59, 0)],
    },
    "column": {
        "pins": ["a0"],
        "preset": {62: 1, 63: 0},
        "accesses": [("read", 62, 1), ("write", 63, 1), ("write", 62, 0), ("read", 63, 1)],
    },
    "data": {
        "pins": ["d0", "d1", "d2", "d3"],
        "preset": {55: 0, 54: 0, 51: 0},
        "accesses": [("write", 55, 1), ("write", 54, 0), ("write", 51, 1)],
    },
    "write": {
        "pins": ["we"],
        "preset": {47: 0, 46: 0, 43: 0},
        "accesses": [("write", 47, 1), ("read", 46, 0), ("write", 43, 1)],
    },
}


def slice_preset(words):
    """Checkerboard in bit slice 0, with the given words set apart"""
    preset = {(row, column): checkerboard_bit(row, column) for row in range(ROWS) for column in range(COLUMNS)}
    for word, value in words.items():
        preset[(row_of(word), column_of(word))] = value
    return preset


def pin_values(accesses):
    """Value of every pin at each access; D holds the data of the last write, or of the first before it"""
    pins = {"we": [1 if kind == "write" else 0 for kind, _, _ in accesses]}
    for bit in range(6):
        pins[f"a{bit}"] = [(word >> bit) & 1 for _, word, _ in accesses]
    writes = [value for kind, _, value in accesses if kind == "write"]
    data, current = [], writes[0] if writes else 0
    for kind, _, value in accesses:
        if kind == "write":
            current = value
        data.append(current)
    for bit in range(4):
        pins[f"d{bit}"] = data
    return pins


def simulate(preset, captured):
    """Reads and final cells of a slice driven by the pin values each access captured"""
    state, reads = dict(preset), []
    for pins in captured:
        word = sum(pins[f"a{bit}"] << bit for bit in range(6))
        cell = (row_of(word), column_of(word))
        if pins["we"]:
            state[cell] = pins["d0"]
            reads.append(None)
        else:
            reads.append(state[cell])
    return reads, state


def check_trial(name, trial, preset):
    """Fail unless every early and late capture of the trial's pins shows in a read or a cell"""
    accesses = trial["accesses"]
    values = pin_values(accesses)
    intended = [{pin: values[pin][k] for pin in values} for k in range(len(accesses))]
    good_reads, good_state = simulate(preset, intended)
    for access, (kind, _, value) in enumerate(accesses):
        assert kind == "write" or good_reads[access] == value, f"{name}: access {access} reads {good_reads[access]}"
    moves = [k for k in range(1, len(accesses)) if values[trial["pins"][0]][k] != values[trial["pins"][0]][k - 1]]
    assert moves, f"{name}: the pins never move"
    for kind in ("setup", "hold"):
        for count in range(1, len(moves) + 1):
            for subset in itertools.combinations(moves, count):
                captured = [dict(pins) for pins in intended]
                for k in subset:
                    for pin in trial["pins"]:
                        # a late pin leaves the next access the old value, an early one gives the new value to the access before
                        if kind == "setup":
                            captured[k][pin] = values[pin][k - 1]
                        else:
                            captured[k - 1][pin] = values[pin][k]
                reads, state = simulate(preset, captured)
                seen = state != good_state or any(
                    kind_ == "read" and reads[k] != good_reads[k] for k, (kind_, _, _) in enumerate(accesses)
                )
                assert seen, f"{name}: a {kind} fault at accesses {subset} goes unseen"
    return moves


def pair_preset(accesses):
    """Stored words that make every access pair adverse, checked against the sequence"""
    kinds = [kind for kind, _, _ in accesses]
    pairs = set(zip(kinds, kinds[1:]))
    assert pairs == set(itertools.product(("read", "write"), repeat=2)), f"the sequence lacks pairs: {pairs}"

    # find the value every named cell needs just before each access
    written = {}
    needed = {}

    def need(cell, access, value):
        last = [k for k in written.get(cell, []) if k < access]
        if last:
            assert accesses[max(last)][2] == value, f"cell {cell} before access {access} is written otherwise"
        else:
            assert needed.setdefault(cell, value) == value, f"cell {cell} is needed both ways"

    for access, (kind, word, _) in enumerate(accesses):
        if kind == "write":
            written.setdefault((row_of(word), column_of(word)), []).append(access)
    for access, (kind, word, value) in enumerate(accesses):
        # a write must change its cell, so a lost write shows at the end
        need((row_of(word), column_of(word)), access, value if kind == "read" else 1 - value)

    # The next access has opposite data on another row and column. Its column was
    # split by the previous row's cell with the previous data, and the previous
    # column reaches its row's cell, half-selected, holding the opposite.
    for access in range(1, len(accesses)):
        _, before, value_before = accesses[access - 1]
        _, word, value = accesses[access]
        row_before, column_before = row_of(before), column_of(before)
        row, column = row_of(word), column_of(word)
        assert row != row_before and column != column_before, f"access {access} stays on a row or column"
        assert value != value_before, f"access {access} repeats the data"
        need((row_before, column), access - 1, value_before)
        need((row, column_before), access, 1 - value_before)

    return {COLUMNS * row + column: value for (row, column), value in needed.items()}


def netlist(title, preset):
    lines = [
        f"* {title}",
        "* generated by benches/make_timing_decks.py; edit the generator, not this deck",
        "",
        ".csparam vdd_level={vdd}",
        "",
        "* supplies",
        "vvddp vddp 0 {vdd}",
        "vvdda vdda 0 {vdda}",
        "vdrive vdrive 0 {vdd}",
        "",
        "* macro; every trial reads and writes bit slice 0",
        ".include $ROOT/spice/sokwl.spice",
        "xsokwl clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vddp vdda 0 sokwl",
        "",
        "* output loads",
    ]
    for bit in range(4):
        lines += [f"xload{bit} qload{bit} q{bit} vdrive 0 sg13g2_inv_1", f"cwire_q{bit} q{bit} 0 {{0.15f*50*cwire}}"]
    lines += [
        "",
        "* pin drivers; every trial sets the clock and the pin waveforms",
        f"vclk clk_in 0 pulse(0 {{vdd}} {FIRST_EDGE - RAMP / 2}n {RAMP}n {RAMP}n {BENCH_HIGH - RAMP}n"
        f" {BENCH_HIGH + BENCH_LOW}n)",
        "xdrive_clk clk clk_in vdrive 0 sg13g2_buf_2",
        "vce ce_in 0 {vdd}",
        "xdrive_ce ce ce_in vdrive 0 sg13g2_buf_2",
    ]
    for pin in PINS:
        lines.append(f"v{pin} {pin}_in 0 pwl(0 0 1n 0)")
        lines.append(f"xdrive_{pin} {pin} {pin}_in vdrive 0 sg13g2_buf_2")
    lines += ["", "* stored data of bit slice 0, and a checkerboard in the other slices"]
    stored = dict(preset)
    for row in range(ROWS):
        for column in range(COLUMNS, SLICES * COLUMNS):
            stored[(row, column)] = checkerboard_bit(row, column % COLUMNS)
    for (row, column), value in sorted(stored.items()):
        high, low = ("{vdda}", "0") if value else ("0", "{vdda}")
        lines.append(f".ic v({cell_node(row, column, 'q')})={high} v({cell_node(row, column, 'qb')})={low}")
    return lines


def trial_tables(accesses, preset, moved):
    """Control lines setting the tables of one trial: pin levels, reads and the cells expected at the end"""
    expected = dict(preset)
    reads = []
    for access, (kind, word, value) in enumerate(accesses):
        if kind == "write":
            expected[(row_of(word), column_of(word))] = value
        else:
            reads.append((access, value))
    levels = pin_values(accesses)
    lines = [
        f"let accesses = {len(accesses)}",
        f"let reads = {len(reads)}",
        "compose moved values " + " ".join(str(int(pin in moved)) for pin in PINS),
        "compose pin_levels values",
    ]
    lines += ["+ " + " ".join(str(level) for level in levels[pin]) for pin in PINS]
    read_levels = dict(reads)
    lines += compose("access_read", [int(access in read_levels) for access in range(len(accesses))])
    lines += compose("q_expected", [read_levels.get(access, 0) for access in range(len(accesses))])
    lines += compose("expected", [expected[key] for key in sorted(expected)], COLUMNS)
    return lines


def trial_run(max_step=MAX_STEP):
    """Control lines of one trial: pin waveforms, the run, Q after each read and every cell at the end"""
    lines = [
        f"* pin waveforms, a moved pin changing the searched shift after its edge and the rest {HOLD:g} ns after it",
        "let pin = 0",
        f"foreach name {' '.join(PINS)}",
        "  let first = pin * accesses",
        f"  let pin_shift = {HOLD}",
        "  if moved[pin]",
        "    let pin_shift = shift",
        "  end",
        "  let moves = 0",
        "  let access = 1",
        "  while access lt accesses",
        "    let moves = moves + (pin_levels[first + access] ne pin_levels[first + access - 1])",
        "    let access = access + 1",
        "  end",
        "  let wave = vector(2 + 4 * moves) * 0",
        "  let wave[1] = pin_levels[first] * vdd_level",
        "  let point = 2",
        "  let access = 1",
        "  while access lt accesses",
        "    if pin_levels[first + access] ne pin_levels[first + access - 1]",
        f"      let wave[point] = ({FIRST_EDGE} + (access - 1) * period + pin_shift) * 1e-9",
        "      let wave[point + 1] = pin_levels[first + access - 1] * vdd_level",
        f"      let wave[point + 2] = wave[point] + {RAMP}e-9",
        "      let wave[point + 3] = pin_levels[first + access] * vdd_level",
        "      let point = point + 4",
        "    end",
        "    let access = access + 1",
        "  end",
        "  alter @v{$name}[pwl] = wave",
        "  let pin = pin + 1",
        "end",
        "",
        "save v(clk) v(vddp) v(vdda) v(q0) v(a0) v(a2) v(d0) v(we)",
        f"foreach row {number_list(ROWS)}",
        f"  foreach column {number_list(COLUMNS)}",
        f"    save v({cell_node('{$row}', '{$column}', 'q')})",
        "  end",
        "end",
        f"let stop = ({FIRST_EDGE} + accesses * period) * 1e-9 + 0.1e-9",
        f"tran 1n $&stop 0 {max_step}n",
        "let trials = trials + 1",
        "let half = v(vddp)[0] / 2",
        "let half_cell = v(vdda)[0] / 2",
        "let missed = 0",
        "",
        "* Q at the rising edge after each read",
        "let reads_right = 0",
        "let read = 0",
        "while read lt accesses",
        "  if access_read[read]",
        "    let qv = -1",
        f"    let sample = ({FIRST_EDGE} + (read + 1) * period) * 1e-9",
        "    meas tran qv find v(q0) at=$&sample",
        "    let missed = missed + (qv lt -0.5)",
        "    if q_expected[read]",
        "      let reads_right = reads_right + (qv gt half)",
        "    else",
        "      let reads_right = reads_right + (qv lt half)",
        "    end",
        "    if (qv gt half) ne q_expected[read]",
        "      echo access $&read reads wrong: q0 $&qv V",
        "    end",
        "  end",
        "  let read = read + 1",
        "end",
        "",
        "* every cell of bit slice 0 at the end",
        "let cells_right = 0",
        "let sample = stop - 0.05e-9",
        f"foreach row {number_list(ROWS)}",
        f"  foreach column {number_list(COLUMNS)}",
        "    let qv = -1",
        f"    meas tran qv find v({cell_node('{$row}', '{$column}', 'q')}) at=$&sample",
        "    let missed = missed + (qv lt -0.5)",
        f"    if expected[{COLUMNS} * $row + $column]",
        "      let cells_right = cells_right + (qv gt half_cell)",
        "    else",
        "      let cells_right = cells_right + (qv lt half_cell)",
        "    end",
        f"    if (qv gt half_cell) ne expected[{COLUMNS} * $row + $column]",
        "      echo row $row column $column wrong at the end: q $&qv V",
        "    end",
        "  end",
        "end",
        "let failed_measures = failed_measures + missed",
        f"let passed = (missed eq 0) and (reads_right eq reads) and (cells_right eq {ROWS * COLUMNS})",
    ]
    return lines


def indented(lines, depth):
    # continuation lines stay in the first column
    return [("  " * depth + line) if line and not line.startswith("+") else line for line in lines]


def control_start(persistent):
    lines = [
        "",
        ".control",
        "set num_threads=1",
        "",
        "* vectors kept across runs live in the constant plot, so create them before the first run",
        "let trials = 0",
        "let failed_measures = 0",
    ]
    return lines + [f"let {name} = 0" for name in persistent]


def clock_search(search):
    accesses = CLOCK_ACCESSES
    preset = slice_preset(pair_preset(accesses))
    titles = {"high": "CLK high time", "low": "CLK low time", "cycle": "cycle at 50% duty"}

    lines = netlist(f"sokwl minimum {titles[search]}", preset)
    lines += control_start(["run", "value", "high", "low", "period", "passed", "reads_right", "cells_right", "missed"])
    lines += ["", "* the one trial", f"* {TABLES_NOTE}"]
    lines += trial_tables(accesses, preset, PINS)
    longest = BENCH_HIGH + BENCH_LOW if search == "cycle" else (BENCH_HIGH if search == "high" else BENCH_LOW)
    lines += [
        "",
        f"* Bisect between the bench clock's {longest:g} ns and {CLOCK_SHORTEST[search]:g} ns on a log scale.",
        "* Neither end is run itself, so the search counts only if a step passed and a step failed.",
        f"let passing = {longest}",
        f"let failing = {CLOCK_SHORTEST[search]}",
        "let found_pass = 0",
        "let found_fail = 0",
        "foreach step " + " ".join(str(step) for step in range(1, CLOCK_STEPS + 1)),
        "  let value = sqrt(passing * failing)",
    ]
    if search == "high":
        lines += ["  let high = value", f"  let low = {BENCH_LOW}"]
    elif search == "low":
        lines += [f"  let high = {BENCH_HIGH}", "  let low = value"]
    else:
        lines += ["  let high = value / 2", "  let low = value / 2"]
    lines += [
        "  let period = high + low",
        f"  let clock_start = ({FIRST_EDGE} - {RAMP / 2}) * 1e-9",
        f"  let clock_width = (high - {RAMP}) * 1e-9",
        "  let clock_period = period * 1e-9",
        f"  alter @vclk[pulse] = [ 0 $&vdd_level $&clock_start {RAMP}e-9 {RAMP}e-9 $&clock_width $&clock_period ]",
        "",
        f"  * pins move {HOLD:g} ns after an edge, or at mid-cycle when the cycle is shorter than {2 * HOLD:g} ns",
        f"  let shift = {HOLD} - (period lt {2 * HOLD}) * ({HOLD} - period / 2)",
    ]
    lines += [""] + indented(trial_run(CLOCK_MAX_STEP), 1)
    lines += [
        "  echo step $step: high $&high ns, low $&low ns,"
        " reads right $&reads_right, cells right $&cells_right, passed $&passed",
        "  if passed",
        "    let passing = value",
        "    let found_pass = 1",
        "  else",
        "    let failing = value",
        "    let found_fail = 1",
        "  end",
        "  destroy all",
        "end",
        "",
        "echo \"trials = $&trials\"",
        "echo \"failed_measures = $&failed_measures\"",
        "if failed_measures eq 0 and found_pass and found_fail",
        f"  let min_{search}_ns = passing",
        f"  let {search}_fail_ns = failing",
        f"  echo \"min_{search}_ns = $&min_{search}_ns\"",
        f"  echo \"{search}_fail_ns = $&{search}_fail_ns\"",
        "else",
        f"  echo clock_{search}: the search found no passing and failing pair",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return lines


def input_timing():
    searches = [(group, kind) for group in INPUT_TRIALS for kind in ("setup", "hold")]
    words = {}
    for name, trial in INPUT_TRIALS.items():
        for word, value in trial["preset"].items():
            assert words.setdefault(word, value) == value, f"{name} disagrees on the preset of word {word}"
    preset = slice_preset(words)
    first_moves = {name: check_trial(name, trial, preset)[0] for name, trial in INPUT_TRIALS.items()}

    lines = netlist("sokwl input setup and hold times", preset)
    lines += control_start(["value", "shift", "period", "passed", "reads_right", "cells_right", "missed", "at_pins"])
    lines += [
        f"let period = {BENCH_HIGH + BENCH_LOW}",
        f"let clock_width = {BENCH_HIGH - RAMP} * 1e-9",
        "let passing = vector(8) * 0",
        "let failing = vector(8) * 0",
        "let passing_pins = vector(8) * 0",
        "let failing_pins = vector(8) * 0",
        "let long_passed = vector(8) * 0",
        "let short_failed = vector(8) * 0",
        "",
        "* searches: " + ", ".join(f"{k} {group} {kind}" for k, (group, kind) in enumerate(searches)),
        "* step 0 tries the longest time, which must pass, step 1 the shortest, which must fail",
        f"foreach search {' '.join(str(k) for k in range(len(searches)))}",
        f"  foreach step {' '.join(str(step) for step in range(INPUT_STEPS + 2))}",
        f"    let setup = ($search % 2) eq 0",
        f"    let longest = setup * {INPUT_RANGE['setup'][0]} + (1 - setup) * {INPUT_RANGE['hold'][0]}",
        f"    let shortest = setup * {INPUT_RANGE['setup'][1]} + (1 - setup) * {INPUT_RANGE['hold'][1]}",
        "    if $step = 0",
        "      let value = longest",
        "    end",
        "    if $step = 1",
        "      let value = shortest",
        "      let passing[$search] = longest",
        "      let failing[$search] = shortest",
        "    end",
        "    if $step gt 1",
        "      let value = (passing[$search] + failing[$search]) / 2",
        "    end",
        "",
        "    * a setup time moves the pin before the next edge, a hold time after the last one",
        "    let shift = setup * (period - value) + (1 - setup) * value",
        f"    alter @vclk[pulse] = [ 0 $&vdd_level {FIRST_EDGE - RAMP / 2}e-9 {RAMP}e-9 {RAMP}e-9"
        f" $&clock_width {(BENCH_HIGH + BENCH_LOW) * 1e-9:g} ]",
    ]
    lines += ["", "    * trial of the search", f"    * {TABLES_NOTE}"]
    for number, group in enumerate(INPUT_TRIALS):
        trial = INPUT_TRIALS[group]
        move = first_moves[group]
        lines += [f"    if $search gt {2 * number - 1} and $search lt {2 * number + 2}"]
        body = [f"set timed_pin = {trial['pins'][0]}", f"set rise_before = {move}", f"set rise_after = {move + 1}"]
        body += trial_tables(trial["accesses"], preset, trial["pins"])
        lines += indented(body, 3)
        lines += ["    end"]
    lines += [""] + indented(trial_run(), 2)
    lines += indented([
        "",
        "* time from the first move of the timed pin to the edges around it, at the pins",
        "let pin_move = -1",
        "let edge_before = -1",
        "let edge_after = -1",
        "meas tran pin_move when v($timed_pin)=$&half cross=1",
        "meas tran edge_before when v(clk)=$&half rise=$rise_before",
        "meas tran edge_after when v(clk)=$&half rise=$rise_after",
        "let failed_measures = failed_measures + (pin_move lt 0) + (edge_before lt 0) + (edge_after lt 0)",
        "let at_pins = (setup * (edge_after - pin_move) + (1 - setup) * (pin_move - edge_before)) * 1e9",
    ], 2)
    lines += [
        "",
        "    echo search $search step $step: $&value ns at the source, $&at_pins ns at the pins,"
        " reads right $&reads_right, cells right $&cells_right, passed $&passed",
        "    if $step = 0",
        "      let long_passed[$search] = passed",
        "      let passing_pins[$search] = at_pins",
        "    end",
        "    if $step = 1",
        "      let short_failed[$search] = 1 - passed",
        "      let failing_pins[$search] = at_pins",
        "    end",
        "    if $step gt 1",
        "      if passed",
        "        let passing[$search] = value",
        "        let passing_pins[$search] = at_pins",
        "      else",
        "        let failing[$search] = value",
        "        let failing_pins[$search] = at_pins",
        "      end",
        "    end",
        "    destroy all",
        "  end",
        "end",
        "",
        "echo \"trials = $&trials\"",
        "",
        "* report a search only when its longest time passed and its shortest failed",
        "echo \"failed_measures = $&failed_measures\"",
        "if failed_measures eq 0",
    ]
    for search, (group, kind) in enumerate(searches):
        name = f"{group}_{kind}"
        lines += [
            f"  if long_passed[{search}] and short_failed[{search}]",
            f"    let {name}_ns = passing_pins[{search}]",
            f"    let {name}_fail_ns = failing_pins[{search}]",
            f"    echo \"{name}_ns = $&{name}_ns\"",
            f"    echo \"{name}_fail_ns = $&{name}_fail_ns\"",
            "  else",
            f"    echo input_timing: the {group} {kind} search was not bracketed",
            "  end",
        ]
    lines += ["end", ".endc", "", ".end"]
    return lines


DECKS = {
    "clock_high": lambda: clock_search("high"),
    "clock_low": lambda: clock_search("low"),
    "clock_cycle": lambda: clock_search("cycle"),
    "input_timing": input_timing,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="*", default=sorted(DECKS))
    args = parser.parse_args()
    for name in args.decks:
        lines = DECKS[name]()
        path = Path(__file__).with_name(f"{name}.sp")
        path.write_text("\n".join(lines) + "\n")
        print(f"wrote {path} ({len(lines)} lines)")


if __name__ == "__main__":
    main()
