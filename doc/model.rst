Read-margin model
=================

The model projects the bitcell's read static noise margin, its write margin and the
bit-failure rate at 1.4 V from a device law fitted to the cell's own six transistors. The
devices are read in place, in the same ngspice run that measures the transistors' read
margin, so every sample run compares the model with the very cell it was fitted on. The
command bench ``model`` (scripts/model_bench.py) runs it, and the package model/ holds one
module for each part.

In-place sweeps
---------------

Each run starts one ngspice process with the set-up of the cell_mc bench: the well-bias
generator with the array's p-well load on VPW at the run's supply, and the cell with its
bitlines and wordline driven through 50 Ohm. A run keeps its mismatch across ``alter``, so
every sweep below sees the same six devices. Nodes are forced through resistors that
``alter`` switches between 1 mOhm and 1 TOhm.

========================== ======================================= ============================== ======================
Sweep                      Forced                                  Read                           Grid
========================== ======================================= ============================== ======================
Butterfly                  each node to the other less d           v(q) + v(qb)                   d in 5 mV steps
Half-cell curves           q, then qb, WL and both bitlines at VDD the other node                 20 mV
Pull-downs and pull-ups    q and qb, WL low                        both forcing currents, supply  50 mV by 50 mV
Pass gates, wordline swept q and qb on one level, bitlines at VDD  BL and BLB currents            50 mV by 0.2 V
Pass gates, bitline swept  q and qb at 0.6, 1.0 and 1.4 V, WL high BL or BLB current              50 mV
Write trip                 cell_mc's bitline ramps                 bitline at the q = qb crossing read in no-sample runs
========================== ======================================= ============================== ======================

The butterfly and the write trip are those of cell_mc, since both benches include the one
file benches/cell_margins.ctl. A sample run needs only the read margin, so it sets read_only and
the fragment skips the write trip. For the same seed the bench prints the same read margin as
cell_mc (fs, 70 C, samples 1 to 5, equal in every printed digit).

Model
-----

- ``law``: an EKV drain current from weak to strong inversion, symmetric in drain and source,
  with the body effect through gamma and phi, a subthreshold ideality m, mobility and
  velocity-saturation degradation, channel-length modulation and DIBL. A PMOS is the mirrored
  NMOS. Every parameter broadcasts, so thousands of drawn cells are evaluated at once.
- ``fit``: least squares on the relative current error with a 1 nA floor. Each pass gate is
  fitted from its bitline current. The two pull-downs and two pull-ups are fitted together
  from both nodes' forcing currents and the supply current, which holds the pull-ups alone.
  phi is held for these four, since their source never leaves its rail.
- ``cell``: the half-cell transfer curves from the storage node's current balance, the read
  butterfly on cell_mc's diagonal grid, and the write trip. The trip is the bitline voltage
  at which the high state stops existing in DC, and the write margin is the lower side.
- ``mismatch``: each device's threshold sigma from the kit's own delvto expressions and
  matching constants, read from PDK_ROOT at run time.
- ``failure``: the bit-failure rate by importance sampling. The most probable failure point
  of each read lobe and each write side is found by the Hasofer-Lind iteration, and draws
  from a mixture of the natural density and one density centred on each point are weighted
  by their likelihood ratio.

The kit gives these sigmas of the threshold for the cell's devices:

============ ========= ===============
Device       W/L (um)  Sigma (mV)
============ ========= ===============
Pull-down    1.0/0.15  20.4
Pull-up      0.42/0.30 16.5
Pass gate    0.55/0.20 28.2
============ ========= ===============

A run with mismatch in the ngspice cell prints only the comparison: rsnm_err_mv,
rsnm_model_mv and rsnm_transistor_mv. A run with none also draws the kit's mismatch itself,
2000 natural draws and 500 around each of the four failure points. It prints bfr, the
margins' mean and sigma, and writes margins.csv. Drawing on top of a sample run's cell would
count the mismatch twice. Every run writes butterfly.csv with both half-cells' curves from
the transistors and from the model.

Results
-------

All figures come from the model fitted to the schematic cell (the bitcell's schematic, with
junction areas) beside the extracted generator. The agreement is the mean over 30 samples at the
corner's temperature, from the clean-clone CI run at commit b49098f, which runs
``signoff sim signoff/dorwell_sram.toml model --corner C`` at each corner. The
other columns come from the runs with no samples at 0 and 70 C, printed by the same command
with ``--samples 0``, and show the worse of the two temperatures. The nominal error is the
model's read margin less the transistors' on the cell without mismatch, and the two trips
are the write margins of the model and of the transistors (cell_mc's transient).

====== ========== ============= ============== ============= =============== ==========
Corner Agreement  Nominal error Model sigma    Model trip    Transistor trip bfr
====== ========== ============= ============== ============= =============== ==========
tt     -5.5 mV    -8.1 mV       10.5 mV        553.6 mV      544.9 mV        1.8e-78
ss     -7.3 mV    -8.6 mV       10.5 mV        540.1 mV      529.3 mV        3.1e-79
ff     -2.1 mV    -6.8 mV       10.5 mV        572.7 mV      564.4 mV        9.0e-76
sf     -9.4 mV    -7.8 mV       10.3 mV        643.8 mV      630.2 mV        6.5e-62
fs     -0.1 mV    -1.7 mV       11.2 mV        470.5 mV      463.8 mV        1.0e-87
====== ========== ============= ============== ============= =============== ==========

The columns other than the agreement come from the same command with ``--samples 0`` at
commit b49098f, outside CI. The standard error of bfr, printed as bfr_error, is 12 to 25 % of
its value.

The specification holds the agreement within 15 mV. The model reads up to 10 mV low, and
the error spreads by 1.0 to 3.2 mV (sigma) over the 30 samples of a corner. Most of it comes
from the pull-down in moderate inversion (gate 0.4 to 0.6 V), where the law misses the
device's current by up to 13 %. In a check outside the bench (sf, 0 C) we put the
simulator's own currents of the pull-downs and pull-ups in place of the law, and the error
fell from 7.6 to 2.4 mV. With the pass gates' currents as well it fell to 0.5 mV, the
interpolation's own error.

The model's write trip is 7 to 22 mV above the transistors'. The trip is a DC point,
while cell_mc reads the bitline at the q = qb crossing of a 7 mV/ns ramp, which lags it.

The bit-failure rates follow from read failure points 16.6 to 20.4 sigma out (sf reads
worst) and write points 20 to 27 sigma out. They extrapolate the kit's Gaussian threshold
mismatch far beyond any measured tail and say only that mismatch alone does not fail the
cell at 1.4 V.

Model sigma against cell_mc
---------------------------

The goal model_read_sigma_ratio holds the model's worst sigma within 0.75 to 1.33 of cell_mc's
worst. In the CI run at commit b49098f the model's worst is 11.15 mV (fs, 0 C) and cell_mc's
11.43 mV (fs, 70 C), so the ratio is 0.98.

While the generator was a schematic, cell_mc gave 14.65 mV at fs, 70 C and the ratio was 0.76.
Most of that gap lay in cell_mc's draws, not in the model. Fitted on each sample cell, the model
follows the transistors' spread (tt: 13.0 against 13.2 mV over 30 samples). At fs, 70 C, a
20 mV threshold step moves the model's lobes 2 to 6 % less than the transistors' for a
pull-down or a pass gate, and 0.5 mV more for a pull-up. With the kit's sigmas and free
Gaussian draws these steps give a sigma of 11.0 mV for the model and 11.5 mV for the
transistors. cell_mc draws from the seeds 1 to 40 at every corner and temperature, and over
those 40 cells the six thresholds then spread 0.87 to 1.21 times the kit's sigma, with the
pull-down and pass gate of side qb correlated by -0.54. The transistors' steps applied to those
draws gave 14.7 mV.

The deck now holds the generator's extraction, whose devices differ in number and order from
its schematic, and we take that to be why the same seeds now put other draws on the cell's six
transistors. The cell, its model and the seeds are unchanged, and cell_mc's 11.43 mV lies near
the 11.5 mV of free draws. The same bench on today's generator schematic, whose settled bias
equals the extraction's, gives 9.52 mV at fs (``signoff sim signoff/dorwell_sram.toml cell_mc
--corner fs --schematic`` at commit b49098f, outside CI), so the sigma moves with the
generator's netlist and not with its bias. The sense amplifier's offset moved the same way, from 25.5 to
19.9 mV at ss over its 30 samples. Both show how far a sigma from 30 or 40 fixed draws can move.

Planted fault in the generator
------------------------------

tests/faults/replica_load_tenth.patch cuts the generator's replica load to one of its six unit
segments, in the schematic and the layout. CI catches it on well_fbb, and the model reads the
raised bias as well. At commit b49098f we ran
``signoff sim signoff/dorwell_sram.toml model --corner C --samples 0`` at every corner on a
patched copy (layout rebuilt with `make layout`) and on the clean project. The settled bias at
1.4 V rises to 425 to 433 mV at 70 C and 582 to 588 mV at 0 C in every corner (wellbias bench,
CI's fault run). The model's mean read margin at 0 C falls by 35 to 67 mV and its mean write
margin rises by 58 to 65 mV, so the failure rate rises at every corner.

====== =================================== ================== ==================
Corner Model mean read margin, clean/fault bfr, clean          bfr, fault
====== =================================== ================== ==================
tt     278.4 / 228.4 mV (0 C)              1.8e-78            1.4e-60
ss     281.9 / 239.4 mV (0 C)              3.1e-79            4.7e-67
ff     273.4 / 215.9 mV (0 C)              9.0e-76            5.4e-55
sf     233.9 / 166.8 mV (0 C)              6.5e-62 (70 C)     6.2e-36
fs     317.8 / 282.6 mV (0 C)              1.0e-87 (70 C)     4.7e-82
====== =================================== ================== ==================

The bfr columns give the worse of 0 and 70 C, marked where it is 70 C. At sf, the worst
corner, the read failure point moves from 16.6 to 12.6 sigma and the projected rate rises by 26
orders. The earlier form of this fault, a load of a tenth of its length on the schematic
generator, raised the bias to 290 to 305 mV at 1.4 V and moved the rate at sf from 1.8e-61 to
2.6e-54.

CPU time
--------

Measured with ``time`` on a shared machine, under ``nice -n 19``.

=========================================== ==============
Run                                         CPU time
=========================================== ==============
One sample run (ngspice 5 to 6 s)           7.0 to 7.4 s
One run with no samples (write trip, draws) 17 to 21 s
``signoff sim ... model --corner C``        270 to 330 s
=========================================== ==============

One corner holds 30 sample runs and 2 with no samples, so the whole bench takes about
1,500 s of CPU in the full check.
