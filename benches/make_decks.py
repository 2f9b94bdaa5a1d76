#!/usr/bin/env python3
"""Whole-macro benches"""
import argparse
from pathlib import Path

ROWS = 16
SLICES = 4
COLUMNS = 4
WORDS = 64

# bench timing in ns
PERIOD = 16.0
FIRST_EDGE = 4.0
HOLD = 1.0
RAMP = 0.05
SAMPLE_BEFORE_EDGE = 0.3
TRAN_STEP = 1.0
MAX_STEP = 0.1
POWER_UP_WINDOW = 10

# supply loss in ns: VDDP falls this long after a CLK edge, stays at 0 V, comes
# back with CLK low, and the cells are probed once it has settled
LOSS_AFTER_EDGE = 3.0
LOSS_FALL = 10.0
LOSS_OFF = 100.0
LOSS_RETURN = 50.0
LOSS_SETTLE = 50.0


def row_of(word):
    return word >> 2


def column_of(word):
    return word & 3


def checkerboard_bit(row, column):
    return (row + column) & 1


def edge(access):
    return FIRST_EDGE + access * PERIOD


def pin_waveform(values):
    """PWL text for a pin that takes values[k] from just after the hold time of access k-1"""
    points = [(0.0, values[0])]
    for access in range(1, len(values)):
        if values[access] == values[access - 1]:
            continue
        start = edge(access - 1) + HOLD
        points.append((start, values[access - 1]))
        points.append((start + RAMP, values[access]))
    text = " ".join(f"{t:.3f}n {{{'vdd' if v else '0'}}}" for t, v in points)
    return f"pwl({text})"


def cell_node(row, column, node, array="xsokwl.xarray"):
    """Storage node of the array's cell in the extracted netlist, where signoff
    names xr0c0/q as xr0c0_q. Loops pass {$row} and {$column} for the numbers."""
    return f"{array}.xr{row}c{column}_{node}"


def preset_lines(preset):
    lines = []
    for (row, slice_, column), value in sorted(preset.items()):
        where = (row, COLUMNS * slice_ + column)
        high, low = ("{vcell}", "0") if value else ("0", "{vcell}")
        lines.append(f".ic v({cell_node(*where, 'q')})={high} v({cell_node(*where, 'qb')})={low}")
    return lines


def number_list(count):
    return " ".join(str(k) for k in range(count))


def compose(name, values, group=None, per_line=16):
    """Control lines building a vector, split over continuation lines with values in groups"""
    words = [str(v) for v in values]
    if len(words) <= per_line:
        return [f"compose {name} values " + " ".join(words)]
    lines = [f"compose {name} values"]
    for start in range(0, len(words), per_line):
        chunk = words[start:start + per_line]
        if group:
            chunk = ["  ".join(" ".join(chunk[k:k + group]) for k in range(0, len(chunk), group))]
        lines.append("+ " + " ".join(chunk))
    return lines


def preset_slices(preset):
    slices = sorted({slice_ for _, slice_, _ in preset})
    assert slices == list(range(len(slices))), "the preset skips a slice"
    assert len(preset) == ROWS * len(slices) * COLUMNS, "the preset leaves cells out"
    return len(slices)


def cell_loop(slices, body):
    """Control lines running body over every cell, by row and array column"""
    return (
        [
            f"foreach row {number_list(ROWS)}",
            f"  foreach column {number_list(slices * COLUMNS)}",
        ]
        + ["    " + line for line in body]
        + ["  end", "end"]
    )


def preset_check(preset):
    """Control lines counting the cells that hold their preset just before the first edge"""
    slices = preset_slices(preset)
    sample = FIRST_EDGE - 0.5
    lines = [
        "",
        "* cells holding their preset just before the first edge",
        "* preset a line a row, four columns a slice",
    ]
    lines += compose("preset", [preset[key] for key in sorted(preset)], COLUMNS, slices * COLUMNS)
    lines += [
        "let half_cell = v(vdda)[0] / 2",
        "let preset_cells = 0",
    ]
    lines += cell_loop(slices, [
        "let qv = -1",
        f"meas tran qv find v({cell_node('{$row}', '{$column}', 'q')}) at={sample:.3f}n",
        "let failed_measures = failed_measures + (qv lt -0.5)",
        f"let index = {slices * COLUMNS} * $row + $column",
        "if preset[index]",
        "  let preset_cells = preset_cells + (qv gt half_cell)",
        "else",
        "  let preset_cells = preset_cells + (qv lt half_cell)",
        "end",
    ])
    return lines


def preset_saves(preset):
    return cell_loop(preset_slices(preset), [f"save v({cell_node('{$row}', '{$column}', 'q')})"])


def deck_header(title, vcell, top="sokwl", bits=4):
    return [
        f"* {title}",
        "",
        f".param vcell={{{vcell}}}",
        "",
        "* supplies",
        "vvddp vddp 0 {vdd}",
        "vvdda vdda 0 {vcell}",
        "vdrive vdrive 0 {vdd}",
        "",
        "* macro",
        f".include $ROOT/spice/{top}.spice",
        f"xsokwl clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vddp vdda 0 {top}",
        "",
        "* output loads",
    ] + [
        line
        for bit in range(4)
        for line in (
            f"xload{bit} qload{bit} q{bit} vdrive 0 sg13g2_inv_1",
            f"cwire_q{bit} q{bit} 0 {{0.15f*50*cwire}}",
        )
    ]


def pin_drivers(accesses):
    count = len(accesses)
    high = PERIOD / 2 - RAMP
    lines = [
        "",
        "* pin drivers",
        f"vclk clk_in 0 pulse(0 {{vdd}} {FIRST_EDGE - RAMP / 2:.3f}n {RAMP}n {RAMP}n {high:.3f}n {PERIOD}n)",
        "xdrive_clk clk clk_in vdrive 0 sg13g2_buf_2",
        "vce ce_in 0 {vdd}",
        "xdrive_ce ce ce_in vdrive 0 sg13g2_buf_2",
    ]
    pins = {"we": [1 if kind == "write" else 0 for kind, _, _ in accesses]}
    for bit in range(6):
        pins[f"a{bit}"] = [(word >> bit) & 1 for _, word, _ in accesses]
    for bit in range(4):
        # hold the last written data through reads
        values, current = [], 0
        for kind, _, data in accesses:
            if kind == "write":
                current = (data >> bit) & 1
            values.append(current)
        pins[f"d{bit}"] = values
    for pin, values in pins.items():
        assert len(values) == count
        lines.append(f"v{pin} {pin}_in 0 {pin_waveform(values)}")
        lines.append(f"xdrive_{pin} {pin} {pin}_in vdrive 0 sg13g2_buf_2")
    return lines


def access_table(accesses):
    """Control lines listing every access: write (1) or read (0), word and data"""
    lines = ["", f"* accesses one a cycle from the edge at {FIRST_EDGE:g} ns, as write (1) or read (0), word and data"]
    lines += compose("access_write", [int(kind == "write") for kind, _, _ in accesses])
    lines += compose("access_word", [word for _, word, _ in accesses])
    lines += compose("access_data", [data for _, _, data in accesses])
    return lines


def access_loop(body):
    """Control lines running body over every access, with its edge in ns"""
    return (
        ["let access = 0", "while access lt length(access_write)", f"  let edge = {FIRST_EDGE} + {PERIOD} * access"]
        + ["  " + line if line else line for line in body]
        + ["  let access = access + 1", "end"]
    )


def read_checks(bits=4):
    """Control lines: bits read back, and CLK-to-Q time on every bit that toggles"""
    lines = [
        "",
        "* sample Q before each next edge, and time every bit that differs from the read before",
        "let bits_correct = 0",
        "let access_worst = 0",
        "let half = v(vddp)[0] / 2",
        "let data_before = -1",
    ]
    lines += access_loop([
        "if access_write[access] eq 0",
        f"  let sample = (edge + {PERIOD - SAMPLE_BEFORE_EDGE}) * 1e-9",
        "  let clock_from = (edge - 0.4) * 1e-9",
        "  let q_from = edge * 1e-9",
        "  let data = access_data[access]",
        f"  foreach bit {number_list(bits)}",
        "    let expect = floor(data / 2^$bit) % 2",
        "    let qv = -1",
        "    meas tran qv find v(q$bit) at=$&sample",
        "    let failed_measures = failed_measures + (qv lt -0.5)",
        "    if expect",
        "      set direction = rise",
        "      let bits_correct = bits_correct + (qv gt half)",
        "    else",
        "      set direction = fall",
        "      let bits_correct = bits_correct + (qv lt half)",
        "    end",
        "    if (data_before ge 0) and (floor(data_before / 2^$bit) % 2 ne expect)",
        "      let tq = -1",
        "      meas tran tq trig v(clk) val=$&half rise=1 td=$&clock_from"
        " targ v(q$bit) val=$&half $direction=1 td=$&q_from",
        "      let failed_measures = failed_measures + (tq lt 0)",
        "      if tq gt access_worst",
        "        let access_worst = tq",
        "      end",
        "    end",
        "  end",
        "  let data_before = data",
        "end",
    ])
    return lines


def select_saves():
    return (
        [f"v(xsokwl.wl{r})" for r in range(ROWS)]
        + [f"v(xsokwl.csw{c})" for c in range(COLUMNS)]
        + [f"v(xsokwl.csr_b{c})" for c in range(COLUMNS)]
    )


def select_checks():
    """Control lines counting accesses where a wrong wordline or column select moved"""
    lines = [
        "",
        "* exactly the addressed wordline and column select in each access",
        "let wrong_selects = 0",
        "let va = v(vdda)[0]",
        "let vp = v(vddp)[0]",
        "let wordlines = " + " + ".join(f"v(xsokwl.wl{r})" for r in range(ROWS)),
        "let writes = " + " + ".join(f"v(xsokwl.csw{c})" for c in range(COLUMNS)),
    ]
    lines += access_loop([
        "let start = edge * 1e-9",
        f"let middle = (edge + {PERIOD / 2}) * 1e-9",
        f"let finish = (edge + {PERIOD - 0.1}) * 1e-9",
        "",
        "* The last window ends with the run. meas takes a computed end a hair early and would drop",
        "* the last time point, so that window runs a nanosecond longer.",
        "if access eq length(access_write) - 1",
        "  let finish = finish + 1e-9",
        "end",
        "",
        f"let row = floor(access_word[access] / {COLUMNS})",
        f"let column = access_word[access] % {COLUMNS}",
        "let wmax = -1",
        "meas tran wmax max v(xsokwl.wl{$&row}) from=$&start to=$&finish",
        "let others = wordlines - v(xsokwl.wl{$&row})",
        "let omax = -1",
        "meas tran omax max others from=$&start to=$&finish",
        "let failed_measures = failed_measures + (wmax lt -0.5) + (omax lt -0.5)",
        "let wrong_selects = wrong_selects + ((wmax lt 0.9*va) or (omax gt 0.1*va))",
        "",
        "if access_write[access]",
        "  let level = vp",
        "  let smax = -1",
        "  meas tran smax max v(xsokwl.csw{$&column}) from=$&start to=$&middle",
        "  let others = writes - v(xsokwl.csw{$&column})",
        "else",
        "  * CSR_B is active low and steady through the high phase",
        "  let level = va",
        "  let smax = -1",
        "  meas tran smax min v(xsokwl.csr_b{$&column}) from=$&start to=$&middle",
        "  let failed_measures = failed_measures + (smax lt -0.5)",
        "  let smax = va - smax",
        "  let others = 0",
        f"  foreach other {number_list(COLUMNS)}",
        "    if $other ne column",
        "      let others = others + (va - v(xsokwl.csr_b{$other}))",
        "    end",
        "  end",
        "end",
        "let omax = -1",
        "meas tran omax max others from=$&start to=$&middle",
        "let failed_measures = failed_measures + (smax lt -0.5) + (omax lt -0.5)",
        "let wrong_selects = wrong_selects + ((smax lt 0.9*level) or (omax gt 0.1*level))",
    ])
    return lines


def energy_checks(accesses):
    writes = [k for k, (kind, _, _) in enumerate(accesses) if kind == "write"]
    reads = [k for k, (kind, _, _) in enumerate(accesses) if kind == "read"]
    lines = ["", "* energy from both rails over contiguous write and read runs"]
    for name, group in (("write", writes), ("read", reads)):
        assert group == list(range(group[0], group[-1] + 1)), f"{name}s are not contiguous"
        start, end = edge(group[0]), edge(group[-1]) + PERIOD
        lines.append(f"meas tran {name}_charge_p integ i(vvddp) from={start:.3f}n to={end:.3f}n")
        lines.append(f"meas tran {name}_charge_a integ i(vvdda) from={start:.3f}n to={end:.3f}n")
        lines.append(
            f"let {name}_energy_pj = -1e12 * (vp * {name}_charge_p + va * {name}_charge_a) / {len(group)}"
        )
    return lines


def saves(extra):
    names = ["v(clk)", "v(vddp)", "v(vdda)", "i(vvddp)", "i(vvdda)"]
    names += [f"v(q{bit})" for bit in range(4)]
    names += extra
    return ["save " + " ".join(names[i:i + 8]) for i in range(0, len(names), 8)]


def simulation_end(accesses):
    return edge(len(accesses)) - 0.1


def run_transient(accesses, preset, extra_saves):
    """Control lines up to the end of the one transient run, preset check included"""
    lines = ["", ".control", "set num_threads=1"]
    lines += saves(extra_saves) + preset_saves(preset)

    # Cap the step, because a long step across a switching edge ends in "timestep too small".
    lines.append(f"tran {TRAN_STEP}n {simulation_end(accesses):.3f}n 0 {MAX_STEP}n")
    lines.append(f"echo simulation cost of {len(accesses)} accesses")
    lines.append("rusage totiter traniter tranpoints time")
    lines.append("let failed_measures = 0")
    lines += access_table(accesses)
    lines += preset_check(preset)
    return lines


def checkerboard():
    accesses = []
    data_of = {}
    for word in range(WORDS):
        bit = checkerboard_bit(row_of(word), column_of(word))
        data_of[word] = 0b1111 if bit else 0
        accesses.append(("write", word, data_of[word]))
    for word in range(WORDS):
        accesses.append(("read", word, data_of[word]))

    # preset every cell to the opposite of what it will be written
    preset = {}
    for row in range(ROWS):
        for slice_ in range(SLICES):
            for column in range(COLUMNS):
                preset[(row, slice_, column)] = 1 - checkerboard_bit(row, column)

    lines = deck_header("sokwl checkerboard", "vdda")
    lines += pin_drivers(accesses)
    lines += [""] + preset_lines(preset)
    lines += run_transient(accesses, preset, select_saves())
    lines += read_checks()
    lines += select_checks()
    lines += energy_checks(accesses)
    lines += [
        "",
        "* report only when every measure succeeded",
        "echo \"failed_measures = $&failed_measures\"",
        "if failed_measures eq 0",
        "  echo \"preset_cells = $&preset_cells\"",
        "  let access_ns = access_worst * 1e9",
        "  echo \"bits_correct = $&bits_correct\"",
        "  echo \"wrong_selects = $&wrong_selects\"",
        "  echo \"access_ns = $&access_ns\"",
        "  echo \"read_energy_pj = $&read_energy_pj\"",
        "  echo \"write_energy_pj = $&write_energy_pj\"",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return lines


def walking():
    words = [5, 26, 43, 48]
    patterns = [0b0001, 0b0010, 0b0100, 0b1000]
    accesses = [("write", w, p) for w, p in zip(words, patterns)]
    accesses += [("read", w, p) for w, p in zip(words, patterns)]

    # written words start inverted, the rest as a checkerboard
    preset = {}
    for row in range(ROWS):
        for slice_ in range(SLICES):
            for column in range(COLUMNS):
                preset[(row, slice_, column)] = checkerboard_bit(row, column)
    for word, pattern in zip(words, patterns):
        for slice_ in range(SLICES):
            preset[(row_of(word), slice_, column_of(word))] = 1 - ((pattern >> slice_) & 1)

    lines = deck_header("sokwl walking data bits", "vdda")
    lines += pin_drivers(accesses)
    lines += [""] + preset_lines(preset)
    lines += run_transient(accesses, preset, select_saves())
    lines += read_checks()
    lines += select_checks()
    lines += energy_checks(accesses)
    lines += [
        "",
        "* report only when every measure succeeded",
        "echo \"failed_measures = $&failed_measures\"",
        "if failed_measures eq 0",
        "  echo \"preset_cells = $&preset_cells\"",
        "  let access_ns = access_worst * 1e9",
        "  echo \"bits_correct = $&bits_correct\"",
        "  echo \"wrong_selects = $&wrong_selects\"",
        "  echo \"access_ns = $&access_ns\"",
        "  echo \"read_energy_pj = $&read_energy_pj\"",
        "  echo \"write_energy_pj = $&write_energy_pj\"",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return lines


def read_path():
    slices = SLICES
    # same column, rows 15 and 11, so each read follows a full swing of the other data
    word_zero, word_one = 63, 47
    accesses = [
        ("write", word_zero, 0b0000),
        ("write", word_one, 0b1111),
        ("read", word_zero, 0b0000),
        ("read", word_one, 0b1111),
        ("read", word_zero, 0b0000),
        ("write", word_zero, 0b1111),
    ]
    preset = {}
    for row in range(ROWS):
        for slice_ in range(slices):
            for column in range(COLUMNS):
                preset[(row, slice_, column)] = checkerboard_bit(row, column)
    for slice_ in range(slices):
        preset[(row_of(word_zero), slice_, column_of(word_zero))] = 1
        preset[(row_of(word_one), slice_, column_of(word_one))] = 0

    column = column_of(word_zero)
    bitlines = []
    for slice_ in range(slices):
        line = COLUMNS * slice_ + column
        bitlines += [f"v(xsokwl.bl{line})", f"v(xsokwl.blb{line})"]

    lines = deck_header("sokwl read path", "max(vdda, vdd)")
    lines += pin_drivers(accesses)
    lines += [""] + preset_lines(preset)
    lines += run_transient(accesses, preset, ["v(xsokwl.sae)", "v(xsokwl.sae_b)"] + bitlines)
    # the final write is no read, so it adds nothing to the read checks
    lines += read_checks(slices)
    lines += [
        "",
        "* signed split at sense enable, smallest of every read and bit",
        "let va = v(vdda)[0]",
        "let half_array = va / 2",
        "let split_worst = 1e3",
        "let sense_worst = 0",
        "let lead_start = 1",
        "let lead_end = 1",
    ]
    lines += access_loop([
        "if access_write[access] eq 0",
        "  let sense_from = edge * 1e-9",
        "  let tsae = -1",
        "  meas tran tsae when v(xsokwl.sae)=$&half_array rise=1 td=$&sense_from",
        "  let failed_measures = failed_measures + (tsae lt 0)",
        "",
        "  * CLK to SAE, and SAE_B inside SAE at both ends of the read",
        "  let clock_from = (edge - 0.4) * 1e-9",
        "  let tclk = -1",
        "  let tsaeb_fall = -1",
        "  let tsae_fall = -1",
        "  let tsaeb_rise = -1",
        "  meas tran tclk when v(clk)=$&half rise=1 td=$&clock_from",
        "  meas tran tsaeb_fall when v(xsokwl.sae_b)=$&half_array fall=1 td=$&sense_from",
        "  meas tran tsae_fall when v(xsokwl.sae)=$&half_array fall=1 td=$&sense_from",
        "  meas tran tsaeb_rise when v(xsokwl.sae_b)=$&half_array rise=1 td=$&sense_from",
        "  let failed_measures = failed_measures + (tclk lt 0) + (tsaeb_fall lt 0) + (tsae_fall lt 0) + (tsaeb_rise lt 0)",
        "  let sense_worst = max(sense_worst, tsae - tclk)",
        "  let lead_start = min(lead_start, tsaeb_fall - tsae)",
        "  let lead_end = min(lead_end, tsae_fall - tsaeb_rise)",
        "  if tsae gt 0",
    ] + [
        line
        for slice_ in range(slices)
        for line in (
            f"    let sign = 2 * (floor(access_data[access] / 2^{slice_}) % 2) - 1",
            "    let vbl = -1",
            "    let vblb = -1",
            f"    meas tran vbl find v(xsokwl.bl{COLUMNS * slice_ + column}) at=$&tsae",
            f"    meas tran vblb find v(xsokwl.blb{COLUMNS * slice_ + column}) at=$&tsae",
            "    let failed_measures = failed_measures + (vbl lt -0.5) + (vblb lt -0.5)",
            "    let split = sign * (vbl - vblb)",
            "    if split lt split_worst",
            "      let split_worst = split",
            "    end",
        )
    ] + [
        "  end",
        "end",
    ])

    # Q must hold the last read through the final write of opposite data
    final = len(accesses) - 1
    lines += [
        "",
        "* Q through the final write",
        "let disturb_worst = 0",
        f"foreach bit {number_list(slices)}",
        "  let qstart = -1",
        "  let qpeak = -1",
        f"  meas tran qstart find v(q$bit) at={edge(final) - 0.2:.3f}n",
        f"  meas tran qpeak max v(q$bit) from={edge(final):.3f}n to={simulation_end(accesses):.3f}n",
        "  let failed_measures = failed_measures + (qstart lt -0.5) + (qpeak lt -0.5)",
        "  if qpeak - qstart gt disturb_worst",
        "    let disturb_worst = qpeak - qstart",
        "  end",
        "end",
    ]
    lines += [
        "",
        "* report only when every measure succeeded",
        "echo \"failed_measures = $&failed_measures\"",
        "if failed_measures eq 0",
        "  echo \"preset_cells = $&preset_cells\"",
        "  let access_ns = access_worst * 1e9",
        "  let split_mv = split_worst * 1e3",
        "  let q_disturb_mv = disturb_worst * 1e3",
        "  let sense_ns = sense_worst * 1e9",
        "  let sae_b_after_sae_ps = lead_start * 1e12",
        "  let sae_b_before_sae_ps = lead_end * 1e12",
        "  echo \"bits_correct = $&bits_correct\"",
        "  echo \"access_ns = $&access_ns\"",
        "  echo \"split_mv = $&split_mv\"",
        "  echo \"q_disturb_mv = $&q_disturb_mv\"",
        "  echo \"sense_ns = $&sense_ns\"",
        "  echo \"sae_b_after_sae_ps = $&sae_b_after_sae_ps\"",
        "  echo \"sae_b_before_sae_ps = $&sae_b_before_sae_ps\"",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return lines


def checkerboard_preset():
    return {
        (row, slice_, column): checkerboard_bit(row, column)
        for row in range(ROWS)
        for slice_ in range(SLICES)
        for column in range(COLUMNS)
    }


def standby():
    wordlines = " ".join(f"wl{r}" for r in range(ROWS))
    lines = [
        "* sokwl array standby current",
        "",
        "* supplies; the driver column and the control levels have their own sources",
        "vvddp vddp 0 {vdd}",
        "vvdda vdda 0 {vdda}",
        "vdrivers vdda_drivers 0 {vdda}",
        "vcontrol vdda_control 0 {vdda}",
        "",
        ".include $ROOT/spice/wl_driver_column.spice",
        ".include $ROOT/spice/bit_slice.spice",
        "",
        "* idle predecode lines hold every wordline low",
        "xdrive_p0 p_idle 0 vddp 0 sg13g2_buf_2",
        "xhold hold vddp vdda_drivers 0 hold_detector",
        "xdrivers " + " ".join(["p_idle"] * 8),
        f"+ {wordlines} hold vddp vdda_drivers 0 wl_driver_column",
        "",
        "* precharge on, selects and sense enable off",
        "xdrive_pch pch_b 0 vdda_control 0 sg13g2_buf_2",
        "xdrive_csr csr_b vdda_control vdda_control 0 sg13g2_buf_2",
        "xdrive_csw csw 0 vddp 0 sg13g2_buf_2",
        "xdrive_dw dw 0 vddp 0 sg13g2_buf_2",
        "xdrive_sae sae 0 vdda_control 0 sg13g2_buf_2",
        "xdrive_saeb sae_b vdda_control vdda_control 0 sg13g2_buf_2",
        "",
        "* array, its sources on the substrate as in the macro, and the bit slices",
        f"xarray {wordlines}",
        "+ " + " ".join(f"bl{c}" for c in range(SLICES * COLUMNS)),
        "+ " + " ".join(f"blb{c}" for c in range(SLICES * COLUMNS)),
        "+ vdda 0 0 bit_array",
    ]
    for slice_ in range(SLICES):
        bitlines = " ".join(f"bl{COLUMNS * slice_ + c} blb{COLUMNS * slice_ + c}" for c in range(COLUMNS))
        lines += [
            f"xslice{slice_} {bitlines}",
            f"+ pch_b csr_b csr_b csr_b csr_b csw csw csw csw dw dw sae sae_b q{slice_} vddp vdda 0 bit_slice",
            f"xload{slice_} qload{slice_} q{slice_} vddp 0 sg13g2_inv_1",
        ]

    # checkerboard state, so both halves of every column leak
    preset = checkerboard_preset()
    lines += ["", "* stored checkerboard"]
    for (row, slice_, column), value in sorted(preset.items()):
        where = (row, COLUMNS * slice_ + column)
        high, low = ("{vdda}", "0") if value else ("0", "{vdda}")
        lines.append(f".ic v({cell_node(*where, 'q', 'xarray')})={high} v({cell_node(*where, 'qb', 'xarray')})={low}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save i(vvdda) v(vdda) " + " ".join(f"v(wl{r})" for r in range(ROWS)),
        "tran 1n 40n",
        "",
        "* average over the last half, after the operating point has settled",
        "let leak = -1",
        "meas tran leak avg i(vvdda) from=20n to=40n",
        "let wl_top = -1",
        "let wordlines = " + " + ".join(f"(v(wl{r}) gt 0.1 * v(vdda))" for r in range(ROWS)),
        "meas tran wl_top max wordlines from=0n to=40n",
        "if wl_top eq 0 and leak lt 0",
        "  let array_leakage_ua = -1e6 * leak",
        "  echo \"array_leakage_ua = $&array_leakage_ua\"",
        "else",
        "  echo standby: a wordline rose or the current was not measured",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return lines


def array_standby():
    wordlines = " ".join(f"wl{r}" for r in range(ROWS))
    bitlines = " ".join(f"bl{c}" for c in range(SLICES * COLUMNS))
    complements = " ".join(f"blb{c}" for c in range(SLICES * COLUMNS))
    lines = [
        "* bit array standby current",
        "",
        "* supplies; the buffers that hold the bitlines and the controls have their own sources",
        "vvdda vdda 0 {vdda}",
        "vbitlines vdda_bitlines 0 {vdda}",
        "vcontrol vdda_control 0 {vdda}",
        "vvssa vssa 0 0",
        "",
        f"xarray {wordlines}",
        f"+ {bitlines}",
        f"+ {complements}",
        "+ vdda vssa 0 bit_array",
        "",
        "* every wordline held low",
    ]
    lines += [f"xdrive_wl{r} wl{r} 0 vdda_control 0 sg13g2_buf_2" for r in range(ROWS)]
    lines += ["", "* every bitline held at VDDA, as by the precharge, through a 0 V source that",
              "* counts its current apart from the buffer's own leakage"]
    for c in range(SLICES * COLUMNS):
        for line in (f"bl{c}", f"blb{c}"):
            lines += [f"xdrive_{line} {line}_drive vdda_bitlines vdda_bitlines 0 sg13g2_buf_2",
                      f"vcount_{line} {line}_drive {line} 0"]

    # checkerboard state, so both halves of every column leak
    preset = checkerboard_preset()
    lines += ["", "* stored checkerboard"]
    for (row, slice_, column), value in sorted(preset.items()):
        where = (row, COLUMNS * slice_ + column)
        high, low = ("{vdda}", "0") if value else ("0", "{vdda}")
        lines.append(f".ic v({cell_node(*where, 'q', 'xarray')})={high} v({cell_node(*where, 'qb', 'xarray')})={low}")
    columns = SLICES * COLUMNS
    expected = [preset[(row, c // COLUMNS, c % COLUMNS)] for row in range(ROWS) for c in range(columns)]
    node = cell_node("{$row}", "{$column}", "q", "xarray")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save i(vvdda) v(vdda) " + " ".join(f"v(wl{r})" for r in range(ROWS)),
        "save " + " ".join(f"i(vcount_bl{c}) i(vcount_blb{c})" for c in range(SLICES * COLUMNS)),
        f"foreach row {number_list(ROWS)}",
        f"  foreach column {number_list(columns)}",
        f"    save v({node})",
        "  end",
        "end",
        "tran 1n 40n",
        "",
        "* cells still holding their data at the end, a line a row",
    ]
    lines += compose("stored", expected, COLUMNS, columns)
    lines += [
        "let half_cell = v(vdda)[0] / 2",
        "let held_cells = 0",
        "let failed_measures = 0",
        f"foreach row {number_list(ROWS)}",
        f"  foreach column {number_list(columns)}",
        "    let qv = -1",
        f"    meas tran qv find v({node}) at=40n",
        "    let failed_measures = failed_measures + (qv lt -0.5)",
        f"    let index = {columns} * $row + $column",
        "    if stored[index]",
        "      let held_cells = held_cells + (qv gt half_cell)",
        "    else",
        "      let held_cells = held_cells + (qv lt half_cell)",
        "    end",
        "  end",
        "end",
        "if failed_measures eq 0",
        "  echo \"held_cells = $&held_cells\"",
        "end",
        "",
        "* average over the last half, after the operating point has settled",
        "let leak_cells = 1",
        "let leak_bitlines = -1",
        "meas tran leak_cells avg i(vvdda) from=20n to=40n",
        "let bitline_current = " + " + ".join(f"i(vcount_bl{c}) + i(vcount_blb{c})" for c in range(SLICES * COLUMNS)),
        "meas tran leak_bitlines avg bitline_current from=20n to=40n",
        "let wl_top = -1",
        "let wordlines = " + " + ".join(f"(v(wl{r}) gt 0.1 * v(vdda))" for r in range(ROWS)),
        "meas tran wl_top max wordlines from=0n to=40n",
        "if wl_top eq 0 and leak_cells lt 0 and leak_bitlines gt 0",
        "  let cells_ua = -1e6 * leak_cells",
        "  let bitlines_ua = 1e6 * leak_bitlines",
        "  let array_leakage_ua = cells_ua + bitlines_ua",
        "  echo \"cells_ua = $&cells_ua\"",
        "  echo \"bitlines_ua = $&bitlines_ua\"",
        "  echo \"array_leakage_ua = $&array_leakage_ua\"",
        "else",
        "  echo standby: a wordline rose or a current was not measured",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return lines


def standby_macro():
    lines = deck_header("sokwl whole-macro standby current", "max(vdda, vdd)")
    lines += ["", "* pins held low, CE low and the clock stopped"]
    for pin in ["clk", "ce", "we"] + [f"a{b}" for b in range(6)] + [f"d{b}" for b in range(4)]:
        lines.append(f"xdrive_{pin} {pin} 0 vdrive 0 sg13g2_buf_2")
    lines += [""] + preset_lines(checkerboard_preset())

    # A balanced output latch found by the operating point would stay
    # metastable through a transient without noise and draw crowbar current.
    lines += ["", "* output latches holding the data of an earlier read"]
    for bit in range(SLICES):
        lines.append(f".ic v(xsokwl.xslice{bit}.xol.qi)={{vdd}} v(xsokwl.xslice{bit}.xol.qbi)=0")
    wordlines = [f"v(xsokwl.wl{r})" for r in range(ROWS)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save i(vvdda) i(vvddp) v(vdda) v(vddp) " + " ".join(wordlines),
        "tran 1n 40n",
        "",
        "* average over the last half, after the operating point has settled",
        "let leak_a = 1",
        "let leak_p = 1",
        "meas tran leak_a avg i(vvdda) from=20n to=40n",
        "meas tran leak_p avg i(vvddp) from=20n to=40n",
        "let wl_top = -1",
        "let wordlines = " + " + ".join(f"({w} gt 0.1 * v(vdda))" for w in wordlines),
        "meas tran wl_top max wordlines from=0n to=40n",
        "if wl_top eq 0 and leak_a lt 0 and leak_p lt 0",
        "  let vdda_standby_ua = -1e6 * leak_a",
        "  let vddp_standby_ua = -1e6 * leak_p",
        "  let macro_standby_ua = vdda_standby_ua + vddp_standby_ua",
        "  echo \"vdda_standby_ua = $&vdda_standby_ua\"",
        "  echo \"vddp_standby_ua = $&vddp_standby_ua\"",
        "  echo \"macro_standby_ua = $&macro_standby_ua\"",
        "else",
        "  echo standby_macro: a wordline rose or a rail current was not measured",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return lines


# The drawn array's 256 cells resolve from their start tilt while VDDA passes
# about 0.7 V; at the cold corners a 1 ns step let two of them flip within one
# step, and the next step never converged. 0.5 ns ran ss_cold and sf_cold
# through.
POWER_UP_MAX_STEP = 0.5


def power_up():
    ramp, settle = 2000.0, 1000.0
    vddp_start = ramp + settle
    end = vddp_start + ramp + settle
    lines = [
        "* sokwl power-up with VDDA first",
        "",
        "* VDDA ramps while VDDP is still at 0 V",
        f"vvdda vdda 0 pwl(0 0 {ramp:.0f}n {{vdda}})",
        f"vvddp vddp 0 pwl(0 0 {vddp_start:.0f}n 0 {vddp_start + ramp:.0f}n {{vdd}})",
        "",
        "* macro",
        ".include $ROOT/spice/sokwl.spice",
        "xsokwl clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vddp vdda 0 sokwl",
        "",
        "* pins held low by drivers on VDDP, so they rise with it",
    ]
    for pin in ["clk", "ce", "we"] + [f"a{b}" for b in range(6)] + [f"d{b}" for b in range(4)]:
        lines.append(f"xdrive_{pin} {pin} 0 vddp 0 sg13g2_buf_2")
    lines += ["", "* output loads"]
    for bit in range(4):
        lines += [f"xload{bit} qload{bit} q{bit} vddp 0 sg13g2_inv_1", f"cwire_q{bit} q{bit} 0 {{0.15f*50*cwire}}"]

    # The simulator has no noise, so a perfectly symmetric cell would rise balanced
    # and draw crowbar current; a 10 mV start tilts each toward the checkerboard.
    lines += ["", "* cell start tilt"]
    for (row, slice_, column), value in sorted(checkerboard_preset().items()):
        where = (row, COLUMNS * slice_ + column)
        high, low = ("10m", "0") if value else ("0", "10m")
        lines.append(f".ic v({cell_node(*where, 'q')})={high} v({cell_node(*where, 'qb')})={low}")
    wordlines = [f"v(xsokwl.wl{r})" for r in range(ROWS)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save i(vvdda) v(vdda) v(vddp) " + " ".join(wordlines),
        f"tran 10n {end:.0f}n 0 {POWER_UP_MAX_STEP}n",
        "",
        "* peak array-rail current, averaged over 10 ns windows, and highest wordline",
        "let spike = -1",
        f"meas tran spike min i(vvdda) from=0n to={end:.0f}n",
        "let peak = 0",
        "let failed_windows = 0",
        "let start = 0",
        f"let last_start = {end - POWER_UP_WINDOW:.0f}e-9",
        "while start le last_start",
        f"  let stop = start + {POWER_UP_WINDOW}e-9",
        "  let window = 1",
        "  meas tran window avg i(vvdda) from=$&start to=$&stop",
        "  let failed_windows = failed_windows + (window eq 1)",
        "  if window lt peak",
        "    let peak = window",
        "  end",
        f"  let start = start + {POWER_UP_WINDOW / 2}e-9",
        "end",
        f"let wl_high = vecmax({wordlines[0]})",
        f"foreach row {' '.join(str(r) for r in range(1, ROWS))}",
        "  let wl_top = vecmax(v(xsokwl.wl{$row}))",
        "  if wl_top gt wl_high",
        "    let wl_high = wl_top",
        "  end",
        "end",
        "let vdda_peak_ua = -1e6 * peak",
        "let vdda_spike_ua = -1e6 * spike",
        "let wl_max_mv = 1e3 * wl_high",
        "if peak lt 0 and failed_windows eq 0",
        "  echo \"vdda_peak_ua = $&vdda_peak_ua\"",
        "  echo \"vdda_spike_ua = $&vdda_spike_ua\"",
        "  echo \"wl_max_mv = $&wl_max_mv\"",
        "else",
        "  echo power_up: no current drawn from VDDA",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return lines


def supply_loss():
    read_word, write_word = 63, 46

    # times in ns of each access's edge, VDDP fall, return and cell probe
    edges, falls, returns, probes = [], [], [], []
    edge_ns = FIRST_EDGE
    for _ in range(2):
        edges.append(edge_ns)
        falls.append(edge_ns + LOSS_AFTER_EDGE)
        returns.append(falls[-1] + LOSS_FALL + LOSS_OFF)
        probes.append(returns[-1] + LOSS_RETURN + LOSS_SETTLE)
        edge_ns = probes[-1] + LOSS_SETTLE
    read_edge, write_edge = edges
    pins_move = returns[0] + LOSS_RETURN + LOSS_SETTLE / 2
    end = probes[1] + 1.0

    # VDDP drops during each access and comes back with CLK low
    points = [(0.0, "{vdd}")]
    for fall, back in zip(falls, returns):
        points += [(fall, "{vdd}"), (fall + LOSS_FALL, "0"), (back, "0"), (back + LOSS_RETURN, "{vdd}")]
    vddp = " ".join(f"{t:.3f}n {v}" for t, v in points)

    preset = checkerboard_preset()
    written = 1 - checkerboard_bit(row_of(write_word), column_of(write_word))
    after_write = dict(preset)
    for slice_ in range(SLICES):
        after_write[(row_of(write_word), slice_, column_of(write_word))] = written

    lines = [
        "* sokwl supply loss during a read and during a write",
        "",
        ".param vcell={vdda}",
        "",
        "* supplies",
        "vvdda vdda 0 {vcell}",
        f"vvddp vddp 0 pwl({vddp})",
        "",
        "* macro",
        ".include $ROOT/spice/sokwl.spice",
        "xsokwl clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vddp vdda 0 sokwl",
        "",
        "* output loads",
    ]
    for bit in range(4):
        lines += [f"xload{bit} qload{bit} q{bit} vddp 0 sg13g2_inv_1", f"cwire_q{bit} q{bit} 0 {{0.15f*50*cwire}}"]

    # The pins come from logic on VDDP, so they collapse with it.
    high = PERIOD / 2 - RAMP
    clock = []
    for edge_ns in (read_edge, write_edge):
        start = edge_ns - RAMP / 2
        clock += [(start, "0"), (start + RAMP, "{vdd}"), (start + RAMP + high, "{vdd}"), (start + 2 * RAMP + high, "0")]
    clock_text = " ".join(f"{t:.3f}n {v}" for t, v in [(0.0, "0")] + clock)
    lines += [
        "",
        "* pin drivers on VDDP, so the pins collapse with it; the pins move to the write while VDDP is back",
        f"vclk clk_in 0 pwl({clock_text})",
        "xdrive_clk clk clk_in vddp 0 sg13g2_buf_2",
        "vce ce_in 0 {vdd}",
        "xdrive_ce ce ce_in vddp 0 sg13g2_buf_2",
    ]
    pins = {"we": (0, 1)}
    for bit in range(6):
        pins[f"a{bit}"] = ((read_word >> bit) & 1, (write_word >> bit) & 1)
    for bit in range(4):
        pins[f"d{bit}"] = (0, written)
    for pin, (before, after) in pins.items():
        levels = ["0", "{vdd}"]
        if before == after:
            source = levels[before]
        else:
            source = (f"pwl(0 {levels[before]} {pins_move:.3f}n {levels[before]} "
                      f"{pins_move + RAMP:.3f}n {levels[after]})")
        lines.append(f"v{pin} {pin}_in 0 {source}")
        lines.append(f"xdrive_{pin} {pin} {pin}_in vddp 0 sg13g2_buf_2")
    lines += [""] + preset_lines(preset)

    wordlines = [f"v(xsokwl.wl{r})" for r in range(ROWS)]
    lines += ["", ".control", "set num_threads=1"]
    lines += saves(wordlines + ["v(xsokwl.hold)"]) + preset_saves(preset)
    lines += [
        f"tran {TRAN_STEP}n {end:.3f}n 0 {MAX_STEP}n",
        "echo simulation cost of two accesses and two supply losses",
        "rusage totiter traniter tranpoints time",
        "let failed_measures = 0",
        "let va = v(vdda)[0]",
        "let low = 0.1 * va",
        "let half_cell = va / 2",
        "",
        "* highest wordline at each time point",
        f"let wordline_top = {wordlines[0]}",
        f"foreach row {' '.join(str(r) for r in range(1, ROWS))}",
        "  let wordline_top = max(wordline_top, v(xsokwl.wl{$row}))",
        "end",
        "",
        "* from the start of each VDDP fall until every wordline stays below 10% of VDDA",
        "let fall_worst = 0",
        "let open_worst = 0",
    ]
    for fall, back in zip(falls, returns):
        lines += [
            "let top_at_fall = -1",
            "let top_before_return = -1",
            f"meas tran top_at_fall find wordline_top at={fall:.3f}n",
            f"meas tran top_before_return max wordline_top from={back - 10:.3f}n to={back:.3f}n",
            "let failed_measures = failed_measures + (top_at_fall lt -0.5) + (top_before_return lt -0.5)",
            "let open_worst = max(open_worst, top_before_return)",
            "if top_at_fall gt low",
            "  let closed = -1",
            f"  meas tran closed when wordline_top=$&low fall=last from={fall:.3f}n to={back:.3f}n",
            "  let failed_measures = failed_measures + (closed lt 0)",
            f"  let fall_worst = max(fall_worst, closed - {fall:.3f}e-9)",
            "else",
            "  echo supply_loss: no wordline was open when VDDP began to fall",
            "  let failed_measures = failed_measures + 1",
            "end",
        ]

    # cells after each return, the written word holding its new data at the second
    slices = preset_slices(preset)
    lines += ["", "* cells holding their data after each return, one row a line"]
    lines += compose("before_write", [preset[key] for key in sorted(preset)], COLUMNS, slices * COLUMNS)
    lines += compose("after_write", [after_write[key] for key in sorted(after_write)], COLUMNS, slices * COLUMNS)
    lines.append("let intact_worst = 256")
    for name, probe in (("before_write", probes[0]), ("after_write", probes[1])):
        lines.append("let intact = 0")
        lines += cell_loop(slices, [
            "let qv = -1",
            f"meas tran qv find v({cell_node('{$row}', '{$column}', 'q')}) at={probe:.3f}n",
            "let failed_measures = failed_measures + (qv lt -0.5)",
            f"let index = {slices * COLUMNS} * $row + $column",
            f"if {name}[index]",
            "  let intact = intact + (qv gt half_cell)",
            "else",
            "  let intact = intact + (qv lt half_cell)",
            "end",
        ])
        lines.append("let intact_worst = min(intact_worst, intact)")
    lines += [
        "",
        "* report only when every measure succeeded",
        "echo \"failed_measures = $&failed_measures\"",
        "if failed_measures eq 0",
        "  let wl_fall_ns = 1e9 * fall_worst",
        "  let wl_open_mv = 1e3 * open_worst",
        "  echo \"wl_fall_ns = $&wl_fall_ns\"",
        "  echo \"wl_open_mv = $&wl_open_mv\"",
        "  echo \"cells_intact = $&intact_worst\"",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return lines


DECKS = {
    "checkerboard": checkerboard,
    "walking": walking,
    "read_path": read_path,
    "standby": standby,
    "array_standby": array_standby,
    "standby_macro": standby_macro,
    "power_up": power_up,
    "supply_loss": supply_loss,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="*", default=sorted(DECKS))
    args = parser.parse_args()
    for name in args.decks:
        lines = DECKS[name]()
        lines.insert(1, f"* generated by benches/make_decks.py; edit the generator, not this deck")
        path = Path(__file__).with_name(f"{name}.sp")
        path.write_text("\n".join(lines) + "\n")
        print(f"wrote {path} ({len(lines)} lines)")


if __name__ == "__main__":
    main()
