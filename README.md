# dorwell-sram

dorwell-sram is a 16-word by 16-bit single-port 6T SRAM macro on SKY130 1.8 V devices for a
microcontroller's retention and wake domain (1.4 to 1.95 V, 0 to 70 C). The array NMOS sit in an
isolated p-well inside a deep n-well, and a replica-sensed generator forward-biases that p-well
when the NMOS are slow.

```
 A CS WE D CLK RST_N        WLEN SAE            BIAS_EN
        |                      |  |                |
  +-----v----------------------v--v--+     +-------v-------+
  | sram_ctrl (sky130_fd_sc_hd)      |     | wellbias      |
  +--+---------+---------+-----+-----+     +-------+-------+
     | a_q     | wl_en   | wen | ren sae           | VPW
  +--v---------v--+   +--v-----v------------+      |
  | rowdec        +--->16 columns: precharge <------+
  | dummy row     | WL| cells, wdrv, SA+SR   |
  +---------------+   +----------+----------+
                                 | Q[15:0]
```

## Results

Every figure below comes from the schematic, simulated in ngspice with junction areas and
estimated wire loads, and was printed by `signoff sim signoff/dorwell_sram.toml BENCH --corner C`
for each corner. No column is drawn yet, so rows that the specification states with the column
extracted are met on the schematic only, and the extraction stands in signoff/pending.

| Row | Limit | Figure | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| function_tt | 0 bit errors | 0 | tt | schematic | macro |
| function | 0 bit errors | 0 at every corner | all | schematic | macro |
| read_access | 8 ns | 5.17 ns | ss, 1.4 V, 0 C | schematic | access |
| read_snm_m4s | 40 mV | 181 mV | mean at sf 0 C, sigma at fs 70 C | schematic | cell_mc |
| write_margin_m4s | 100 mV | 352 mV | mean at fs 0 C, sigma at fs 70 C | schematic | cell_mc |
| sa_offset | 45 mV at 3 sigma | 38.5 mV | ff, 1.4 V | schematic | sa_offset |
| well_fbb | 400 mV | 248 mV | fs, 1.95 V, 0 C | schematic | wellbias |
| bias_startup | 5 us | 0.27 us | fs, 1.4 V, 70 C | schematic | wellbias |
| bias_overshoot | 30 mV | 0 mV | all | schematic | wellbias |
| read_power | 200 uW | 184 uW | tt | schematic | power |
| model_agreement | 15 mV | -9.8 mV, mean of 30 samples | sf, 1.4 V, 0 C | model on the schematic cell | model |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknowns | | RTL in Icarus | logic_bench |
| logic_slack_slow | 0 ns | -1.28 ns (pending) | ss, -40 C, 1.40 V Liberty | routed | logic_flow |
| logic_slack_fast | 0 ns | 0.79 ns | ff, -40 C, 1.95 V Liberty | routed | logic_flow |
| logic_route | 0 | 0 | | routed | logic_flow |
| standby_current (stretch) | 1 uA | 1.47 uA (missed) | ff, 1.4 V, 70 C | schematic | standby |
| bit_failure_rate (stretch) | 1e-6 | 1.8e-61 | sf, 1.4 V, 70 C | model on the schematic cell | model |

The project's own rows hold the generator's mismatch peak (fbb_max_mismatch, mean plus 3 sigma
of 30 samples: 209 mV at fs, 1.95 V, 70 C), its compensation of process (fbb_compensation: slow
NMOS get 32 mV more bias than fast NMOS at 1.4 V, 27 C, nominal resistance, and
fbb_compensation_high_r: 19 mV more at slow NMOS with high resistance than at tt) the peak
of the unselected wordlines (under 1.3 mV in the access bench and under 15 mV over the
whole-macro pattern, against 100 mV) and the break before make between wordline and precharge
(wl_pch_overlap: a gap of 148 ps at ff to 343 ps at ss, where the row holds it at 0 ps or less).
The read-margin model's own Monte Carlo of the kit's mismatch gives a read margin sigma of
10.3 to 11.1 mV over the corners (model_read_sigma), and the goal model_read_sigma_ratio holds
it within 0.75 to 1.33 of cell_mc's sigma: 0.76, against 14.65 mV at fs. doc/model.rst
describes the model and why the ratio sits near its lower bound.

The whole-macro pattern resets the macro, writes 16 words and reads them back with the bias on,
runs deselected cycles with WE at 0 and 1 while A and D toggle, writes a word and its complement
with the least WLEN width of 2 ns and reads it, turns the bias off and on with the clock stopped
and reads every word again. Q is checked after every read and also during writes and
deselected cycles, where it must hold. It ran with no bit error at all five corners.

The well bias opposes a process shift. Its settled value at 1.4 V, 27 C is 172 mV with slow
NMOS, 157 mV at typical and 140 mV with fast NMOS (compensation bench), and over the corners it
falls from 0 C to 70 C by about 40 mV, so the hot corners, where the junctions leak most, get
the least bias.

## Tools

The project needs the machine's `signoff` command, which is its sign-off. Only a run whose last
line is SIGNOFF PASS is signed off. It also needs ngspice, Yosys with read_slang, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and the sky130A kit under PDK_ROOT.

## Set-up and test

    python3 -m venv .venv && .venv/bin/python -m pip install pytest numpy scipy
    make check

`make macro` builds the logic and runs the whole-macro pattern at tt, and `make BENCH CORNER=c`
runs one bench at one corner.

## CPU time

User CPU time of one `signoff sim` of each bench at one corner, with every at-point and sample
that the rows ask for, measured with `time` while other runs shared the machine.

| Bench | Runs at one corner | CPU time |
|---|---|---|
| macro | 1 | 14.5 to 17.7 min |
| cell_mc | 80 (40 samples at 0 and 70 C) | 4.0 min |
| sa_offset | 30 samples | 5.0 min |
| access | 2 (0 and 70 C) | 2.5 min |
| wellbias | 4, and 60 samples at sf, fs and ss | 4 s, and 53 s for 30 samples at two points |
| power | 1, tt only | 2.7 min |
| standby | 1, ff only | 0.9 min |
| compensation | 4 operating points, once | 3 s |
| model | 32 (30 samples, and 0 and 70 C) | 4.5 to 5.5 min |
| logic_bench | once | 1 s |
| logic_flow | once | 4.3 min |

The whole of `make check` on a clean clone, `signoff run` included, took 24 minutes on 8 cores
(156 minutes of CPU), and ended SIGNOFF OPEN with the rows in signoff/pending.
