hold: input hold time after the rising CLK edge, on the control logic

.include $ROOT/build/rtl/sram_ctrl.spice

* SUPPLY
.csparam supply = {vdd}
vsupply vdd 0 {vdd}

* CONTROL LOGIC
xctrl a0 a1 a2 a3 clk rst_n cs we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sae sae_ext
+ done a_q0 a_q1 a_q2 a_q3 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13
+ d_q14 d_q15 active wen ren trip_en sa_ext vdd 0 sram_ctrl

* OUTPUT LOADS
* One inv_1 on each watched output and on the cycle flops, in place of the decoder, timing and
* write drivers. They set the outputs' edges, not the moment at which a flop captures.
xload_a0 a_q0 0 0 vdd vdd a_n0 sky130_fd_sc_hd__inv_1
xload_a1 a_q1 0 0 vdd vdd a_n1 sky130_fd_sc_hd__inv_1
xload_a2 a_q2 0 0 vdd vdd a_n2 sky130_fd_sc_hd__inv_1
xload_a3 a_q3 0 0 vdd vdd a_n3 sky130_fd_sc_hd__inv_1
xload_d0 d_q0 0 0 vdd vdd d_n0 sky130_fd_sc_hd__inv_1
xload_d15 d_q15 0 0 vdd vdd d_n15 sky130_fd_sc_hd__inv_1
xload_active active 0 0 vdd vdd active_n sky130_fd_sc_hd__inv_1
xload_wen wen 0 0 vdd vdd wen_n sky130_fd_sc_hd__inv_1
xload_ren ren 0 0 vdd vdd ren_n sky130_fd_sc_hd__inv_1
xload_trip trip_en 0 0 vdd vdd trip_en_n sky130_fd_sc_hd__inv_1

* CLOCK AND RESET
* Every input goes through 1 kOhm with 200 ps edges. Reset is released at 3.2 ns and CLK
* rises at 5 ns. DONE and SAE stay low, so the cycle that the edge starts never ends.
vclk clk_drive 0 pulse(0 {vdd} 5n 200p 200p 20n 50n)
rclk clk_drive clk 1k
vreset reset_drive 0 pwl(0 0 3n 0 3.2n {vdd})
rreset reset_drive rst_n 1k
vquiet quiet 0 0
rdone quiet done 1k
rsae quiet sae 1k

* LATE INPUTS
* Each input holds its old level through the edge and moves to the new one a set delay after
* CLK's own edge starts. The control section sets both levels and the delay.
vcs cs_drive 0 pulse(0 0 5n 200p 200p 100n 200n)
rcs cs_drive cs 1k
vwe we_drive 0 pulse(0 0 5n 200p 200p 100n 200n)
rwe we_drive we 1k
vext ext_drive 0 pulse(0 0 5n 200p 200p 100n 200n)
rext ext_drive sae_ext 1k
vaddress address_drive 0 pulse(0 0 5n 200p 200p 100n 200n)
ra0 address_drive a0 1k
ra1 address_drive a1 1k
ra2 address_drive a2 1k
ra3 address_drive a3 1k
vdata data_drive 0 pulse(0 0 5n 200p 200p 100n 200n)
rd0 data_drive d0 1k
rd1 data_drive d1 1k
rd2 data_drive d2 1k
rd3 data_drive d3 1k
rd4 data_drive d4 1k
rd5 data_drive d5 1k
rd6 data_drive d6 1k
rd7 data_drive d7 1k
rd8 data_drive d8 1k
rd9 data_drive d9 1k
rd10 data_drive d10 1k
rd11 data_drive d11 1k
rd12 data_drive d12 1k
rd13 data_drive d13 1k
rd14 data_drive d14 1k
rd15 data_drive d15 1k

.control
save v(clk) v(active) v(ren) v(wen) v(a_q0) v(a_q3) v(d_q0) v(d_q15) v(xctrl.ext_q)
let half = 0.5 * supply

* CYCLES
* Every figure of the search lives in the const plot, since each transient makes a plot of its
* own. A read and a write, each from the old levels below, which every input leaves for the
* opposite level. Flop outputs that must hold the old levels: active, ren, wen and ext_q, with
* a_q0 and a_q3 for the address flops and d_q0 and d_q15 for the data flops.
compose old_cs values 1 1
compose old_we values 0 1
compose want_ren values 1 0
compose want_wen values 0 1

* SEARCH
* The shortest delay after CLK at which an input change reaches no watched flop, between 0 and
* 2 ns, which must be late enough at every corner; six halvings give 31 ps.
let early = 0
let late = 2e-9
let step = 0
let runs_void = 0
let early_right = 1
let late_right = 0
while step lt 8
  if step eq 0
    let delay = early
  end
  if step eq 1
    let delay = late
  end
  if step gt 1
    let delay = 0.5 * (early + late)
  end
  let start = 5e-9 + delay
  let wrong = 0
  let cycle = 0
  while cycle lt 2
    let cs_old = old_cs[cycle] * supply
    let we_old = old_we[cycle] * supply
    let cs_new = supply - cs_old
    let we_new = supply - we_old
    alter @vcs[pulse] = [ $&cs_old $&cs_new $&start 200e-12 200e-12 100e-9 200e-9 ]
    alter @vwe[pulse] = [ $&we_old $&we_new $&start 200e-12 200e-12 100e-9 200e-9 ]
    alter @vext[pulse] = [ 0 $&supply $&start 200e-12 200e-12 100e-9 200e-9 ]
    alter @vaddress[pulse] = [ 0 $&supply $&start 200e-12 200e-12 100e-9 200e-9 ]
    alter @vdata[pulse] = [ 0 $&supply $&start 200e-12 200e-12 100e-9 200e-9 ]
    tran 10p 9n
    let at = length(time) - 1
    let check = (time[at] lt 8.9e-9) * 100
    let check = check + (v(active)[at] lt half)
    let check = check + abs((v(ren)[at] gt half) - want_ren[cycle])
    let check = check + abs((v(wen)[at] gt half) - want_wen[cycle])
    let check = check + (v(xctrl.ext_q)[at] gt half) + (v(a_q0)[at] gt half) + (v(a_q3)[at] gt half)
    let check = check + (v(d_q0)[at] gt half) + (v(d_q15)[at] gt half)
    set check_text = "$&check"
    setplot const
    let wrong = wrong + $check_text
    let runs_void = runs_void + ($check_text ge 100)
    let cycle = cycle + 1
  end
  if step eq 0
    let early_right = wrong eq 0
  end
  if step eq 1
    let late_right = wrong eq 0
  end
  if step gt 1
    if wrong gt 0
      let early = delay
    else
      let late = delay
    end
  end
  let step = step + 1
end

* FIGURE
* With the change at the edge itself already missed by every flop, the inputs need no hold.
if (runs_void eq 0) and late_right
  if early_right
    let hold_ns = 0
  else
    let hold_ns = 1e9 * late
  end
  echo "hold_ns = $&hold_ns"
else
  echo "error: hold search void, $&runs_void runs cut short, right at 2 ns $&late_right"
end
.endc
.end
