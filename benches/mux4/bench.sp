* Multiplexer testbench, one cell at one corner (benches/mux4/run writes corner.spice and cells.spice)

.include corner.spice
.include cells.spice

* Input ramps take 0.0531329 ns from 20 % to 80 %, a slew on both libraries' grids.
.param ramp = {0.0531329n / 0.6}
.param first = 1n
.param second = 4n
.csparam supply = {supply}
.csparam first = {first}
.csparam second = {second}

.option reltol = 1e-4 abstol = 1e-15

Vrail rail 0 {supply}
Vload load_supply 0 {supply}

* four pesto_inv_1 inputs on their own supply
.subckt load z vdd
Xinv1 z 0 0 vdd vdd y1 pesto_inv_1
Xinv2 z 0 0 vdd vdd y2 pesto_inv_1
Xinv3 z 0 0 vdd vdd y3 pesto_inv_1
Xinv4 z 0 0 vdd vdd y4 pesto_inv_1
.ends

* A0 to the output with S0 = S1 = 0
* The supply source gives the energy and Vmeter the load's charge.
Vdd_a0 vdd_a0 0 {supply}
Vin_a0 in_a0 0 pwl(0 0 {first} 0 {first + ramp} {supply} {second} {supply} {second + ramp} 0)
Xa0 in_a0 0 0 0 0 0 0 0 vdd_a0 vdd_a0 out_a0 dut
Vmeter_a0 out_a0 load_a0 0
Xload_a0 load_a0 load_supply load

* A1 to A3, each while selected
Vin_a1 in_a1 0 pwl(0 0 {first} 0 {first + ramp} {supply} {second} {supply} {second + ramp} 0)
Xa1 0 in_a1 0 0 rail 0 0 0 rail rail out_a1 dut
Xload_a1 out_a1 load_supply load
Vin_a2 in_a2 0 pwl(0 0 {first} 0 {first + ramp} {supply} {second} {supply} {second + ramp} 0)
Xa2 0 0 in_a2 0 0 rail 0 0 rail rail out_a2 dut
Xload_a2 out_a2 load_supply load
Vin_a3 in_a3 0 pwl(0 0 {first} 0 {first + ramp} {supply} {second} {supply} {second + ramp} 0)
Xa3 0 0 0 in_a3 rail rail 0 0 rail rail out_a3 dut
Xload_a3 out_a3 load_supply load

* S0 with S1 = 0, between A0 and A1 at opposite levels
Vin_s0_a0low in_s0_a0low 0 pwl(0 0 {first} 0 {first + ramp} {supply} {second} {supply} {second + ramp} 0)
Xs0_a0low 0 rail 0 0 in_s0_a0low 0 0 0 rail rail out_s0_a0low dut
Xload_s0_a0low out_s0_a0low load_supply load
Vin_s0_a0high in_s0_a0high 0 pwl(0 0 {first} 0 {first + ramp} {supply} {second} {supply} {second + ramp} 0)
Xs0_a0high rail 0 0 0 in_s0_a0high 0 0 0 rail rail out_s0_a0high dut
Xload_s0_a0high out_s0_a0high load_supply load

* S1 with S0 = 0, between A0 and A2 at opposite levels
Vin_s1_a0low in_s1_a0low 0 pwl(0 0 {first} 0 {first + ramp} {supply} {second} {supply} {second + ramp} 0)
Xs1_a0low 0 0 rail 0 0 in_s1_a0low 0 0 rail rail out_s1_a0low dut
Xload_s1_a0low out_s1_a0low load_supply load
Vin_s1_a0high in_s1_a0high 0 pwl(0 0 {first} 0 {first + ramp} {supply} {second} {supply} {second + ramp} 0)
Xs1_a0high rail 0 0 0 0 in_s1_a0high 0 0 rail rail out_s1_a0high dut
Xload_s1_a0high out_s1_a0high load_supply load

* static states with A0 low and high, each on its own supply
Vdd_a0low vdd_a0low 0 {supply}
Xleak_a0low 0 0 0 0 0 0 0 0 vdd_a0low vdd_a0low out_leak_a0low dut
Xload_leak_a0low out_leak_a0low load_supply load
Vdd_a0high vdd_a0high 0 {supply}
Xleak_a0high rail 0 0 0 0 0 0 0 vdd_a0high vdd_a0high out_leak_a0high dut
Xload_leak_a0high out_leak_a0high load_supply load

.control
* ngspice runs BSIM4 on two OpenMP threads unless told otherwise before the first analysis.
set num_threads = 1

let vdd = supply
let half = vdd / 2
let low = 0.2 * vdd
let high = 0.8 * vdd
echo supply_v = $&vdd

* leakage at the operating point
op
let leakage_a0low_nw = -i(vdd_a0low) * vdd * 1e9
let leakage_a0high_nw = -i(vdd_a0high) * vdd * 1e9
let leak_a0low_level_v = v(out_leak_a0low)
let leak_a0high_level_v = v(out_leak_a0high)
echo leakage_a0low_nw = $&leakage_a0low_nw
echo leakage_a0high_nw = $&leakage_a0high_nw
echo leak_a0low_level_v = $&leak_a0low_level_v
echo leak_a0high_level_v = $&leak_a0high_level_v

tran 1p 7n 0 2p

* Output edges are taken at their last crossing inside each window, and their
* direction is left to figures.awk, which knows the cell's polarity.
* A failed measurement would keep the previous instance's value, so each is unset first.
let stop = 7e-9
foreach name a0 a1 a2 a3 s0_a0low s0_a0high s1_a0low s1_a0high
  unlet level_0 level_1 level_2 in_1 in_2 out_1 out_2 low_1 high_1 low_2 high_2 charge_rise charge_fall
  unlet delay_1 delay_2 slew_1 slew_2 cap_rise cap_fall
  meas tran level_0 find v(out_$name) at=0.9n
  meas tran level_1 find v(out_$name) at=3.9n
  meas tran level_2 find v(out_$name) at=6.9n
  echo {$name}_level_0_v = $&level_0
  echo {$name}_level_1_v = $&level_1
  echo {$name}_level_2_v = $&level_2

  meas tran in_1 when v(in_$name)=$&half rise=1
  meas tran in_2 when v(in_$name)=$&half fall=1
  meas tran out_1 when v(out_$name)=$&half cross=last from=$&first to=$&second
  meas tran out_2 when v(out_$name)=$&half cross=last from=$&second to=$&stop
  let delay_1 = (out_1 - in_1) * 1e12
  let delay_2 = (out_2 - in_2) * 1e12
  echo {$name}_delay_1_ps = $&delay_1
  echo {$name}_delay_2_ps = $&delay_2

  * 80 % less 20 % crossing, negative on a falling edge
  meas tran low_1 when v(out_$name)=$&low cross=last from=$&first to=$&second
  meas tran high_1 when v(out_$name)=$&high cross=last from=$&first to=$&second
  meas tran low_2 when v(out_$name)=$&low cross=last from=$&second to=$&stop
  meas tran high_2 when v(out_$name)=$&high cross=last from=$&second to=$&stop
  let slew_1 = (high_1 - low_1) * 1e12
  let slew_2 = (high_2 - low_2) * 1e12
  echo {$name}_slew_1_ps = $&slew_1
  echo {$name}_slew_2_ps = $&slew_2

  meas tran charge_rise integ i(vin_$name) from=0.9n to=3.5n
  meas tran charge_fall integ i(vin_$name) from=3.9n to=7n
  let cap_rise = -charge_rise / vdd * 1e15
  let cap_fall = charge_fall / vdd * 1e15
  echo {$name}_cap_rise_ff = $&cap_rise
  echo {$name}_cap_fall_ff = $&cap_fall
end

* supply energy over both edges of A0, and the load's charge in each window
let start = 0.5e-9
meas tran charge_cycle integ i(vdd_a0) from=$&start to=$&stop
meas tran charge_load_1 integ i(vmeter_a0) from=0.5n to=3.5n
meas tran charge_load_2 integ i(vmeter_a0) from=3.5n to=7n
let energy_cycle_fj = -charge_cycle * vdd * 1e15
let load_charge_1_fc = charge_load_1 * 1e15
let load_charge_2_fc = charge_load_2 * 1e15
let window_a0high_ns = (second - first) * 1e9
let window_a0low_ns = (stop - start) * 1e9 - window_a0high_ns
echo energy_cycle_fj = $&energy_cycle_fj
echo load_charge_1_fc = $&load_charge_1_fc
echo load_charge_2_fc = $&load_charge_2_fc
echo window_a0low_ns = $&window_a0low_ns
echo window_a0high_ns = $&window_a0high_ns
quit
.endc

.end
