replica_rw: the replica column trips after its wordline, resets after precharge and holds while idle

.include $ROOT/netlist/replica.spice
.include $ROOT/netlist/pwell_load.spice

* SUPPLY
vsupply vdd 0 {vdd}

* WELL BIAS
* The generator on the whole array's well load, enabled from the start through 1 kOhm.
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
xgenerator enable vpw vdd 0 wellbias
xwell vpw vdd 0 pwell_load

* TIMING
* Each cycle turns precharge off, raises the dummy wordline 0.3 ns later, lowers it 3 ns
* after that and returns precharge 0.5 ns later, all with 200 ps edges. Cycles start at
* 10 ns and 20 ns, the replica then idles with precharge on from 26 ns to 1026 ns, and one
* more cycle starts at 1030 ns.
vprecharge pch_drive 0 pwl(0 0 10n 0 10.2n {vdd} 13.8n {vdd} 14n 0 20n 0 20.2n {vdd} 23.8n {vdd} 24n 0
+ 1030n 0 1030.2n {vdd} 1033.8n {vdd} 1034n 0)
vwordline wld_drive 0 pwl(0 0 10.3n 0 10.5n {vdd} 13.3n {vdd} 13.5n 0 20.3n 0 20.5n {vdd} 23.3n {vdd} 23.5n 0
+ 1030.3n 0 1030.5n {vdd} 1033.3n {vdd} 1033.5n 0)
rprecharge pch_drive pch_in 1k
rwordline wld_drive wld_in 1k

* DRIVERS
* buf_4 for the precharge line and for the dummy wordline, whose far end at the replica is
* 40 ohm and 39.2 fF away
xpch_driver pch_in 0 0 vdd vdd pch_n sky130_fd_sc_hd__buf_4
xwld_driver wld_in 0 0 vdd vdd wld sky130_fd_sc_hd__buf_4
rwld wld wld_far 40
cwld wld_far 0 39.2f

* REPLICA
xreplica wld_far pch_n trip vdd 0 vpw replica

* TIMING INPUTS ON TRIP
* One a21o_2 on A1 and two and2_1 on A, with their other inputs tied so that TRIP passes.
* The second and2_1 stands for the time-out's input inverter, the same 0.42/0.42 pair.
xload_a21o trip vdd 0 0 0 vdd vdd a21o_out sky130_fd_sc_hd__a21o_2
xload_and2_0 trip vdd 0 0 vdd vdd and2_out0 sky130_fd_sc_hd__and2_1
xload_and2_1 trip vdd 0 0 vdd vdd and2_out1 sky130_fd_sc_hd__and2_1

* INITIAL STATE
* The edge dummies hold 0 on the RBL side, the value that leaks from RBL.
.nodeset v(xreplica.xdummy_top.q)=0 v(xreplica.xdummy_bottom.q)=0

.control
save v(vdd) v(wld_far) v(pch_n) v(trip) v(vpw)
tran 20p 1040n 0 0.5n

* CHECKS
* Every cycle: TRIP above 0.8 VDD 2 ns after WLD_FAR passes VDD/2, and below 0.2 VDD 2 ns
* after PCH_N falls through VDD/2. While idle: TRIP never above VDD/2. Every figure that the
* count rests on starts from a sentinel of -1, so a measure that did not run voids the run.
let top = v(vdd)[0]
let half = 0.5 * top
let low = 0.2 * top
let high = 0.8 * top
let starts = vector(3)
let starts[0] = 10n
let starts[1] = 20n
let starts[2] = 1030n
let wl_rise = -1 * unitvec(3)
let pch_fall = -1 * unitvec(3)
let trip_level = -1 * unitvec(3)
let reset_level = -1 * unitvec(3)
let trip_delay = -1 * unitvec(3)
let reset_delay = -1 * unitvec(3)
let idle_peak = -1

let cycle = 0
while cycle lt 3
  let start = starts[cycle]
  let wl_mid = -1
  let pch_mid = -1
  let trip_up = -1
  let trip_down = -1
  let trip_mid = -1
  let reset_mid = -1
  meas tran wl_mid when v(wld_far)=$&half rise=1 from=$&start
  meas tran pch_mid when v(pch_n)=$&half fall=1 from=$&start
  if wl_mid gt 0
    let wl_rise[cycle] = wl_mid
    let at = wl_mid + 2n
    meas tran trip_up find v(trip) at=$&at
    let trip_level[cycle] = trip_up
    meas tran trip_mid when v(trip)=$&half rise=1 from=$&start to=$&at
    if trip_mid gt 0
      let trip_delay[cycle] = trip_mid - wl_mid
    end
  end
  if pch_mid gt 0
    let pch_fall[cycle] = pch_mid
    let at = pch_mid + 2n
    meas tran trip_down find v(trip) at=$&at
    let reset_level[cycle] = trip_down
    meas tran reset_mid when v(trip)=$&half fall=1 from=$&pch_mid to=$&at
    if reset_mid gt 0
      let reset_delay[cycle] = reset_mid - pch_mid
    end
  end
  let cycle = cycle + 1
end
meas tran idle_peak max v(trip) from=26n to=1026n

let missing = (idle_peak lt -0.5)
let errors = (idle_peak gt half)
let cycle = 0
while cycle lt 3
  let missing = missing + (wl_rise[cycle] lt 0) + (pch_fall[cycle] lt 0)
  let missing = missing + (trip_level[cycle] lt -0.5) + (reset_level[cycle] lt -0.5)
  let errors = errors + (trip_level[cycle] lt high) + (reset_level[cycle] gt low)
  let cycle = cycle + 1
end

if missing gt 0
  echo "error: run void, $&missing measures did not run"
else
  echo "errors = $&errors"
  let idle_peak_mv = 1000 * idle_peak
  echo "idle_peak_mv = $&idle_peak_mv"
  if vecmin(trip_delay) gt 0
    let t_trip_ns = 1e9 * vecmax(trip_delay)
    echo "t_trip_ns = $&t_trip_ns"
  end
  if vecmin(reset_delay) gt 0
    let t_reset_ns = 1e9 * vecmax(reset_delay)
    echo "t_reset_ns = $&t_reset_ns"
  end
end
.endc

.end
