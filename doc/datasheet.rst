dorwell-sram datasheet
======================

dorwell-sram is a single-port static RAM of 16 words by 16 bits, built from 6T bitcells on the
SKY130 1.8 V devices (nfet_01v8 and pfet_01v8), with its control logic in sky130_fd_sc_hd cells.
It serves the retention and wake domain of a microcontroller, so it reads and writes from 1.4 to
1.95 V over 0 to 70 C, at up to 20 MHz. Every access reads or writes a whole word, and each of the
16 columns has its own sense amplifier, output latch and write driver.

The array NMOS sit in a p-well (VPW) that a deep n-well at VDD isolates from the substrate. A
replica-sensed generator forward-biases that p-well. Sixteen copies of the bitcell pull-down, with
their bodies on VPW, draw current through a res_high_po load, and a source follower puts the
resulting sense voltage on VPW. Slow NMOS draw less current, so their well gets more forward bias
and their threshold drops. With BIAS_EN low the generator's supply is switched off and VPW is
clamped to VSS for standby. The cells keep their data with the bias off.

The macro times itself from CLK alone. A replica column beyond the last data column discharges
its own bitline on the dummy wordline, and its trip fires the sense amplifiers and ends the
cycle. An SAE pin remains for characterisation, used in reads only while SAE_EXT is high. Nothing
is trimmed: no fuse, register or search sets the bias, the replica or any other circuit, so every
figure in this datasheet is untrimmed.

.. figure:: column.png
   :width: 700px

   The critical column as drawn (layout/column.tcl, built into build/gds/column.gds and imaged by
   scripts/layout_png.py), on its side. From left to right: precharge, the top edge dummy, 16
   bitcells and the bottom edge dummy inside the deep n-well and its ring, then the write driver,
   sense amplifier and output latch on the substrate.

Ports
-----

The ports are those of the top subcircuit ``dorwell_sram`` in netlist/dorwell_sram.spice. In the
testbenches every input is driven through 1 kOhm with 200 ps edges, and every Q drives one
sky130_fd_sc_hd__inv_1.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.4 to 1.95 V. VDD also biases the deep n-well and the PMOS n-wells.
   * - CLK
     - in
     - The rising edge registers CS, WE, A and D.
   * - RST_N
     - in
     - Asynchronous reset of the control flops, active low.
   * - CS
     - in
     - Chip select, active high. A deselected cycle fires no wordline, write driver or sense
       amplifier, and Q holds.
   * - WE
     - in
     - 1 writes D, 0 reads.
   * - A0 to A3
     - in
     - Word address.
   * - D0 to D15
     - in
     - Write data.
   * - SAE_EXT
     - in
     - 0 (normal): the replica column's trip fires the sense amplifiers. 1: in reads the SAE
       pin fires them instead, and the wordline timing stays the macro's own. Registered at
       the CLK edge like WE.
   * - SAE
     - in
     - External sense enable, used only in reads with SAE_EXT at 1. It must rise within the
       cycle's time-out and be low at the next CLK edge. Writes never use it.
   * - BIAS_EN
     - in
     - 1 forward-biases the array p-well, 0 (standby) ties it to VSS.
   * - Q0 to Q15
     - out
     - Read data, held by the output latches until the next read.

Cycle
-----

The macro is idle with every wordline low and the bitlines precharged to VDD. The rising CLK
edge passes the kit's clock gate only while no cycle runs, and registers CS, WE, SAE_EXT, A and
D. With CS high it also sets the cycle flop ACTIVE, and a read or write flop beside it. Each
cycle then runs from the macro's own timing (netlist/timing.spice):

1. ACTIVE releases precharge and switches on the shared supply of the 17 row output stages at
   once. The row enable rises after a copy of the slowest address path through the predecoder,
   with one stage of margin, and the row NANDs still wait for the far end of the precharge line.
2. The selected wordline and the dummy wordline rise together. At the far end of the dummy
   wordline a two-inverter driver raises the replica column's wordline, on four replica cells
   whose bitline-side node is tied to VSS.
3. The replica bitline falls, and its trip gate raises TRIP. In a read TRIP is the sense enable,
   which fires the sense amplifiers and lowers the row enable, so the wordline falls soon after
   the amplifiers are isolated. With SAE_EXT high the SAE pin is the sense enable instead.
4. DONE rises after a delay chain behind the sense enable in a read, or straight from TRIP in a
   write, since the replica trips well after the written cell has flipped. DONE clears ACTIVE,
   the tails turn off, the wordline falls in a write, precharge returns once the dummy wordline
   is down, TRIP and the sense enable fall, and DONE falls.

A deselected cycle sets no flop and starts nothing. An edge that arrives during a cycle is
blocked by the clock gate, so the row under a raised wordline can never change. If the sense
enable never comes, in an SAE_EXT read without an SAE pulse, a time-out of three long-channel
inverters behind TRIP raises DONE, so the cycle still ends with every wordline down and the data
unchanged (the project row cycle_timeout).

The table gives each event of one read at ss, 0 C, 1.4 V in both modes, from the access bench
(extracted data columns and replica, the decoder and the timing's own transistors from their
schematics, and every sky130_fd_sc_hd cell extracted from the kit's layout). The SAE_EXT column
is the search's earliest correct SAE edge, which defines read_access.

.. include:: datasheet_timing.rst

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Where it is set or measured
   * - Clock period
     - 50 ns (20 MHz) or more, CLK high for 8.5 ns in the benches. The cycle ends on its own,
       whatever the clock's duty.
     - macro and power benches
   * - Inputs to CLK rising
     - 5 ns setup, held by the logic's flow constraints (logic_slack_slow and
       logic_slack_fast)
     - logic_flow
   * - CLK rising to inputs changing (hold)
     - 0.63 ns or more, since every flop sits behind the clock gate and captures after CLK
       rises. The inputs must stay stable that long, so they must not be launched from flops
       on the same edge without delay. 0.63 ns at ss, 1.4 V, 0 C, 0.22 to 0.25 ns at 1.95 V.
       Each input moves with a 200 ps edge through 1 kOhm, and the delay runs from the start
       of CLK's edge to the start of the input's. The clock buffers of the routed logic are
       not in the run and delay the capture further.
     - ``make hold`` at commit 69d7586 (benches/hold.sp), control logic with the cells from the
       kit's layouts, every corner, 1.4 and 1.95 V, 0 and 70 C, to 31 ps
   * - SAE, SAE_EXT reads only
     - must rise after the wordline is up and within the time-out, and be low at the next
       edge. The whole-macro bench raises it 3.0 ns after CLK.
     - macro, access
   * - Time-out, CLK to the end of an SAE_EXT read without SAE
     - 5.5 ns at ff, 1.95 V, 70 C to 18.5 ns at ss, 1.4 V, 0 C (t_timeout_ns in the CI run at
       commit 69d7586)
     - macro
   * - BIAS_EN rising to the first access
     - 5 us, the specification's bound on start-up. The measured start-up is the row
       bias_startup below. The whole-macro bench accesses 1.0 us after BIAS_EN rises.
     - wellbias, macro

BIAS_EN changes only while the macro is idle. In a self-timed read at ss, 1.4 V, 0 C the low
sense node is back at 90 % of VDD 1.94 ns after the sense enable falls (senseamp_reset in
signoff/pending), which bounds the cycle time together with the precharge.

Replica column
--------------

The replica column (netlist/replica.spice, layout/replica.tcl) is drawn from the data column's
own bitcell, edge dummies and precharge, in a deep n-well of its own with its ring and p-well
taps on VPW, so its bitline carries a data column's wire. The four cells next to the
periphery have their bitline-side node tied to VSS and their pass gates on the replica wordline.
The twelve others have their wordline on VSS and that node tied to VDD, so they hold a fixed
state and leak nothing into the bitline while it is high. A small block at the bottom holds the
replica wordline driver, skewed for its rising edge, and the trip gate. It has its own
configuration, signoff/replica.toml, on the locked signoff/replica.limits.toml, and is signed
off on its extraction (replica_function: the trip rises after the replica wordline, falls after
precharge and stays low through an idle microsecond, at both supply ends and every corner).

.. figure:: replica.png
   :width: 600px

   The replica column as drawn (layout/replica.tcl, imaged by scripts/layout_png.py), on its side
   and at the column's scale. From left to right: precharge, the top edge dummy, 16 replica cells
   and the bottom edge dummy inside the deep n-well and its ring, then the replica wordline
   driver and the trip gate on the substrate. It measures 10.0 by 132.7 um.

Well bias
---------

The generator senses the array's own devices. Its replica is the bitcell pull-down (1.0/0.15)
sixteen times over. Every resistor is a count of one 60 um segment of res_high_po_0p35, about
67 kOhm at tt. The replica's gate is fed from the divider's tap, 10 segments of 22 up from VSS
(0.45 x VDD), and its sources are degenerated by 2 segments under a load of 6, so that the
sensing gain is the count ratio of 3. The tap ratio makes the sense node nearly independent of
supply. A follower of two 1.0/4.0 fingers drives VPW, a sink of two segments in parallel takes
current back out, and 4.8 pF of MIM holds the kick from the 32 bitlines of a write. The
generator draws 5.7 to 10.4 uA over the corners (wellbias bench, extracted generator).

.. figure:: wellbias.png
   :width: 450px

   The well-bias generator as drawn (layout/wellbias.tcl, built into build/gds/wellbias.gds and
   imaged by scripts/layout_png.py). The six MIM capacitors sit at the top left and the 34
   resistor segments on the right. Along the bottom, from the left: the enable inverter,
   header, clamp and follower, the replica row in its deep n-well and ring, and the bus that
   joins the blocks, with the ports at the left edge.

The drawn generator measures 82.7 by 85.2 um (7,039 um2) and passes DRC in KLayout and Magic and
LVS in netgen in its own configuration, signoff/wellbias.toml. Its ports are labelled on met2 at
the left edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - EN
     - High enables the generator (BIAS_EN at the top level). Low switches its supply off and
       clamps VPW to VSS.
   * - VPW
     - The array's p-well bias.
   * - VDD, VSS
     - Supply. VDD also biases the replica's deep n-well and ring.

The resistor segments are interleaved in one row, mirror-symmetric about its centre with a
dummy at each end, so a gradient moves the divider's two halves, the load and the degeneration
alike. The sixteen replica copies sit in one row at one pitch with a dummy at each end, each
drawn as the bitcell's pull-down, in a deep n-well of their own whose p-well taps are on VPW.

The settled bias falls as the NMOS get faster and as the die warms, so the hot, fast corners,
where the junctions leak most, get the least bias. Each run's settled bias and start-up are in the
rows and curves below. We measured what the bias buys on its own with scripts/threshold_share.py
(run by `make datasheet`). It simulates the bitcell pull-down (1.0/0.15, nfet_01v8) at the kit's
fs (slow NMOS) and sf (fast NMOS) process files, 1.4 V and 27 C, once with its p-well at 0 V and
once at the generator's settled bias on the array's p-well load at that corner. The threshold is
read at a constant current, and the share of the slow-to-fast spread that the bias cancels is
1 - dVT(biased) / dVT(at 0 V). The same run gives the read current of one bitcell with and
without the bias at all five process corners.

The share is small. The bias differs by tens of millivolts between the two corners, while each
millivolt of forward bias lowers the threshold by only about a fifth of a millivolt, so most of
the process spread remains. The bias raises the read current at every process corner, and most
at the slow-NMOS corner.

Sense enables and read power
----------------------------

The sense amplifiers share their enables. One decode of sky130_fd_sc_hd cells at the top level
(netlist/sense_enable.spice) drives three lines straight across the 16 columns at the sense
amplifiers, and each column keeps one inverter from TAIL_N to its own tail. Its inputs are REN,
from the control's read flop, and the sense enable from the timing block (written SAE in the
table below), which is the replica trip or, with SAE_EXT, the SAE pin.

.. list-table::
   :header-rows: 1

   * - Line
     - Logic
     - Driver
     - Load
   * - ISO_N
     - not (REN and not SAE): isolation on while a read develops
     - nand2_8, with an inv_2 on SAE ahead of the SAE buffer
     - 32 isolation gates (0.7/0.15) and 2.20 fF of wire a column
   * - KEEP_N
     - REN or SAE: keepers on outside reads
     - or2_4
     - 32 keeper gates (0.84/0.15) and 1.97 fF of wire a column
   * - TAIL_N
     - not (SAE and REN): tails on while both are high
     - nand2_4 on the 4x SAE buffer
     - 16 tail inverters and 1.64 fF of wire a column

No tail is on in an idle, write, deselected or standby cycle. The isolation is off before any
tail is on, counted from ISO_N crossing VDD - |Vtp| to the tail gate crossing Vtn, each
threshold taken at 100 nA x W/L. The whole-macro bench holds that time at the far column at
0 ps or more at every corner (project row enable_order), and we designed for 50 ps or more.
The tightest corner is ff at 1.95 V, where VDD - |Vtp| is three quarters of the supply and Vtn
under a third of it.

Read power at tt, 1.8 V and 20 MHz, reading all 16 bits with every output toggling, is
196.1 uW against the specification's 200 uW. The split below comes from `make power-split` at
commit 69d7586: the power bench on the whole macro with 16 extracted columns, the extracted
replica and the extracted generator, every standard cell from the kit's layout, then a copy of
its deck with each part of the top level on its own supply (scripts/power_split.py). The input
drivers' charge counts with the logic.

.. list-table::
   :header-rows: 1

   * - Part
     - uW
   * - 16 columns (bitlines, sense nodes, tail inverters, buffers, output latches, write-driver
       keepers) and the replica column
     - 102.8
   * - sense enable decode and its three lines, REN and SAE buffers included
     - 21.7
   * - decoder, wordlines, dummy row, precharge line and the switched driver supply
     - 29.1
   * - well-bias generator
     - 15.5
   * - timing: matched decode delay, sense select, read end, time-out
     - 7.5
   * - control logic, clock gates and clock
     - 19.4
   * - total
     - 196.1

The bitlines, the sense nodes and the three enable lines swing fully in every read, so the
columns and the sense-enable decode take two thirds of the total. In the logic, the 16 data flops
and the write flop take only edges with WE high, through a clock gate of their own, and the
cycle, address and mode flops every edge while no cycle runs.
Reading words 0 and 15 in place of 5 and 10 adds about 0.7 uW (a copy of the power deck,
doc/failures.rst).

Results
-------

Every row of the specification (signoff/dorwell_sram.limits.toml, signoff/column.limits.toml and
signoff/replica.limits.toml)
and the project's own rows (signoff/dorwell_sram.toml) are listed below with their limit, the
worst figure of the run, the corner where it fell, its source and the bench that measured it. A
source of "extracted" means the drawn column's, replica's and generator's extractions, with the
decoder and the timing's own transistors as schematics. Every sky130_fd_sc_hd cell, in the logic,
the timing, the sense-enable decode and the output loads, is the kit's own layout extracted by
Magic with its junctions and wiring. signoff reports a row as met on the schematic while its
bench holds a block of the library as a schematic (the decoder or the bitcell), and as met
otherwise, as for the sense-amplifier, sense_split, generator, column and replica rows. "schematic" means hand-written SPICE, and
"model" the Python model. A row that the run did not reach says "not run". Read margin and write margin are held as mean minus 4 sigma, combining the worst mean and
the worst sigma over all corners, so their corner names both.

.. include:: datasheet_rows.rst

Curves
------

.. include:: datasheet_curves.rst

Changes from the 65 nm original
-------------------------------

The technique is adaptive body bias as J.-S. Yuan describes it in "CMOS RF Circuit Design for
Reliability and Variability". Section 7.1 derives how a replica transistor's current through a
resistor sets the body voltage of a main device, and how much of a threshold shift that cancels,
which grows with the replica's transconductance times the resistance. Section 9.2 applies an
adaptive body bias to a 65 nm oscillator to narrow its spread under process variation. We made
four changes to carry it into a SKY130 memory:

- Deep n-well isolation. A bulk NMOS shares its body with every other NMOS on the die, so to bias
  the array alone its NMOS sit in a p-well inside a deep n-well tied to VDD, while the periphery
  stays in the substrate at VSS. The isolation brings its own loads. netlist/pwell_load.spice
  carries the p-well to deep n-well capacitance and the n+ junctions of all 288 cells. The
  vertical NPN under each n+ region at VSS is left out, because its current, estimated from the
  kit's model, stays near 70 nA even at 400 mV of bias at ff, 70 C.
- 1.8 V devices. Every transistor is a SKY130 1.8 V device with a channel of 0.15 um or longer.
  The pull-down's threshold is near 0.7 V at the threshold-share run's current, while Yuan's
  Section 9.2 takes 0.42 V as the nominal threshold of its 65 nm devices, and the macro must work
  down to 1.4 V. The bias matters
  most where the overdrive is smallest, at 1.4 V with slow NMOS, and the tap at 0.45 x VDD keeps
  the sensed voltage nearly independent of supply over 1.4 to 1.95 V.
- A lower forward-bias ceiling. The doctoral dissertation on bulk-driven CMOS mixers and RF
  amplifiers in 65 nm CMOS (Section 1.1) notes that bulk current rises steeply as a forward body
  bias nears the turn-on of the bulk-source junction, around 0.6 V there, and keeps its own bias
  to half of that. Here every n+ junction of the array conducts into the same well, and their
  current grows exponentially with bias and temperature, so the specification caps the bias at
  400 mV. The
  settled bias stays between about 100 and 240 mV, and the highest bias with mismatch and write
  kicks is well under the cap (well_fbb and fbb_max_mismatch below, and the crossings in
  doc/crossings.rst).
- Bitcell wells in place of an oscillator. The original biases one transistor of an oscillator.
  Here the biased devices are the pull-downs and pass gates of 288 bitcells, so the replica is the
  bitcell pull-down itself, repeated sixteen times to average its mismatch. Instead of relying on
  a large replica transconductance times resistance, the replica is degenerated so that the
  sensing gain is a resistor ratio, and a follower with its own sink and MIM capacitor holds the
  well against the array's junction current and the bitline kicks of a write.

Open items
----------

The findings still open stand in signoff/pending. In short:

- Standby is 0.72 uA at ff, 1.4 V, 70 C, so the stretch row standby_current is met, but the
  periphery outside the columns still draws about 0.33 uA against the 0.15 uA budgeted for it,
  most of it the decoder's gates on the unswitched supply (standby_periphery).
- Two drawn columns side by side put their deep n-wells too close for dnwell.3, so the array needs
  one deep n-well and one ring around all 16 columns (array_well_tiling). The row decoder and the
  core are not drawn yet, so their configurations on the locked limits do not exist
  (rowdec_configuration, core_configuration).
- The row enable reaches the far wordline in 0.89 ns at ss, 1.4 V, 0 C, against 0.8 ns
  budgeted, the self-timed read takes 6.57 ns there against the 6.0 ns designed, and the low
  sense node takes 1.94 ns to return to 90 % of VDD after the sense enable falls
  (wordline_delay, self_timed_budget, senseamp_reset). Both access rows keep their margin to
  8 ns.

The bit-failure rate is projected by the model from the kit's threshold mismatch alone. Its read
failure points lie 16 to 20 sigma out, so the rate says only that mismatch does not fail the cell
at 1.4 V. It says nothing of defects, soft errors or a tail that the kit's Gaussian does not hold.

Making this datasheet
---------------------

``make datasheet`` runs the access bench at ss, 0 C at 1.4, 1.6, 1.8 and 1.95 V and the threshold
share into build/datasheet/, then scripts/datasheet.py writes doc/datasheet_rows.rst,
doc/datasheet_curves.rst and the curves' images from those runs and from the output of
`signoff run` in build/signoff (``SIGNOFF_RUNS=`` points it at another run's build/signoff). The
script fails, and says which input is missing, when a run it needs is absent or unreadable, and
leaves that curve out.
