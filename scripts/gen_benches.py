#!/usr/bin/env python3
"""Write the whole-macro deck from its cycle list."""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = 16
PERIOD = 50e-9      # 20 MHz
EDGE = 200e-12
SOURCE_OHMS = 1000
CLOCK_HIGH = 8.5e-9
T_SAE = 3.0e-9      # CLK to the SAE pin in SAE_EXT reads, inside the time-out at every corner
SAE_WIDTH = 1.8e-9
WRITE_SAMPLE = 4.0e-9       # Q is checked while a write's wordline is up
DESELECT_SAMPLE = 5.0e-9
TIMEOUT_CHECK = 40e-9       # after the clock edge, once the slowest time-out has ended the cycle
RESET_TIME = 50e-9
BIAS_OFF_TIME = 0.5e-6
BIAS_ON_TIME = 1.0e-6
MAX_STEP = 25e-9
WORDS = [(0xA5A5 ^ (0x1357 * i)) & 0xFFFF for i in range(ROWS)]
EDGE_COLUMNS = (0, COLUMNS - 1)     # wire ends that bound every column's timing
QUIET_TIME = 40e-9                  # after the clock edge, once the cycle's activity has settled
BIAS_WORDS = (0, 5, 10, 15)         # every A and every B predecode line once
PROBE_CURRENT = 100e-9              # threshold at 100 nA x W/L


@dataclass
class Cycle:
    cs: int
    we: int
    address: int
    data: int
    ext: int = 0                # SAE_EXT
    sae: bool = False           # an SAE pin pulse in this cycle
    bias_step: bool = False     # clock stopped before this cycle, bias off and then on

    @property
    def timeout(self):
        """A selected SAE_EXT read whose SAE never comes: the time-out must end it."""
        return self.cs and not self.we and self.ext and not self.sae


def macro_cycles():
    cycles = [Cycle(1, 1, a, WORDS[a]) for a in range(ROWS)]
    cycles += [Cycle(1, 0, a, 0) for a in range(ROWS)]

    # deselected cycles with WE at 1 and 0, A and D toggling, and SAE pulsing in SAE_EXT mode
    cycles += [
        Cycle(0, 1, 12, 0x0000, ext=1, sae=True),
        Cycle(0, 0, 10, 0x5A5A, ext=1, sae=True),
    ]

    # SAE_EXT: two reads on the pin, and a write of the complement that must ignore it
    cycles += [
        Cycle(1, 0, 3, 0, ext=1, sae=True),
        Cycle(1, 1, 12, WORDS[12] ^ 0xFFFF, ext=1, sae=True),
        Cycle(1, 0, 12, 0, ext=1, sae=True),
    ]

    # time-out: an SAE_EXT read with no SAE, then the same word and its neighbour read self-timed
    cycles += [
        Cycle(1, 0, 9, 0, ext=1),
        Cycle(1, 0, 9, 0),
        Cycle(1, 0, 10, 0),
    ]

    # after the bias has been off and on with the clock stopped, one word on each pair of
    # predecode lines is read again
    cycles += [Cycle(1, 0, a, 0, bias_step=a == 0) for a in BIAS_WORDS]
    return cycles


def pwl(points):
    text = " ".join(f"{t:.4e} {v}" for t, v in points)
    return f"pwl({text})"


class Wave:
    def __init__(self, initial):
        self.points = [(0.0, initial)]
        self.level = initial

    def set(self, time, level):
        if level != self.level:
            self.points.append((time, self.level))
            self.points.append((time + EDGE, level))
            self.level = level


@dataclass
class Schedule:
    waves: dict
    samples: list       # (time, expected Q word)
    accesses: list      # (clock edge, row) of every selected cycle
    reads: list         # clock edge of every read that fires its sense amplifiers
    writes: list        # (clock edge, row, data) of every write
    others: list        # clock edge of every write, deselected cycle and time-out
    timeouts: list      # (clock edge, row) of every time-out read
    after_timeout: list # sample times of the two reads after each time-out
    changes: list       # (clock edge, column, rising) of every Q that a read must move
    masks: list         # selected-row wave of each row
    stop: float


def schedule(cycles):
    """Edges for every input, the expected Q at each sample time and the rows selected."""
    names = ["clk", "rst_n", "cs", "we", "sae", "sae_ext", "bias_en"]
    names += [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(COLUMNS)]
    waves = {name: Wave(0) for name in names}
    waves["bias_en"] = Wave(1)
    waves["rst_n"].set(RESET_TIME / 2, 1)
    masks = [Wave(0) for _ in range(ROWS)]

    memory = {}
    q = None
    samples = []
    accesses = []
    reads = []
    writes = []
    others = []
    timeouts = []
    after_timeout = []
    changes = []
    pending_checks = 0
    time = RESET_TIME
    for cycle in cycles:
        # Inputs change with the previous cycle's falling clock edge, 8.5 ns after its rising
        # edge, once its self-timed cycle has ended at every corner.
        change = time - PERIOD + CLOCK_HIGH
        waves["cs"].set(change, cycle.cs)
        waves["we"].set(change, cycle.we)
        waves["sae_ext"].set(change, cycle.ext)
        for bit in range(4):
            waves[f"a{bit}"].set(change, (cycle.address >> bit) & 1)
        for bit in range(COLUMNS):
            waves[f"d{bit}"].set(change, (cycle.data >> bit) & 1)

        if cycle.bias_step:
            for mask in masks:
                mask.set(time, 0)
            waves["bias_en"].set(time, 0)
            waves["bias_en"].set(time + BIAS_OFF_TIME, 1)
            time += BIAS_OFF_TIME + BIAS_ON_TIME
            if q is not None:
                samples.append((time - 10e-9, q))

        waves["clk"].set(time, 1)
        waves["clk"].set(time + CLOCK_HIGH, 0)
        if cycle.sae:
            waves["sae"].set(time + T_SAE, 1)
            waves["sae"].set(time + T_SAE + SAE_WIDTH, 0)
        # Each selected-row mask is high from its clock edge to the next, so it adds no
        # breakpoints of its own. The decode settles under a low row enable and every other
        # row stays checked.
        for row, mask in enumerate(masks):
            mask.set(time, 0)
            if cycle.cs and cycle.address == row:
                mask.set(time + EDGE, 1)

        # Q holds through writes and deselected cycles, so it is also checked while the
        # wordline of such a cycle is up. A time-out read may or may not reach the output
        # latch through the isolation devices, so its own Q is not checked.
        if cycle.cs:
            accesses.append((time, cycle.address))
        if cycle.timeout:
            timeouts.append((time, cycle.address))
            others.append(time)
            pending_checks = 2
            q = None
        elif cycle.cs and not cycle.we:
            reads.append(time)
        else:
            others.append(time)
        if cycle.cs and cycle.we:
            writes.append((time, cycle.address, cycle.data))
            memory[cycle.address] = cycle.data
            if q is not None:
                samples.append((time + WRITE_SAMPLE, q))
        elif cycle.cs and not cycle.timeout:
            if q is not None:
                for bit in range(COLUMNS):
                    old, new = (q >> bit) & 1, (memory[cycle.address] >> bit) & 1
                    if old != new:
                        changes.append((time, bit, new))
            q = memory[cycle.address]
        elif q is not None:
            samples.append((time + DESELECT_SAMPLE, q))
        if q is not None:
            samples.append((time + PERIOD - 6e-9, q))
            if pending_checks and not cycle.timeout:
                after_timeout.append(time + PERIOD - 6e-9)
                pending_checks -= 1
        time += PERIOD
    return Schedule(waves, samples, accesses, reads, writes, others, timeouts, after_timeout, changes,
                    masks, time)


def stimulus(waves):
    lines = ["* STIMULUS", f"* every input through {SOURCE_OHMS} ohm with {EDGE * 1e12:.0f} ps edges"]
    for name, wave in waves.items():
        points = [(t, f"{{vdd*{v}}}") for t, v in wave.points]
        lines.append(f"V{name} {name}_src 0 {pwl(points)}")
        lines.append(f"R{name} {name}_src {name} {SOURCE_OHMS}")
    return lines


def top_instance():
    pins = "clk rst_n cs we a0 a1 a2 a3 " + " ".join(f"d{i}" for i in range(COLUMNS))
    pins += " sae sae_ext bias_en " + " ".join(f"q{i}" for i in range(COLUMNS))
    lines = [f"Xdut {pins} vdd 0 dorwell_sram", "", "* OUTPUT LOADS"]
    lines += [f"Xload{i} q{i} 0 0 vdd vdd qload{i} sky130_fd_sc_hd__inv_1" for i in range(COLUMNS)]
    return lines


def initial_state():
    """Every cell starts holding the complement of its first write, so that write flips it."""
    lines = [
        "* INITIAL STATE",
        "* Cells, dummies and output latches start from a set state. Left to the operating point",
        "* they sit at their metastable point, which draws about 1.5 mA. A nodeset on one node of",
        "* each latch is enough to pick its state, and costs the operating point far less than .ic.",
        "* The columns are extracted and flat, so a cell's node is xcolN.xcellR_q.",
    ]
    for c in range(COLUMNS):
        column = f"xdut.xarray.xcol{c}"
        nodes = [f"v({column}.xcell{r}_q)={{vdd*{int(not (WORDS[r] >> c) & 1)}}}" for r in range(ROWS)]
        nodes += [f"v({column}.{dummy}_q)=0" for dummy in ("xdummy_top", "xdummy_bottom")]
        nodes.append(f"v(q{c})=0")
        lines.append(".nodeset " + " ".join(nodes))
    return lines


def header(title):
    return [
        title,
        "* Generated by scripts/gen_benches.py; edit the generator, not this deck",
        ".include $ROOT/build/rtl/sram_ctrl.spice",
        ".include $ROOT/netlist/column.spice",
        ".include $ROOT/netlist/array.spice",
        ".include $ROOT/netlist/timing.spice",
        ".include $ROOT/netlist/sense_enable.spice",
        ".include $ROOT/netlist/dorwell_sram.spice",
        "",
        "Vdd vdd 0 {vdd}",
    ]


def wordline(row, column):
    return f"v(xdut.xarray.wl{row}_{column})"


def precharge(column):
    return f"v(xdut.xarray.pch_{column})"


def compose(name, values, per_line=16):
    """A compose command, continued over lines of the deck's control section."""
    lines = [f"compose {name} values"]
    for start in range(0, len(values), per_line):
        lines.append("+ " + " ".join(values[start:start + per_line]))
    return lines


def q_checks(samples, after_timeout):
    times = [f"{t:.4e}" for t, _ in samples]
    expected = [str((word >> bit) & 1) for _, word in samples for bit in range(COLUMNS)]
    flagged = [str(int(t in after_timeout)) for t, _ in samples]
    outputs = " ".join(f"q{bit}" for bit in range(COLUMNS))
    lines = ["* Q CHECKS", "* Each level starts from a sentinel, so a measure that did not run leaves the count short."]
    lines += compose("sample_times", times, 8) + compose("expected", expected, 32)
    lines += compose("after_timeout", flagged, 32)
    lines += [
        "let samples = length(sample_times)",
        "let errors = 0",
        "let timeout_read_errors = 0",
        "let checked = 0",
        "let n = 0",
        "while n lt samples",
        "  let tsample = sample_times[n]",
        "  let bit = 0",
        f"  foreach output {outputs}",
        "    let level = -10",
        "    meas tran level find v($output) at=$&tsample",
        "    if level gt -5",
        "      let checked = checked + 1",
        "      let wrong = (level gt half) ne expected[16 * n + bit]",
        "      let errors = errors + wrong",
        "      let timeout_read_errors = timeout_read_errors + wrong * after_timeout[n]",
        "    end",
        "    let bit = bit + 1",
        "  end",
        "  let n = n + 1",
        "end",
    ]
    return lines


def overlap_checks(accesses):
    """Wordline against precharge at both ends of the wires, for every selected cycle."""
    lines = [
        "* WORDLINE AND PRECHARGE OVERLAP",
        "* The selected wordline at a column is the sum of every wordline there times its row's",
        "* mask. At each end, overlap is PCH_N rising after the wordline rises, or PCH_N",
        "* falling before the wordline falls, both at half supply.",
    ]
    for column in EDGE_COLUMNS:
        terms = " + ".join(f"{wordline(r, column)} * v(sel{r})" for r in range(ROWS))
        lines.append(f"let selected{column} = {terms}")
        lines.append(f"let pch{column} = {precharge(column)}")
    lines += compose("access_times", [f"{t:.4e}" for t, _ in accesses], 8)
    lines += [
        "let accesses = length(access_times)",
        "let overlap = -1",
        "let timed = 0",
        "let n = 0",
        "while n lt accesses",
        "  let tstart = access_times[n]",
        f"  let tend = tstart + {PERIOD - 2e-9:.4e}",
    ]
    for column in EDGE_COLUMNS:
        lines += [
            "  let pch_off = -1",
            "  let wl_on = -1",
            "  let wl_off = -1",
            "  let pch_on = -1",
            f"  meas tran pch_off when pch{column}=$&half rise=1 from=$&tstart to=$&tend",
            f"  meas tran wl_on when selected{column}=$&half rise=1 from=$&tstart to=$&tend",
            f"  meas tran wl_off when selected{column}=$&half fall=1 from=$&tstart to=$&tend",
            f"  meas tran pch_on when pch{column}=$&half fall=1 from=$&tstart to=$&tend",
            "  if (pch_off gt 0) and (wl_on gt 0) and (wl_off gt 0) and (pch_on gt 0)",
            "    let timed = timed + 1",
            "    if pch_off - wl_on gt overlap",
            "      let overlap = pch_off - wl_on",
            "    end",
            "    if wl_off - pch_on gt overlap",
            "      let overlap = wl_off - pch_on",
            "    end",
            "  end",
        ]
    lines += ["  let n = n + 1", "end"]
    return lines


def unselected_checks():
    lines = ["* UNSELECTED WORDLINES", "let peak = 0"]
    for row in range(ROWS):
        for column in EDGE_COLUMNS:
            lines.append(f"let unselected = {wordline(row, column)} * (1 - v(sel{row}))")
            lines.append("if vecmax(unselected) gt peak")
            lines.append("  let peak = vecmax(unselected)")
            lines.append("end")
    return lines


def senseamp_device(name):
    """Width and length of one device of the sense amplifier, as its cell file draws it."""
    text = (ROOT / "cells" / "senseamp.spice").read_text()
    found = re.search(rf"^{name} .* w=([0-9.]+) l=([0-9.]+)", text, re.M)
    if not found:
        raise SystemExit(f"gen_benches: no device {name} in cells/senseamp.spice")
    return float(found.group(1)), float(found.group(2))


def threshold_probes():
    """Diode-connected copies of the tail and isolation devices at 100 nA x W/L, on a supply of
    their own so that the macro's supply current stays the macro's."""
    tail_w, tail_l = senseamp_device("XMNT")
    iso_w, iso_l = senseamp_device("XMPIL")
    tail_current = PROBE_CURRENT * tail_w / tail_l
    iso_current = PROBE_CURRENT * iso_w / iso_l
    return [
        "* THRESHOLD PROBES",
        "* The tail and isolation devices of the sense amplifier, each carrying 100 nA x W/L, give",
        "* Vtn and VDD - |Vtp| at this corner for the enable order.",
        "Vprobe vdd_probe 0 {vdd}",
        f"Itail_probe 0 vtn_probe {tail_current:.4e}",
        f"XMtail_probe vtn_probe vtn_probe 0 0 sky130_fd_pr__nfet_01v8 w={tail_w:g} l={tail_l:g} "
        f"as={0.29 * tail_w:.4g} ad={0.29 * tail_w:.4g} ps={2 * (tail_w + 0.29):.4g} pd={2 * (tail_w + 0.29):.4g}",
        f"Iiso_probe vtp_probe 0 {iso_current:.4e}",
        f"XMiso_probe vtp_probe vtp_probe vdd_probe vdd_probe sky130_fd_pr__pfet_01v8 w={iso_w:g} l={iso_l:g} "
        f"as={0.29 * iso_w:.4g} ad={0.29 * iso_w:.4g} ps={2 * (iso_w + 0.29):.4g} pd={2 * (iso_w + 0.29):.4g}",
    ]


def isolation_line(column):
    return f"v(xdut.xarray.iso_n_{column})"


def tail_gate(column):
    return f"v(xdut.xarray.xcol{column}.xsa_tail_en)"


def enable_checks(reads, others):
    """Enable order at both ends of the lines in every read, and the supply current and tail
    gates while SAE is low."""
    lines = [
        "* ENABLE ORDER",
        "* In every read, the time from ISO_N rising through VDD - |Vtp| at a column to that",
        "* column's tail gate rising through Vtn. Positive when the isolation is off first.",
        "let vtn = v(vtn_probe)[0]",
        "let iso_off = v(vdd)[0] - (v(vdd_probe)[0] - v(vtp_probe)[0])",
    ]
    lines += compose("read_times", [f"{t:.4e}" for t in reads], 8)
    lines += ["let reads = length(read_times)", "let ordered = 0", "let n = 0"]
    for column in EDGE_COLUMNS:
        lines.append(f"let order{column} = 1")
    lines += [
        "while n lt reads",
        "  let tstart = read_times[n]",
        f"  let tend = tstart + {PERIOD - 2e-9:.4e}",
    ]
    for column in EDGE_COLUMNS:
        lines += [
            "  let iso_at = -1",
            "  let tail_at = -1",
            f"  meas tran iso_at when {isolation_line(column)}=$&iso_off rise=1 from=$&tstart to=$&tend",
            f"  meas tran tail_at when {tail_gate(column)}=$&vtn rise=1 from=$&tstart to=$&tend",
            "  if (iso_at gt 0) and (tail_at gt 0)",
            "    let ordered = ordered + 1",
            f"    if tail_at - iso_at lt order{column}",
            f"      let order{column} = tail_at - iso_at",
            "    end",
            "  end",
        ]
    lines += ["  let n = n + 1", "end", ""]

    quiet = reads + others
    lines += [
        "* SENSE ENABLE LOW",
        f"* Supply current {QUIET_TIME * 1e9:.0f} ns after every clock edge, the worst cycle, and the peak of",
        "* both tail gates over every write and deselected cycle. The current is read at one time,",
        "* since the steps grow to 25 ns while the macro is still and a window may hold no point.",
    ]
    lines += compose("quiet_times", [f"{t:.4e}" for t in sorted(quiet)], 8)
    lines += compose("other_times", [f"{t:.4e}" for t in others], 8)
    lines += [
        "let cycles = length(quiet_times)",
        "let idle = 0",
        "let quiet_timed = 0",
        "let n = 0",
        "while n lt cycles",
        f"  let tquiet = quiet_times[n] + {QUIET_TIME:.4e}",
        "  let current = 1",
        "  meas tran current find i(vdd) at=$&tquiet",
        "  if current lt 0",
        "    let quiet_timed = quiet_timed + 1",
        "    if -current gt idle",
        "      let idle = -current",
        "    end",
        "  end",
        "  let n = n + 1",
        "end",
        "let others = length(other_times)",
        "let tail_peak = 0",
        "let tails_timed = 0",
        "let n = 0",
        "while n lt others",
        "  let tstart = other_times[n]",
        f"  let tend = tstart + {PERIOD:.4e}",
    ]
    for column in EDGE_COLUMNS:
        lines += [
            "  let level = -1",
            f"  meas tran level max {tail_gate(column)} from=$&tstart to=$&tend",
            "  if level gt -0.5",
            "    let tails_timed = tails_timed + 1",
            "    if level gt tail_peak",
            "      let tail_peak = level",
            "    end",
            "  end",
        ]
    lines += ["  let n = n + 1", "end"]
    return lines


def latch_checks(changes):
    """Every Q that a read moves settles before REN falls at the sense amplifiers."""
    lines = [
        "* LATCH WINDOW",
        "* From each moving Q passing 90 % of its swing to the buffered REN falling through half",
        "* supply, which turns the tails off; and, for the design aim, from sae_b to that Q.",
        "let latch_window = 1",
        "let sense_to_q = 0",
        "let latched = 0",
        "let high_level = 0.9 * v(vdd)[0]",
        "let low_level = 0.1 * v(vdd)[0]",
    ]
    for time, column, rising in changes:
        window = f"from={time:.4e} to={time + PERIOD - 2e-9:.4e}"
        crossing = f"v(q{column})=$&high_level rise=1" if rising else f"v(q{column})=$&low_level fall=1"
        lines += [
            "let q_at = -1",
            "let ren_at = -1",
            "let sense_at = -1",
            f"meas tran q_at when {crossing} {window}",
            f"meas tran ren_at when v(xdut.xenable.ren_b)=$&half fall=1 {window}",
            f"meas tran sense_at when v(xdut.xenable.sae_b)=$&half rise=1 {window}",
            "if (q_at gt 0) and (ren_at gt 0) and (sense_at gt 0)",
            "  let latched = latched + 1",
            "  if ren_at - q_at lt latch_window",
            "    let latch_window = ren_at - q_at",
            "  end",
            "  if q_at - sense_at gt sense_to_q",
            "    let sense_to_q = q_at - sense_at",
            "  end",
            "end",
        ]
    return lines


def cell_node(column, row, node):
    return f"v(xdut.xarray.xcol{column}.xcell{row}_{node})"


def initial_cell(row, column):
    return int(not (WORDS[row] >> column) & 1)


def write_flips(writes):
    """(clock edge, row, column, rising) of every write that flips a cell of an edge column."""
    cells = {(r, c): initial_cell(r, c) for r in range(ROWS) for c in EDGE_COLUMNS}
    flips = []
    for time, row, data in writes:
        for column in EDGE_COLUMNS:
            bit = (data >> column) & 1
            if cells[(row, column)] != bit:
                flips.append((time, row, column, bit))
            cells[(row, column)] = bit
    return flips


def write_checks(flips):
    """The written cell's nodes cross before its wordline falls, in every write that flips it.

    The cells start from .nodeset values, which the operating point may overrule, so a cell
    that already holds the written value at the clock edge is counted as held, not timed."""
    lines = [
        "* WRITE WINDOW",
        "* From the written cell's q and qb crossing to its wordline falling through half supply at",
        "* the same column; and, for the design aim, the cell's flip time from its wordline rising.",
        "let write_window = 1",
        "let flip_time = 0",
        "let written = 0",
        "let already = 0",
    ]
    for time, row, column, rising in flips:
        direction = "rise" if rising else "fall"
        window = f"from={time:.4e} to={time + PERIOD - 2e-9:.4e}"
        holding = "q_before gt qb_before" if rising else "q_before lt qb_before"
        lines += [
            "let q_before = -1",
            "let qb_before = -1",
            "let cross_at = -1",
            "let wl_on_at = -1",
            "let wl_off_at = -1",
            f"meas tran q_before find {cell_node(column, row, 'q')} at={time:.4e}",
            f"meas tran qb_before find {cell_node(column, row, 'qb')} at={time:.4e}",
            f"meas tran cross_at when {cell_node(column, row, 'q')}={cell_node(column, row, 'qb')} "
            f"{direction}=1 {window}",
            f"meas tran wl_on_at when {wordline(row, column)}=$&half rise=1 {window}",
            f"meas tran wl_off_at when {wordline(row, column)}=$&half fall=1 {window}",
            f"if (q_before gt -0.5) and (qb_before gt -0.5) and ({holding}) and (cross_at lt 0)",
            "  let already = already + 1",
            "end",
            "if (cross_at gt 0) and (wl_on_at gt 0) and (wl_off_at gt 0)",
            "  let written = written + 1",
            "  if wl_off_at - cross_at lt write_window",
            "    let write_window = wl_off_at - cross_at",
            "  end",
            "  if cross_at - wl_on_at gt flip_time",
            "    let flip_time = cross_at - wl_on_at",
            "  end",
            "end",
        ]
    return lines


def timeout_checks(timeouts):
    """Each time-out read ends with every wordline down and the cycle flop clear."""
    lines = [
        "* TIME-OUT",
        f"* {TIMEOUT_CHECK * 1e9:.0f} ns after the clock edge of an SAE_EXT read with no SAE: every wordline below",
        "* 10 % of the supply at both ends, and the cycle flop clear. The cycle's length is printed.",
        "let timeout_errors = 0",
        "let timeout_length = 0",
        "let timed_out = 0",
        "let tenth = 0.1 * v(vdd)[0]",
    ]
    for time, _ in timeouts:
        check = time + TIMEOUT_CHECK
        lines += [
            "let level = -1",
            f"meas tran level find v(xdut.active) at={check:.4e}",
            "let timeout_errors = timeout_errors + (level gt tenth) + (level lt -0.5)",
        ]
        for row in range(ROWS):
            for column in EDGE_COLUMNS:
                lines += [
                    "let level = -1",
                    f"meas tran level find {wordline(row, column)} at={check:.4e}",
                    "let timeout_errors = timeout_errors + (level gt tenth) + (level lt -0.5)",
                ]
        lines += [
            "let end_at = -1",
            f"meas tran end_at when v(xdut.active)=$&half fall=1 from={time:.4e} to={check:.4e}",
            "if end_at gt 0",
            "  let timed_out = timed_out + 1",
            f"  if end_at - {time:.4e} gt timeout_length",
            f"    let timeout_length = end_at - {time:.4e}",
            "  end",
            "end",
        ]
    return lines


def macro_deck():
    cycles = macro_cycles()
    plan = schedule(cycles)
    flips = write_flips(plan.writes)
    lines = header("dorwell-sram whole macro, self-timed: write, read, deselect, SAE_EXT, time-out, bias off and on")
    lines += top_instance() + [""] + stimulus(plan.waves) + [""]

    lines.append("* SELECTED-ROW MASKS")
    lines += [f"Vsel{row} sel{row} 0 {pwl(mask.points)}" for row, mask in enumerate(plan.masks)]
    lines += [""] + initial_state()
    lines += [""] + threshold_probes()

    saved = [f"v(q{i})" for i in range(COLUMNS)]
    saved += [wordline(r, c) for r in range(ROWS) for c in EDGE_COLUMNS]
    saved += [precharge(c) for c in EDGE_COLUMNS]
    saved += [f"v(sel{r})" for r in range(ROWS)]
    saved += ["v(vdd)", "v(xdut.vpw)", "i(vdd)", "v(vdd_probe)", "v(vtn_probe)", "v(vtp_probe)"]
    saved += [isolation_line(c) for c in EDGE_COLUMNS] + [tail_gate(c) for c in EDGE_COLUMNS]
    saved += ["v(xdut.active)", "v(xdut.xenable.ren_b)", "v(xdut.xenable.sae_b)"]
    saved += sorted({cell_node(c, r, node) for _, r, c, _ in flips for node in ("q", "qb")})
    checks_needed = len(plan.samples) * COLUMNS
    timings_needed = len(plan.accesses) * len(EDGE_COLUMNS)
    orders_needed = len(plan.reads) * len(EDGE_COLUMNS)
    quiet_needed = len(plan.reads) + len(plan.others)
    tails_needed = len(plan.others) * len(EDGE_COLUMNS)
    latches_needed = len(plan.changes)
    writes_needed = len(flips)
    timeouts_needed = len(plan.timeouts)
    lines += [
        "",
        "* Gear integration, because the trapezoidal rule rings on the small gate nodes and needs",
        "* several times the Newton iterations, and KLU for a matrix of about 19 000 equations.",
        "* The pattern is checked at logic levels, so the simulator's default tolerance serves",
        "* and takes half the steps of the sign-off setting.",
        ".options klu method=gear reltol=1e-3",
        f".tran 10p {plan.stop:.4e} 0 {MAX_STEP:.1e}",
        ".control",
        "save " + " ".join(saved),
        "run",
        "let finished = time[length(time) - 1]",
        "let half = 0.5 * v(vdd)[0]",
        "",
    ]
    lines += q_checks(plan.samples, plan.after_timeout) + [""]
    lines += overlap_checks(plan.accesses) + [""]
    lines += unselected_checks() + [""]
    lines += enable_checks(plan.reads, plan.others) + [""]
    lines += latch_checks(plan.changes) + [""]
    lines += write_checks(flips) + [""]
    lines += timeout_checks(plan.timeouts) + [""]
    lines += [
        "* FIGURES",
        "* Printed only when the transient reached its end and every measure ran.",
        f"let enables_timed = (ordered eq {orders_needed}) and (quiet_timed eq {quiet_needed}) and (tails_timed eq {tails_needed})",
        f"let windows_timed = (latched eq {latches_needed}) and (written + already eq {writes_needed}) and (timed_out eq {timeouts_needed})",
        f"if (finished ge {plan.stop * 0.9999:.6e}) and (checked eq {checks_needed}) and (timed eq {timings_needed}) and enables_timed and windows_timed",
        '  echo "bit_errors = $&errors"',
        "  let wl_pch_overlap_ps = overlap * 1e12",
        '  echo "wl_pch_overlap_ps = $&wl_pch_overlap_ps"',
        "  let unselected_wl_mv = peak * 1000",
        '  echo "unselected_wl_mv = $&unselected_wl_mv"',
    ]
    for column, name in zip(EDGE_COLUMNS, ("near", "far")):
        lines += [
            f"  let enable_order_{name}_ps = order{column} * 1e12",
            f'  echo "enable_order_{name}_ps = $&enable_order_{name}_ps"',
        ]
    lines += [
        "  let i_idle_ua = idle * 1e6",
        '  echo "i_idle_ua = $&i_idle_ua"',
        "  let tail_idle_mv = tail_peak * 1000",
        '  echo "tail_idle_mv = $&tail_idle_mv"',
        "  let vtn_mv = vtn * 1000",
        '  echo "vtn_mv = $&vtn_mv"',
        "  let iso_off_mv = iso_off * 1000",
        '  echo "iso_off_mv = $&iso_off_mv"',
        "  let latch_window_ps = latch_window * 1e12",
        '  echo "latch_window_ps = $&latch_window_ps"',
        "  let sense_to_q_ps = sense_to_q * 1e12",
        '  echo "sense_to_q_ps = $&sense_to_q_ps"',
        "  let write_window_ps = write_window * 1e12",
        '  echo "write_window_ps = $&write_window_ps"',
        "  let flip_time_ps = flip_time * 1e12",
        '  echo "flip_time_ps = $&flip_time_ps"',
        '  echo "writes_held_already = $&already"',
        "  let cycle_timeout_errors = timeout_errors + timeout_read_errors",
        '  echo "timeout_errors = $&cycle_timeout_errors"',
        "  let t_timeout_ns = timeout_length * 1e9",
        '  echo "t_timeout_ns = $&t_timeout_ns"',
        "else",
        f'  echo "error: run void, reached $&finished s of {plan.stop:.4e}, '
        f'$&checked of {checks_needed} Q levels, $&timed of {timings_needed} wordline timings, '
        f'$&ordered of {orders_needed} enable orders, $&quiet_timed of {quiet_needed} quiet currents and '
        f'$&tails_timed of {tails_needed} tail peaks, $&latched of {latches_needed} latch windows, '
        f'$&written of {writes_needed} write windows ($&already held already) and $&timed_out of {timeouts_needed} time-outs"',
        "end",
        ".endc",
        ".end",
    ]
    return lines


def main():
    (ROOT / "benches" / "macro.sp").write_text("\n".join(macro_deck()) + "\n")


if __name__ == "__main__":
    main()
