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

## Status

This is a first cut in progress. Every block exists as transistors, and the macro, cell_mc,
sa_offset and wellbias benches exist, but none has yet given a checked figure. The access, power
and standby benches do not exist yet. No row of
the specification has been met, and every row stands in signoff/pending with its reason.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt | 0 bit errors | not yet run | tt | schematic | make macro |
| function | 0 bit errors | not yet run | all | schematic | signoff run |
| read_access | 8 ns | no bench yet | all, 1.4 V | extracted column | signoff run |
| read_snm (mean - 4 sigma) | 40 mV | not yet run over corners | all, 1.4 V | schematic | signoff run |
| write_margin (mean - 4 sigma) | 100 mV | not yet run over corners | all, 1.4 V | schematic | signoff run |
| sa_offset | 45 mV at 3 sigma | not yet run | all, 1.4 V | extracted | signoff run |
| well_fbb | 400 mV | not yet run | all | schematic | signoff run |
| bias_startup | 5 us | not yet run | all | schematic | signoff run |
| bias_overshoot | 30 mV | not yet run | all | schematic | signoff run |
| read_power | 200 uW | no bench yet | tt | extracted column | signoff run |
| model_agreement | 15 mV | no model yet | all | model | signoff run |
| standby_current (stretch) | 1 uA | no bench yet | ff, 1.4 V, 70 C | schematic | signoff run |
| bit_failure_rate (stretch) | 1e-6 | no model yet | all | model | signoff run |

## Tools

The project needs the machine's `signoff` command, which is its sign-off. Only a run whose last line
is SIGNOFF PASS is signed off. It also needs ngspice, Yosys with read_slang, and the sky130A kit
under PDK_ROOT.

## Set-up and test

    python3 -m venv .venv && .venv/bin/python -m pip install pytest numpy scipy
    make check

`make macro` builds the logic and runs the whole-macro pattern at tt, and `make BENCH CORNER=c`
runs one bench at one corner. CPU times of the benches are not yet recorded, because no bench has
run to the end.
