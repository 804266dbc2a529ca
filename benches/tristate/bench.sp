* Tri-state testbench, one cell at one corner (benches/tristate/run writes corner.spice and cells.spice)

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

* A to Z with TE high
* The A source gives A's capacitance, the supply source the energy and Vmeter the load's charge.
Vdd_data vdd_data 0 {supply}
Va_data a_data 0 pwl(0 0 {first} 0 {first + ramp} {supply} {second} {supply} {second + ramp} 0)
Xdata a_data rail 0 0 vdd_data vdd_data z_data dut
Vmeter_data z_data load_data 0
Xload_data load_data load_supply load

* enable with A held, Z pulled to the opposite rail until 0.6 ns
Vte_enable te_enable 0 pwl(0 0 {first} 0 {first + ramp} {supply})
Vhold hold 0 pwl(0 0.01 0.5n 0.01 0.6n 0)
Xenable_a0 0 te_enable 0 0 rail rail z_enable_a0 dut
Benable_a0 z_enable_a0 0 i = v(hold) * v(z_enable_a0)
Xload_enable_a0 z_enable_a0 load_supply load
Xenable_a1 rail te_enable 0 0 rail rail z_enable_a1 dut
Benable_a1 z_enable_a1 0 i = v(hold) * (v(z_enable_a1) - v(rail))
Xload_enable_a1 z_enable_a1 load_supply load

* disable into 100 kOhm to the opposite rail and nothing else
Vte_disable te_disable 0 pwl(0 {supply} {first} {supply} {first + ramp} 0)
Xdisable_z0 rail te_disable 0 0 rail rail z_disable_z0 dut
Rdisable_z0 z_disable_z0 rail 100k
Xdisable_z1 0 te_disable 0 0 rail rail z_disable_z1 dut
Rdisable_z1 z_disable_z1 0 100k

* Z ramped by a source with TE low
Vz_off_a0 z_off_a0 0 pwl(0 0 {first} 0 {first + ramp} {supply})
Xoff_a0 0 0 0 0 rail rail z_off_a0 dut
Vz_off_a1 z_off_a1 0 pwl(0 0 {first} 0 {first + ramp} {supply})
Xoff_a1 rail 0 0 0 rail rail z_off_a1 dut

* TE falls and rises with A held
Vte_a0 te_a0 0 pwl(0 {supply} {first} {supply} {first + ramp} 0 {second} 0 {second + ramp} {supply})
Xte_a0 0 te_a0 0 0 rail rail z_te_a0 dut
Xload_te_a0 z_te_a0 load_supply load
Vte_a1 te_a1 0 pwl(0 {supply} {first} {supply} {first + ramp} 0 {second} 0 {second + ramp} {supply})
Xte_a1 rail te_a1 0 0 rail rail z_te_a1 dut
Xload_te_a1 z_te_a1 load_supply load

* static states, each on its own supply
Vdd_on_a0 vdd_on_a0 0 {supply}
Xon_a0 0 rail 0 0 vdd_on_a0 vdd_on_a0 z_on_a0 dut
Xload_on_a0 z_on_a0 load_supply load
Vdd_on_a1 vdd_on_a1 0 {supply}
Xon_a1 rail rail 0 0 vdd_on_a1 vdd_on_a1 z_on_a1 dut
Xload_on_a1 z_on_a1 load_supply load
Vdd_leak_a0 vdd_leak_a0 0 {supply}
Xleak_a0 0 0 0 0 vdd_leak_a0 vdd_leak_a0 z_leak_a0 dut
Xload_leak_a0 z_leak_a0 load_supply load
Vdd_leak_a1 vdd_leak_a1 0 {supply}
Xleak_a1 rail 0 0 0 vdd_leak_a1 vdd_leak_a1 z_leak_a1 dut
Xload_leak_a1 z_leak_a1 load_supply load

.control
* ngspice runs BSIM4 on two OpenMP threads unless told otherwise before the first analysis.
set num_threads = 1

let vdd = supply
let half = vdd / 2
echo supply_v = $&vdd

* leakage at the operating point, where the off Z floats to the level its own leakage sets
op
let leakage_on_a0_nw = -i(vdd_on_a0) * vdd * 1e9
let leakage_on_a1_nw = -i(vdd_on_a1) * vdd * 1e9
let leakage_off_a0_nw = -i(vdd_leak_a0) * vdd * 1e9
let leakage_off_a1_nw = -i(vdd_leak_a1) * vdd * 1e9
let z_off_a0_v = v(z_leak_a0)
let z_off_a1_v = v(z_leak_a1)
echo leakage_on_a0_nw = $&leakage_on_a0_nw
echo leakage_on_a1_nw = $&leakage_on_a1_nw
echo leakage_off_a0_nw = $&leakage_off_a0_nw
echo leakage_off_a1_nw = $&leakage_off_a1_nw
echo z_off_a0_v = $&z_off_a0_v
echo z_off_a1_v = $&z_off_a1_v

tran 1p 7n 0 2p

* A to Z
let low = 0.2 * vdd
let high = 0.8 * vdd
meas tran tphl trig v(a_data) val=$&half rise=1 targ v(z_data) val=$&half fall=1
meas tran tplh trig v(a_data) val=$&half fall=1 targ v(z_data) val=$&half rise=1
meas tran tfall trig v(z_data) val=$&high fall=1 targ v(z_data) val=$&low fall=1
meas tran trise trig v(z_data) val=$&low rise=1 targ v(z_data) val=$&high rise=1
let tphl_ps = tphl * 1e12
let tplh_ps = tplh * 1e12
let tfall_ps = tfall * 1e12
let trise_ps = trise * 1e12
echo tphl_ps = $&tphl_ps
echo tplh_ps = $&tplh_ps
echo tfall_ps = $&tfall_ps
echo trise_ps = $&trise_ps

* supply energy over both edges, and the charge that went into the load on the rise of Z
let start = 0.5e-9
let stop = 7e-9
meas tran charge_cycle integ i(vdd_data) from=$&start to=$&stop
meas tran charge_load integ i(vmeter_data) from=3.5n to=7n
let energy_cycle_fj = -charge_cycle * vdd * 1e15
let load_charge_fc = charge_load * 1e15
let window_a1_ns = (second - first) * 1e9
let window_a0_ns = (stop - start) * 1e9 - window_a1_ns
echo energy_cycle_fj = $&energy_cycle_fj
echo load_charge_fc = $&load_charge_fc
echo window_a0_ns = $&window_a0_ns
echo window_a1_ns = $&window_a1_ns

* A's charge over its rise and its fall
meas tran charge_a_rise integ i(va_data) from=0.9n to=3.5n
meas tran charge_a_fall integ i(va_data) from=3.9n to=7n
let cap_a_rise_ff = -charge_a_rise / vdd * 1e15
let cap_a_fall_ff = charge_a_fall / vdd * 1e15
echo cap_a_rise_ff = $&cap_a_rise_ff
echo cap_a_fall_ff = $&cap_a_fall_ff

* enable
meas tran enable_rise trig v(te_enable) val=$&half rise=1 targ v(z_enable_a0) val=$&half rise=1
meas tran enable_fall trig v(te_enable) val=$&half rise=1 targ v(z_enable_a1) val=$&half fall=1
let enable_rise_ps = enable_rise * 1e12
let enable_fall_ps = enable_fall * 1e12
echo enable_rise_ps = $&enable_rise_ps
echo enable_fall_ps = $&enable_fall_ps

* disable, Z 10 % of the supply away from where it stood when TE began to fall, crossed
* for the last time, since TE's own edge can kick Z across that level and back
meas tran level_z0 find v(z_disable_z0) at=1n
meas tran level_z1 find v(z_disable_z1) at=1n
let target_z0 = level_z0 + 0.1 * vdd
let target_z1 = level_z1 - 0.1 * vdd
meas tran disable_rise trig v(te_disable) val=$&half fall=1 targ v(z_disable_z0) val=$&target_z0 rise=last
meas tran disable_fall trig v(te_disable) val=$&half fall=1 targ v(z_disable_z1) val=$&target_z1 fall=last
let disable_rise_ps = disable_rise * 1e12
let disable_fall_ps = disable_fall * 1e12
echo disable_rise_ps = $&disable_rise_ps
echo disable_fall_ps = $&disable_fall_ps
echo disable_z0_level_v = $&level_z0
echo disable_z1_level_v = $&level_z1

* Z's charge with TE low
meas tran charge_off_a0 integ i(vz_off_a0) from=0.9n to=3n
meas tran charge_off_a1 integ i(vz_off_a1) from=0.9n to=3n
let cap_z_off_a0_ff = -charge_off_a0 / vdd * 1e15
let cap_z_off_a1_ff = -charge_off_a1 / vdd * 1e15
echo cap_z_off_a0_ff = $&cap_z_off_a0_ff
echo cap_z_off_a1_ff = $&cap_z_off_a1_ff

* TE's charge over its fall and its rise
meas tran charge_te_fall_a0 integ i(vte_a0) from=0.9n to=3.5n
meas tran charge_te_rise_a0 integ i(vte_a0) from=3.9n to=7n
meas tran charge_te_fall_a1 integ i(vte_a1) from=0.9n to=3.5n
meas tran charge_te_rise_a1 integ i(vte_a1) from=3.9n to=7n
let cap_te_fall_a0_ff = charge_te_fall_a0 / vdd * 1e15
let cap_te_rise_a0_ff = -charge_te_rise_a0 / vdd * 1e15
let cap_te_fall_a1_ff = charge_te_fall_a1 / vdd * 1e15
let cap_te_rise_a1_ff = -charge_te_rise_a1 / vdd * 1e15
echo cap_te_rise_a0_ff = $&cap_te_rise_a0_ff
echo cap_te_fall_a0_ff = $&cap_te_fall_a0_ff
echo cap_te_rise_a1_ff = $&cap_te_rise_a1_ff
echo cap_te_fall_a1_ff = $&cap_te_fall_a1_ff
quit
.endc

.end
