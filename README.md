# dorwell-sram

dorwell-sram is a 16-word by 16-bit single-port 6T SRAM macro on SKY130 1.8 V devices for a
microcontroller's retention and wake domain (1.4 to 1.95 V, 0 to 70 C). The array NMOS sit in an
isolated p-well inside a deep n-well, and a replica-sensed generator forward-biases that p-well
when the NMOS are slow. The macro times each cycle itself from CLK: a replica column beyond the
last data column fires the sense amplifiers and ends the cycle.

```
 A CS WE D SAE SAE_EXT CLK RST_N                                BIAS_EN
        |                                                           |
  +-----v--------------------------+    DONE             +----------v----+
  | sram_ctrl (sky130_fd_sc_hd)    <-----------------+   | wellbias      |
  | clock gate, cycle flop ACTIVE  |                 |   +----------+----+
  +--+-----------+-----+--------+--+                 |              | VPW
     | a_q       |     | wen    | ren, trip_en,      |              |
     |   ACTIVE  |     |        | sa_ext             |              |
     |     +-----v-----v--------v-----------------+  |              |
     |     | timing: matched decode delay, sense  +--+              |
     |     | select, read and write ends, time-out|                 |
     |     +--+----------------------^--------+---+                 |
     |        | row enable           | TRIP   | sense enable        |
  +--v--------v---+   +--------------+--------v------+-----------+  |
  | rowdec        +--->16 columns: precharge, cells, | replica   <--+
  | switched VWL  | WL| wdrv, SA + SR latch          | column    |
  | dummy row     +---+------------------------------> (RWL, RBL)|
  +---------------+ WLD            | Q[15:0]         +-----------+
```

## Results

The datasheet, doc/datasheet.rst, describes the macro, its ports and cycle, and holds every row
with its curves. The figures below come from `signoff run` on signoff/dorwell_sram.toml,
signoff/column.toml, signoff/replica.toml and signoff/wellbias.toml in the clean-clone CI run at
commit 69d7586, which ended SIGNOFF PASS for all four. "Extracted" means the drawn data
column, the drawn replica column and the drawn well-bias generator as Magic extracts them, with
their wiring capacitance, and the decoder and the timing's own transistors from their
schematics. Every sky130_fd_sc_hd cell, in the control logic, the timing, the sense-enable
decode and the output loads, is the kit's own layout of that cell as Magic extracts it, with its
junctions and internal wiring (the `[[cell]]` entries with `parasitics = "c"` in
signoff/dorwell_sram.toml). The routing of the placed logic and the wires between the blocks are
not in any bench. The macro, power and standby benches hold all 16 data columns and the replica
extracted. access holds two extracted columns and the replica, sense_split one column and the
replica, and access, sense_split, sa_offset, sa_hold and column_rw hang the other columns'
gates on the shared lines as kit transistors with their extracted wiring.

The macro times itself, and every row runs in that self-timed mode except read_access. Its
definition, the earliest sense enable that reads correctly, is measured with SAE_EXT at 1: the
access bench moves the SAE pin while the wordline timing stays the macro's own. The same bench
then reads once more with SAE_EXT at 0 for self_timed_access, CLK to Q with the replica firing
the sense amplifiers.

Rows signed off on layout alone are those whose benches hold no block of the library as a
schematic, only drawn blocks, kit devices and standard cells from their layouts:
column_function (column_rw), replica_function (replica_rw), sa_offset, sa_hold, sense_split,
sense_split_mismatch and sense_split_read, the generator's well_fbb, bias_startup,
bias_overshoot and fbb_max_mismatch (wellbias), fbb_compensation and fbb_compensation_high_r
(compensation), and well_fbb in signoff/wellbias.toml. signoff prints every other analog row as
met on the schematic, because its bench also holds the decoder or the bitcell's own schematic.
The logic rows come from the RTL and the routed logic.

| Row | Limit | Figure | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| function_tt | 0 bit errors | 0 | tt | extracted, 16 columns and replica | macro |
| function | 0 bit errors | 0 at every corner | all | extracted, 16 columns and replica | macro |
| read_access (SAE_EXT at 1) | 8 ns | 5.70 ns | ss, 1.4 V, 0 C | extracted, 2 columns and replica | access |
| read_snm_m4s (goal) | 40 mV | 196.3 mV | mean at sf 0 C, sigma at fs 70 C | schematic cell, extracted generator | cell_mc |
| write_margin_m4s (goal) | 100 mV | 362.4 mV | mean at fs 0 C, sigma at ff 70 C | schematic cell, extracted generator | cell_mc |
| sa_offset | 45 mV at 3 sigma | 19.4 mV | sf, 1.4 V | extracted, 1 column | sa_offset |
| well_fbb | 400 mV | 233.6 mV | fs, 1.95 V, 0 C | extracted generator, on layout | wellbias |
| bias_startup | 5 us | 0.32 us | fs, 1.4 V, 70 C | extracted generator, on layout | wellbias |
| bias_overshoot | 30 mV | 0.49 mV | fs, 1.95 V, 0 C | extracted generator, on layout | wellbias |
| read_power | 200 uW | 196.1 uW | tt | extracted, 16 columns and replica | power |
| model_agreement | 15 mV | -9.4 mV, mean of 30 samples (-9.4 to -0.07 over the corners) | sf, 1.4 V, 0 C | model on the schematic cell | model |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknowns | | RTL in Icarus | logic_bench |
| logic_slack_slow | 0 ns | +0.026 ns | ss, -40 C, 1.40 V Liberty | routed | logic_flow |
| logic_slack_fast | 0 ns | +0.39 ns | ff, -40 C, 1.95 V Liberty | routed | logic_flow |
| logic_route | 0 | 0 | | routed | logic_flow |
| column_function | 0 bit errors | 0 at every corner, 1.4 and 1.95 V | all | extracted column and generator, on layout | column_rw |
| replica_function | 0 errors | 0 at every corner, 1.4 and 1.95 V | all | extracted replica and generator, on layout | replica_rw |
| self_timed_access (SAE_EXT at 0) | 8 ns | 6.57 ns, designed for 6.0 | ss, 1.4 V, 0 C | extracted, 2 columns and replica | access |
| sense_split | 45 mV | 1026.3 mV | fs | extracted, 1 column and replica | sense_split |
| sense_split_mismatch | 45 mV | 834.1 mV, mean minus 3 sigma of 20 samples | fs | extracted, 1 column and replica | sense_split |
| latch_window | 0 ps | 348.9 ps, designed for a quarter of sae_b to Q (562 ps there) | ff | extracted, 16 columns and replica | macro |
| write_window | 0 ps | 1059.6 ps, designed for half the flip time (101 ps there) | ff | extracted, 16 columns and replica | macro |
| cycle_timeout | 0 errors | 0 at every corner | all | extracted, 16 columns and replica | macro |
| standby_current (stretch) | 1 uA | 0.72 uA (met) | ff, 1.4 V, 70 C | extracted, 16 columns and replica | standby |
| bit_failure_rate (stretch) | 1e-6 | 6.5e-62 | sf, 1.4 V, 70 C | model on the schematic cell | model |

The self-timed read at ss, 0 C, 1.4 V takes 6.57 ns from CLK to Q, against the 6.0 ns that its
budget was designed for (signoff/pending, self_timed_budget), and the earliest correct external
sense enable gives 5.70 ns. doc/datasheet.rst gives each event of one read in both modes. The
split at the buffered sense enable is 1026.3 mV or more at every corner, because the replica
fires well after the far wordline has risen and the bitline falls 1 to 2 mV/ps. Read power is
196.1 uW at tt, 1.8 V, most of it in the columns, whose bitlines, sense nodes and enable lines
swing fully in every read (`make power-split` in doc/datasheet.rst, doc/failures.rst). Standby
with the row drivers on their switched supply is 0.72 uA at ff, 1.4 V, 70 C, so the stretch row
is met (`make standby-split` gives its parts in signoff/pending, standby_periphery).

The sense enables are decoded once for the 16 columns (netlist/sense_enable.spice) and run as
three lines, ISO_N, KEEP_N and TAIL_N, across the columns. Two project rows hold them: the
isolation is off before the far column's tail turns on (enable_order: 68 ps at ff, up to 376 ps
at the other corners, against 0 ps or more) and every tail stays off in writes, deselected cycles
and time-outs (tail_off: the tail gates peak at 2.1 mV). The macro bench also prints the supply
current 40 ns after each clock edge, once every cycle has ended, which is at most 11.3 uA (ff),
mostly the generator.

The project's other rows hold the generator's mismatch peak (fbb_max_mismatch, mean plus 3 sigma
of 30 samples: 249.0 mV at fs, 1.95 V, 0 C), its compensation of process (fbb_compensation: slow
NMOS get 31.25 mV more bias than fast NMOS at 1.4 V, 27 C, and fbb_compensation_high_r: 19.37 mV
more at slow NMOS with high resistance than at tt), all three on the extracted generator, the
peaks of the unselected wordlines (under 1.1 mV in the access bench and at most 14.5 mV over the
whole-macro pattern, against 100 mV), the break before make between wordline and precharge
(wl_pch_overlap: a gap of 236 ps (ff) or more), the output latch's hold while a bitline sits at 0
V (sa_hold: 0 errors), the self-timed reads of the access and sense_split benches
(self_timed_read and sense_split_read: 0 errors) and the model's own sampled sigma of the read
margin (model_read_sigma: 10.1 to 11.2 mV over the corners, no sample runs). The goal
model_read_sigma_ratio holds that sigma within 0.75 to 1.33 of cell_mc's sigma, and gives 0.98
(11.15 mV against 11.43 mV at fs). The goals read_snm_m4s and write_margin_m4s combine the worst
mean and the worst sigma over all corners.

With the schematic generator the ratio was 0.76, from cell_mc's 14.65 mV, and sa_offset was 25.5
mV at ss, with the same cell and sense amplifier. The generator's extraction holds other devices
in another order, and we take that to be why the same seeds now put other draws on the cell's and
the amplifier's transistors (doc/model.rst). Both show how far a sigma of 30 or 40 fixed draws can
move.

The drawn column (layout/column.tcl, `make layout`) measures 10.0 by 154.25 um (1,542.5 um2). It
passes DRC in KLayout and Magic and matches its schematic in netgen, and its column_rw bench writes
and reads one cell with no bit error at every corner and at 1.4 and 1.95 V.

The drawn replica column (layout/replica.tcl, `make layout`) measures 10.0 by 132.7 um
(1,327 um2) and has its own configuration, signoff/replica.toml, on the locked limits of
signoff/replica.limits.toml. It passes DRC in KLayout and Magic and LVS in netgen. Four of its
cells pull the replica bitline down on the replica wordline, and its trip follows the far end of
the dummy wordline by 0.33 to 0.57 ns at 1.4 V and 0.18 to 0.24 ns at 1.95 V over the corners
(replica_rw). The replica bitline carries 24.5 fF of extracted wiring against a data bitline's
26.2 fF.

The drawn well-bias generator (layout/wellbias.tcl, `make layout`) measures 82.7 by 85.2 um
(7,039 um2) and has its own configuration, signoff/wellbias.toml, on the locked limits of
signoff/wellbias.limits.toml. It passes DRC in KLayout and Magic and LVS in netgen, and its
well_fbb row holds at tt, ss, ff, fs and fs_low_r (slow NMOS against low resistance), with
233.6 mV at worst (fs, 1.95 V, 0 C). Every resistor is a count of one 60 um res_high_po segment,
interleaved in one row, and the replica row sits in its own deep n-well. The generator draws 5.7
to 10.4 uA over the wellbias runs.

The stretch rows print their figures and gate nothing. The crossings of the specification's
ranges are in doc/crossings.rst (`make crossings`, outside CI). For this release only the replica
and sense_split benches ran at them (commit 3ea7925, with the kit's plain cell netlists); the self-timed access bench and the macro
did not. `make macro-extracted` runs the
whole macro with all 16 columns extracted at tt and ss. It was last run in the first release, at
commit a31f04b (0 bit errors at both corners), and not again since, because CI's macro bench
holds the same 16 extracted columns and the replica at every corner.

## Planted faults

Each is a patch that signoff applies to a copy of the project, and each must turn a passing item
into a failing one. All five were caught in the CI run at commit 69d7586. The two in the
generator and the one in the replica patch the block's schematic and its layout script, and
signoff rebuilds the layout with `make layout` before the check, so LVS matches the patched copy
and the extraction carries the fault. The generator's two are caught in
signoff/dorwell_sram.toml and in signoff/wellbias.toml.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/follower_gate_grounded.patch | the well-bias follower's gate on VSS, so the generator never starts | bias_startup (dorwell_sram), well_fbb (wellbias) |
| tests/faults/replica_load_tenth.patch | the generator's replica load one unit segment in place of six, which lifts the bias to 432 to 624 mV | well_fbb |
| tests/faults/sense_enable_ungated.patch | the external sense enable not gated by the read-cycle flop, so a deselected or write cycle with SAE_EXT fires the amplifiers | logic_bench |
| tests/faults/vpw_taps_on_vss.patch | the column's p-well taps drawn on VSS (signoff/column.toml) | lvs |
| tests/faults/replica_tie_vdd.patch | the replica's on cells tie their bitline-side node to VDD in place of VSS, so the replica bitline never falls (signoff/replica.toml) | replica_function |

The replica-load fault also moves the model. At sf, the worst corner, the model's mean read margin
falls from 234 to 167 mV at 0 C and the projected bit-failure rate, the worse of 0 and 70 C, rises
from 6.5e-62 to 6.2e-36 (`signoff sim signoff/dorwell_sram.toml model --corner sf --samples 0` on a
patched copy at commit b49098f; doc/model.rst lists every corner).

## Tools

The project needs the machine's `signoff` command, which is its sign-off. Only a run whose last
line is SIGNOFF PASS is signed off. It also needs ngspice, Yosys with read_slang, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Magic, netgen and KLayout, and the sky130A
kit under PDK_ROOT. The model and the datasheet script use NumPy, SciPy and Matplotlib.

## Set-up and test

    python3 -m venv .venv && .venv/bin/python -m pip install pytest numpy scipy matplotlib
    make check

`make macro` builds the logic and runs the whole-macro pattern at tt, `make BENCH CORNER=c`
runs one bench at one corner, and `make replica_rw CORNER=c` runs the replica's bench in its own
configuration. `make datasheet` runs the access bench over the supply range and
the threshold-share run, then regenerates the datasheet's rows, curves and timing table from the
latest `make signoff` (or from another run's build/signoff, given as SIGNOFF_RUNS=). `make power-split` runs the
power bench at tt and splits its read power by part of the top level (scripts/power_split.py),
and `make standby-split` does the same for the standby bench's current at ff, 1.4 V, 70 C.
`make hold` runs the control logic alone at every corner, 1.4 and 1.95 V, 0 and 70 C, with its
inputs changing a set delay after CLK (benches/hold.sp), for the datasheet's hold time.

## CPU time

CPU time of each bench in the clean-clone CI run at commit 69d7586, summed over its runs from
each run folder's first file to its log's last write (one ngspice process on one core a run,
eight at a time, no other work on the machine).

| Bench | Runs in the check | CPU time |
|---|---|---|
| macro | 5 (every corner, 44 self-timed cycles) | 62.9 min (12.6 min a corner) |
| access | 10 (every corner, 0 and 70 C) | 26.4 min |
| cell_mc | 400 (40 samples, every corner, 0 and 70 C) | 23.4 min |
| sa_offset | 150 (30 samples at every corner) | 19.2 min |
| model | 160 (30 samples at every corner, and 10 runs with no samples) | 16.6 min |
| sense_split | 25 (every corner, and 20 mismatch samples at fs) | 8.3 min |
| wellbias | 380 (20 points and 360 mismatch samples) | 6.8 min |
| power | 1, tt only | 3.4 min |
| column_rw (signoff/column.toml) | 10 | 3.3 min |
| sa_hold | 5 | 1.9 min |
| logic_flow | once | 1.4 min |
| standby | 1, ff only | 0.8 min |
| replica_rw (signoff/replica.toml) | 10 | 0.8 min |
| wellbias (signoff/wellbias.toml) | 20 | 0.5 min |
| compensation | 4 operating points, once | under 1 s |
| logic_bench | once | under 1 s |

The whole of `.ci/run` on that clean clone, with an empty HOME and under /usr/bin/time, took
23 min 57 s on 8 cores and 10,755 CPU-seconds (179 minutes, user and system), and at commit
3b76b6b, after the documents, 24 min 27 s and 10,961 CPU-seconds (183 minutes) with every row's
figure equal, within the 200 CPU-minutes that keep the check inside CI's 120 minutes on a 2-core
machine. doc/failures.rst
says how the costliest benches were shortened and what each cut moved.
