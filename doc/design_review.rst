Design review
=============

Every finding of the architecture review, with the fix that the first-cut circuits carry and the
run that must cover it. No run named below has been made to the end yet, so no row is covered.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - replica gate at VDD gives a sensing gain under one, so slow NMOS get less bias
     - high
     - replica gate from a res_high_po tap near Vt + 0.2 V
     - wellbias at ff, tt, ss; not yet run
   * - O2
     - writes kick VPW through the bitline drains and the follower cannot sink
     - high
     - follower with its own sink and MIM on VPW
     - wellbias with 16 writes at 20 MHz; not yet run
   * - O3
     - a latch transparent on SAE captures the amplifier's reset
     - high
     - NAND set-reset latch in cells/senseamp.spice
     - access with SAE moved 200 ps either side; not yet built
   * - O4
     - start-up and overshoot as percentages of a near-zero bias
     - medium
     - absolute rows (bias_startup, bias_overshoot)
     - wellbias at every corner; not yet run
   * - O5
     - precharge returns before the wordline falls
     - high
     - precharge held off by the dummy wordline (cells/rowdec.spice)
     - macro at sf with the least WLEN width; not yet run
   * - L1
     - write kick above the ceiling at the slow hot corner
     - high
     - sinking buffer and MIM on VPW
     - wellbias at ss and sf, both supplies and temperatures; not yet run
   * - L2
     - precharge and wordline overlap at the end of a write
     - high
     - break before make through the dummy wordline, rows enabled by the far end of PCH_N
     - macro writes a word, its complement and reads it with a 2 ns WLEN; wl_pch_overlap not yet printed
   * - L3
     - cell_mc sees a bias that the array never sees
     - medium
     - one p-well load file (netlist/pwell_load.spice) for cell_mc and wellbias
     - cell_mc vpw_mv against wellbias fbb_settled_mv; not yet run
   * - L4
     - a dead generator passes every bias row
     - high
     - at least 50 mV of bias designed in, and the wellbias bench voids a step under 50 mV
     - wellbias, and the planted fault with the follower gate grounded; not yet built
   * - L5
     - deselected cycles fire the sense amplifiers and write drivers
     - high
     - every enable gated by cs_q in rtl/sram_ctrl.sv
     - macro deselected cycles with WE at 0 and 1; not yet run to the end
   * - B1
     - forward-bias headroom spent several times over
     - high
     - replica of repeated copies, follower W x L of 2 um2, sink, 4 pF MIM
     - wellbias at sf, low R; 30-sample generator Monte Carlo; not yet run
   * - B2
     - read SNM budget misses by its own arithmetic
     - high
     - pull-down 1.0/0.15, pass gate 0.42/0.20, mean budgeted at fs, 70 C
     - cell_mc at fs 70 C and sf 0 C; not yet run over corners
   * - B3
     - offset budget counts one pair
     - medium
     - NMOS pair 4.0/0.25, PMOS pair 2.0/0.25, matched isolation
     - sa_offset at every corner; not yet run
   * - B4
     - wordline enabled before the address settles
     - high
     - t_WL of 3.0 ns in the benches
     - macro prints the unselected wordline peak; not yet run to the end
   * - B5
     - CI time never counted
     - medium
     - reduced access bench, searches in one process
     - CPU time of each bench in the README; not yet recorded

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - Q during writes
     - the isolation devices pass a written bitline at 0 V to a sense node and flip Q
     - isolation conducts only while REN is high and SAE low, keepers hold both sense nodes at
       VDD otherwise (cells/senseamp.spice); the macro bench samples Q during every write
     - macro bit_errors; not yet run to the end
   * - Replica current
     - sixteen parallel copies at Vt + 0.2 V draw about 320 uA
     - replica built as series strings with a common gate
     - wellbias i_bias_ua; not yet built
   * - Bias mismatch
     - the 400 mV row is held without the generator's mismatch
     - project row of 30 fixed-seed samples at sf, 70 C, both supplies (pending as fbb_max_mismatch)
     - not yet built
   * - Compensation direction
     - nothing holds that slow NMOS get more bias than fast NMOS
     - project check of settled bias at ss above ff and at ss with high R above tt (pending as
       fbb_compensation)
     - not yet built
