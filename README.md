# dorwell-sram

dorwell-sram is a 16-word by 16-bit single-port 6T SRAM macro on SKY130 1.8 V devices for a
microcontroller's retention and wake domain (1.4 to 1.95 V, 0 to 70 C). The array NMOS sit in an
isolated p-well inside a deep n-well, and a replica-sensed generator forward-biases that p-well
when the NMOS are slow.

```
 A CS WE D CLK RST_N        WLEN SAE                  BIAS_EN
        |                      |  |                      |
  +-----v----------------------v--v--+           +-------v-------+
  | sram_ctrl (sky130_fd_sc_hd)      |           | wellbias      |
  +--+---------+---------+-----+--+--+           +-------+-------+
     | a_q     | wl_en   | wen | ren, sa_en              | VPW
     |         |         |  +--v------------+            |
     |         |         |  | sense_enable  |            |
     |         |         |  +--+------------+            |
     |         |         |     | ISO_N KEEP_N TAIL_N     |
  +--v---------v--+   +--v-----v------------+            |
  | rowdec        +--->16 columns: precharge <------------+
  | dummy row     | WL| cells, wdrv, SA+SR   |
  +---------------+   +----------+----------+
                                 | Q[15:0]
```

## Results

The datasheet, doc/datasheet.rst, describes the macro, its ports and cycle, and holds every row
with its curves. The figures below come from `signoff run` on signoff/dorwell_sram.toml,
signoff/column.toml and signoff/wellbias.toml in the clean-clone CI run at commit b49098f, which
ended SIGNOFF PASS for all three. "Extracted" means the drawn column and the drawn well-bias
generator as Magic extracts them, with their wiring capacitance, and the decoder, sense-enable
decode and control logic from their schematics. The macro, power and standby benches hold all
16 columns extracted. access holds two extracted columns, and access, sa_offset, sa_hold and
column_rw hang the other columns' gates on the shared lines as kit transistors with their
extracted wiring.

Rows signed off on layout alone are those whose benches hold only drawn blocks, kit devices and
standard cells: column_function (column_rw), the generator's well_fbb, bias_startup,
bias_overshoot and fbb_max_mismatch (wellbias), fbb_compensation and fbb_compensation_high_r
(compensation), and well_fbb in signoff/wellbias.toml. signoff prints every other analog row as
met on the schematic, because its bench also holds the decoder, the sense-enable decode or the
bitcell's own schematic. The logic rows come from the RTL and the routed logic.

| Row | Limit | Figure | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| function_tt | 0 bit errors | 0 | tt | extracted, 16 columns | macro |
| function | 0 bit errors | 0 at every corner | all | extracted, 16 columns | macro |
| read_access | 8 ns | 7.81 ns | ss, 1.4 V, 0 C | extracted, 2 columns | access |
| read_snm_m4s (goal) | 40 mV | 196.3 mV | mean at sf 0 C, sigma at fs 70 C | schematic cell, extracted generator | cell_mc |
| write_margin_m4s (goal) | 100 mV | 361.8 mV | mean at fs 0 C, sigma at fs 70 C | schematic cell, extracted generator | cell_mc |
| sa_offset | 45 mV at 3 sigma | 19.9 mV | ss, 1.4 V | extracted, 1 column | sa_offset |
| well_fbb | 400 mV | 233.6 mV | fs, 1.95 V, 0 C | extracted generator, on layout | wellbias |
| bias_startup | 5 us | 0.32 us | fs, 1.4 V, 70 C | extracted generator, on layout | wellbias |
| bias_overshoot | 30 mV | 0.49 mV | fs, 1.95 V, 0 C | extracted generator, on layout | wellbias |
| read_power | 200 uW | 183.2 uW | tt | extracted, 16 columns | power |
| model_agreement | 15 mV | -9.4 mV, mean of 30 samples (-9.4 to -0.1 over the corners) | sf, 1.4 V, 0 C | model on the schematic cell | model |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknowns | | RTL in Icarus | logic_bench |
| logic_slack_slow | 0 ns | +0.32 ns | ss, -40 C, 1.40 V Liberty | routed | logic_flow |
| logic_slack_fast | 0 ns | +1.60 ns | ff, -40 C, 1.95 V Liberty | routed | logic_flow |
| logic_route | 0 | 0 | | routed | logic_flow |
| column_function | 0 bit errors | 0 at every corner, 1.4 and 1.95 V | all | extracted column and generator, on layout | column_rw |
| standby_current (stretch) | 1 uA | 1.32 uA (missed) | ff, 1.4 V, 70 C | extracted, 16 columns | standby |
| bit_failure_rate (stretch) | 1e-6 | 6.5e-62 | sf, 1.4 V, 70 C | model on the schematic cell | model |

The sense enables are decoded once for the 16 columns (netlist/sense_enable.spice) and run as
three lines, ISO_N, KEEP_N and TAIL_N, across the columns. Two project rows hold them: the
isolation is off before the far column's tail turns on (enable_order: 57 ps at ff, up to 366 ps
at the other corners, against 0 ps or more) and every tail stays off in writes and deselected
cycles (tail_off: the tail gates peak at 0.02 mV). The macro bench also prints the supply
current 40 ns after each clock edge, with SAE low, which is at most 13.4 uA (ff), mostly the
generator. doc/datasheet.rst splits the read power by part (`make power-split`).

The project's other rows hold the generator's mismatch peak (fbb_max_mismatch, mean plus 3 sigma
of 30 samples: 249.0 mV at fs, 1.95 V, 0 C), its compensation of process (fbb_compensation: slow
NMOS get 31.25 mV more bias than fast NMOS at 1.4 V, 27 C, and fbb_compensation_high_r: 19.37 mV
more at slow NMOS with high resistance than at tt), all three on the extracted generator, the
peaks of the unselected wordlines (under 1.2 mV in the access bench and under 13.5 mV over the
whole-macro pattern, against 100 mV), the break before make between wordline and precharge
(wl_pch_overlap: a gap of 227 ps (ff) or more), the output latch's hold while a bitline sits at 0
V (sa_hold: 0 errors) and the model's own sampled sigma of the read margin (model_read_sigma: 10.1
to 11.2 mV over the corners, no sample runs). The goal model_read_sigma_ratio holds that sigma
within 0.75 to 1.33 of cell_mc's sigma, and gives 0.98 (11.15 mV against 11.43 mV at fs). The
goals read_snm_m4s and write_margin_m4s combine the worst mean and the worst sigma over all
corners.

With the schematic generator the ratio was 0.76, from cell_mc's 14.65 mV, and sa_offset was 25.5
mV at ss, with the same cell and sense amplifier. The generator's extraction holds other devices
in another order, and we take that to be why the same seeds now put other draws on the cell's and
the amplifier's transistors (doc/model.rst). Both show how far a sigma of 30 or 40 fixed draws can
move.

The drawn column (layout/column.tcl, `make layout`) measures 10.0 by 154.25 um (1,542.5 um2). It
passes DRC in KLayout and Magic and matches its schematic in netgen, and its column_rw bench writes
and reads one cell with no bit error at every corner and at 1.4 and 1.95 V.

The drawn well-bias generator (layout/wellbias.tcl, `make layout`) measures 82.7 by 85.2 um
(7,039 um2) and has its own configuration, signoff/wellbias.toml, on the locked limits of
signoff/wellbias.limits.toml. It passes DRC in KLayout and Magic and LVS in netgen, and its
well_fbb row holds at tt, ss, ff, fs and fs_low_r (slow NMOS against low resistance), with
233.6 mV at worst (fs, 1.95 V, 0 C). Every resistor is a count of one 60 um res_high_po segment,
interleaved in one row, and the replica row sits in its own deep n-well. The generator draws 5.7
to 10.4 uA over the wellbias runs.

Access is 7.81 ns against the limit of 8 ns, short of the 7.6 ns aimed for with the shared
enables. doc/failures.rst records the steps, and the wordline delay that holds most of the rest
stands in signoff/pending. The stretch rows print their figures and gate nothing.

The crossings of the specification's ranges are in doc/crossings.rst (`make crossings`, outside
CI, last run in full at commit 277b388, and for the drawn generator alone with `python3
scripts/crossings.py wellbias` at commit b49098f). `make macro-extracted` runs the whole macro
with all 16 columns extracted at tt and ss. It was last run in the first release, at commit
a31f04b (0 bit errors at both corners), and not again since, because CI's macro bench holds the
same 16 extracted columns at every corner.

## Planted faults

Each is a patch that signoff applies to a copy of the project, and each must turn a passing item
into a failing one. All four were caught in the CI run at commit b49098f. The two in the
generator patch its schematic and its layout script, and signoff rebuilds the layout with
`make layout` before the check, so LVS matches the patched copy and the extraction carries the
fault. Both are caught in signoff/dorwell_sram.toml and in signoff/wellbias.toml.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/follower_gate_grounded.patch | the well-bias follower's gate on VSS, so the generator never starts | bias_startup (dorwell_sram), well_fbb (wellbias) |
| tests/faults/replica_load_tenth.patch | the generator's replica load one unit segment in place of six, which lifts the bias to 432 to 624 mV | well_fbb |
| tests/faults/sense_enable_ungated.patch | the sense enable not gated by chip select | logic_bench |
| tests/faults/vpw_taps_on_vss.patch | the column's p-well taps drawn on VSS (signoff/column.toml) | lvs |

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

`make macro` builds the logic and runs the whole-macro pattern at tt, and `make BENCH CORNER=c`
runs one bench at one corner. `make datasheet` runs the access bench over the supply range and
the threshold-share run, then regenerates the datasheet's rows and curves from the latest
`make signoff` (or from another run's build/signoff, given as SIGNOFF_RUNS=). `make power-split` runs the
power bench at tt and splits its read power by part of the top level (scripts/power_split.py).

## CPU time

CPU time of each bench in the clean-clone CI run at commit b49098f, summed over its runs from
each run folder's first file to its log's last write (one ngspice process on one core a run,
eight at a time, no other work on the machine).

| Bench | Runs in the check | CPU time |
|---|---|---|
| macro | 5 (every corner) | 59.7 min (12 min a corner) |
| cell_mc | 400 (40 samples, every corner, 0 and 70 C) | 27.5 min |
| sa_offset | 150 (30 samples at every corner) | 26.0 min |
| model | 160 (30 samples at every corner, and 10 runs with no samples) | 23.2 min |
| access | 10 (every corner, 0 and 70 C) | 22.3 min |
| wellbias | 380 (20 points and 360 mismatch samples) | 7.2 min |
| column_rw (signoff/column.toml) | 10 | 3.6 min |
| power | 1, tt only | 3.3 min |
| sa_hold | 5 | 2.4 min |
| logic_flow | once | 1.1 min |
| standby | 1, ff only | 0.8 min |
| wellbias (signoff/wellbias.toml) | 20 | 0.4 min |
| compensation | 4 operating points, once | under 1 s |
| logic_bench | once | under 1 s |

The whole of `.ci/run` on that clean clone, with an empty HOME and under /usr/bin/time, took
23 min 55 s on 8 cores and 10,834 CPU-seconds (181 minutes, user and system), and at commit
4cb112b, after the documents, 23 min 59 s and 10,900 CPU-seconds with the same figures, within the 200
CPU-minutes that keep the check inside CI's 120 minutes on a 2-core machine. The previous
release's check took 150 CPU-minutes at commit 595a41e. Most of the rise comes from the
generator's extraction, which every bench that holds the generator now simulates with its
wiring capacitance: cell_mc, whose deck is one bitcell beside the generator, went from 19.1 to
27.5 minutes, the model from 14.7 to 23.2 and the macro from 50.6 to 59.7.
