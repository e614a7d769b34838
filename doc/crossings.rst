Crossings
=========

Each block's shortest bench ran once at the crossings of the specification's ranges, outside CI,
with `make crossings` (scripts/crossings.py). The script adds five corners to copies of the two
configurations in build/crossings/ and runs `signoff sim CONFIG BENCH --corner CROSSING` for
each, with `--samples 0` for cell_mc and sa_offset (nominal devices). Its log is
build/crossings/results.txt, which holds each command and every figure.

The kit names the PMOS first, so its fs corner holds the slow NMOS and its sf corner the fast
NMOS.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.4 V
     - 0 C
     - high
   * - fast_hot_low
     - ff
     - 1.4 V
     - 70 C
     - low
   * - slow_n_low_r_cold
     - fs (slow NMOS)
     - 1.95 V
     - 0 C
     - low
   * - slow_n_low_r_hot
     - fs (slow NMOS)
     - 1.95 V
     - 70 C
     - low
   * - fast_n_high_r
     - sf (fast NMOS)
     - 1.4 V
     - 70 C
     - high

A row that fixes the supply or the temperature with `at` keeps its own at every crossing: the
well-bias rows run at 1.4 and 1.95 V and at 0 and 70 C, the access rows at 1.4 V and at 0 and
70 C, and column_rw at 1.4 and 1.95 V. cell_mc and sa_offset with `--samples 0` run once, at
the crossing's own supply and temperature, as does sa_hold. The two slow-NMOS crossings
therefore give the same well-bias and access figures.

Before drawing
--------------

The first run used the schematic column, before the layout existed (column_rw with
`--schematic`), and t_WL of 3 ns in the access bench. Every block worked at every crossing.
column_rw and sa_hold each reported one error at slow_cold, which was a fault of the benches'
own checks: a level of -4.6 uV at 0 V was taken for the sentinel of a measure that had not run.
The checks were mended (doc/failures.rst) and both benches passed at slow_cold when run again.
The worst figures of that run:

- well_fbb 242.5 mV and fbb_max_mismatch 253.3 mV (slow NMOS, low R, 1.95 V, 0 C)
- read_access 5.34 ns at slow_cold, 0 C
- cell read SNM 252.7 mV (fast_n_high_r) and write margin 531 mV (slow_cold), nominal devices

On the extracted column
-----------------------

The second run used the drawn column in every bench that instantiates it, with t_WL of 4.5 ns.
Every run ended with exit 0 and every row was met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - well_fbb, mV
     - fbb_max_mismatch, mV
     - bias_startup, us
     - read SNM, mV
     - write margin, mV
     - read_access, ns
     - column_rw errors
   * - slow_cold
     - 229.8
     - 240.9
     - 0.31
     - 301.1
     - 531.2
     - 7.66
     - 0
   * - fast_hot_low
     - 176.0
     - 187.0
     - 0.21
     - 288.7
     - 565.5
     - 6.47
     - 0
   * - slow_n_low_r_cold
     - 239.8
     - 250.6
     - 0.23
     - 439.9
     - 797.4
     - 6.92
     - 0
   * - slow_n_low_r_hot
     - 239.8
     - 250.6
     - 0.23
     - 419.0
     - 789.1
     - 6.92
     - 0
   * - fast_n_high_r
     - 164.5
     - 175.6
     - 0.27
     - 252.7
     - 631.9
     - 7.32
     - 0

The read SNM and write margin come from nominal devices at the crossing's own supply and
temperature (cell_mc is the bitcell's schematic), so the slow-NMOS crossings at 1.95 V show wide
margins. The bias never overshoots its settled value at any crossing. sa_hold gave no
error anywhere, the nominal sense-amplifier offset lies within 0.4 mV of zero (the search's step),
and the unselected wordlines peak under 1.1 mV. The highest bias, 250.6 mV with mismatch, falls
on the slow-NMOS, low-resistance crossing at 1.95 V and 0 C, which fbb_max_mismatch also covers
in CI at fs, 1.95 V, 0 C.

With the shared sense enables
-----------------------------

The third run (`make crossings` at commit 277b388) used the redrawn column, with the sense
enables decoded once at the top level and the full line load in every bench. Every run ended
with exit 0 and every row was met. The well-bias and cell figures are those of the second run
to the last digit, since neither block changed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - read_access, ns
     - nominal offset, mV
     - sa_hold errors
     - column_rw errors
   * - slow_cold
     - 7.79
     - -0.35
     - 0
     - 0
   * - fast_hot_low
     - 6.62
     - -0.35
     - 0
     - 0
   * - slow_n_low_r_cold
     - 7.09
     - -0.35
     - 0
     - 0
   * - slow_n_low_r_hot
     - 7.09
     - -0.35
     - 0
     - 0
   * - fast_n_high_r
     - 7.34
     - 0.35
     - 0
     - 0

The nominal offset is one step of the offset search either side of zero. Access is slowest at
slow_cold, as in CI's ss corner at 0 C.

With the drawn generator
------------------------

The fourth run (`python3 scripts/crossings.py wellbias` at commit b49098f) ran the wellbias bench
alone at the five crossings, with the extracted generator. Every run ended with exit 0 and
every row was met. The other blocks were not run again here; CI runs them at its own corners
with the extracted generator.

.. list-table::
   :header-rows: 1

   * - Crossing
     - well_fbb, mV
     - fbb_max_mismatch, mV
     - bias_startup, us
     - bias_overshoot, mV
   * - slow_cold
     - 214.5
     - 229.4
     - 0.31
     - 0.41
   * - fast_hot_low
     - 161.9
     - 176.4
     - 0.21
     - 0.13
   * - slow_n_low_r_cold
     - 223.4
     - 237.8
     - 0.23
     - 0.12
   * - slow_n_low_r_hot
     - 223.4
     - 237.8
     - 0.23
     - 0.12
   * - fast_n_high_r
     - 151.4
     - 166.3
     - 0.25
     - 3.19

The generator's highest bias with mismatch at 0 C and 1.95 V, mean plus 3 sigma of 30 samples
on the extracted generator, is 249.0 mV at fs with high resistance (CI, commit b49098f) and
237.8 mV at fs with low resistance (the slow_n_low_r crossings, which are the fs_low_r corner of
signoff/wellbias.toml at 1.95 V). High resistance stays the worse of the two, as on the
schematic, and both keep more than 150 mV below the 400 mV ceiling. The first drawn follower,
two fingers of 1.0/2.0, overshot by 32.7 mV at fast_n_high_r on the same bench, which
doc/failures.rst records.

Self-timed cycle
----------------

The replica column's bench and the sense_split bench ran at the five crossings with `python3
scripts/crossings.py replica_rw sense_split` at commit 3ea7925, on the extracted replica and
column. The replica's configuration is copied with the crossings added, as the two others are.
Both worked at every crossing. sense_split ran nominally and, because its mismatch row names
fs, also with its 20 fixed-seed samples at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Replica trip after the far dummy wordline, 1.4 V / 1.95 V, ns
     - Replica errors
     - Split at sae_b, nominal, mV
     - Least split of 20 samples, mV
   * - slow_cold
     - 0.565 / 0.236
     - 0
     - 1200.9
     - 1114.8
   * - fast_hot_low
     - 0.327 / 0.178
     - 0
     - 953.2
     - 849.9
   * - slow_n_low_r_cold
     - 0.429 / 0.203
     - 0
     - 1180.4
     - 1085.8
   * - slow_n_low_r_hot
     - 0.406 / 0.210
     - 0
     - 1063.0
     - 991.2
   * - fast_n_high_r
     - 0.401 / 0.202
     - 0
     - 1112.0
     - 1022.1

Every sense_split run read its word right. The access bench and the whole macro did not run at
the crossings for this release.
