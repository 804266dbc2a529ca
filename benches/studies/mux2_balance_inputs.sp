* pesto_mux2i_1 balance on each data input, unselected input at 0 and at 1
* run: make studies, or benches/studies/run mux2_balance_inputs "tt 1.8 25" "ss 1.6 100"

.include models.spice

* Drain and source areas follow a 0.29 um contacted diffusion, so the nodes carry junction capacitance.
.subckt nmos d g s b w=0.65
Xdevice d g s b sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt pmos d g s b w=1.0
Xdevice d g s b sky130_fd_pr__pfet_01v8_hvt w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt inverter a y vpwr vgnd
Xn y a vgnd vgnd nmos w=0.65
Xp y a vpwr vpwr pmos w=1.0
.ends

* select inverter, two TG pairs, output inverter, four loads
.subckt mux2i a0 a1 s y vpwr vgnd
Xselect s s_b vpwr vgnd inverter
Xtg0n a0 s_b x vgnd nmos w=0.65
Xtg0p a0 s x vpwr pmos w=1.0
Xtg1n a1 s x vgnd nmos w=0.65
Xtg1p a1 s_b x vpwr pmos w=1.0
Xoutput x y vpwr vgnd inverter
Xload1 y out1 vpwr vgnd inverter
Xload2 y out2 vpwr vgnd inverter
Xload3 y out3 vpwr vgnd inverter
Xload4 y out4 vpwr vgnd inverter
.ends

* Stimuli are scaled by v(vpwr), so the corner's supply is set once with alter.
Vpwr vpwr 0 1.8
Vstep step 0 pulse(0 1 1n 50p 50p 2n 6n)
Bramp ramp 0 V = v(vpwr) * v(step)
Bhigh high 0 V = v(vpwr)

* data pins from a pesto_inv_1 sized driver, so the data pin falls first
Xdrive_a0_other0_ideal ramp pin_a0_other0_ideal vpwr 0 inverter
Xdrive_a0_other1_ideal ramp pin_a0_other1_ideal vpwr 0 inverter
Xdrive_a1_other0_ideal ramp pin_a1_other0_ideal vpwr 0 inverter
Xdrive_a1_other1_ideal ramp pin_a1_other1_ideal vpwr 0 inverter
Xdrive_a0_other0_driven ramp pin_a0_other0_driven vpwr 0 inverter
Xdrive_a0_other1_driven ramp pin_a0_other1_driven vpwr 0 inverter
Xdrive_a1_other0_driven ramp pin_a1_other0_driven vpwr 0 inverter
Xdrive_a1_other1_driven ramp pin_a1_other1_driven vpwr 0 inverter

* held pins tied to the rails
Xmux_a0_other0_ideal pin_a0_other0_ideal 0 0 y_a0_other0_ideal vpwr 0 mux2i
Xmux_a0_other1_ideal pin_a0_other1_ideal high 0 y_a0_other1_ideal vpwr 0 mux2i
Xmux_a1_other0_ideal 0 pin_a1_other0_ideal high y_a1_other0_ideal vpwr 0 mux2i
Xmux_a1_other1_ideal high pin_a1_other1_ideal high y_a1_other1_ideal vpwr 0 mux2i

* held pins each driven by their own pesto_inv_1 sized inverter
Xselect_a0_other0 high select_a0_other0 vpwr 0 inverter
Xselect_a0_other1 high select_a0_other1 vpwr 0 inverter
Xselect_a1_other0 0 select_a1_other0 vpwr 0 inverter
Xselect_a1_other1 0 select_a1_other1 vpwr 0 inverter
Xother_a0_other0 high other_a0_other0 vpwr 0 inverter
Xother_a0_other1 0 other_a0_other1 vpwr 0 inverter
Xother_a1_other0 high other_a1_other0 vpwr 0 inverter
Xother_a1_other1 0 other_a1_other1 vpwr 0 inverter
Xmux_a0_other0_driven pin_a0_other0_driven other_a0_other0 select_a0_other0 y_a0_other0_driven vpwr 0 mux2i
Xmux_a0_other1_driven pin_a0_other1_driven other_a0_other1 select_a0_other1 y_a0_other1_driven vpwr 0 mux2i
Xmux_a1_other0_driven other_a1_other0 pin_a1_other0_driven select_a1_other0 y_a1_other0_driven vpwr 0 mux2i
Xmux_a1_other1_driven other_a1_other1 pin_a1_other1_driven select_a1_other1 y_a1_other1_driven vpwr 0 mux2i

.control
* ngspice runs BSIM4 on two OpenMP threads unless told otherwise before the first analysis.
set num_threads = 1

if $?supply = 0
  set supply = 1.8
end
if $?temperature = 0
  set temperature = 25
end
alter vpwr dc = $supply
option temp = $temperature
tran 1p 6n

let half = $supply / 2
let results = vector(8)
let index = 0
echo supply_v = $supply
echo temperature_c = $temperature

foreach name a0_other0_ideal a0_other1_ideal a1_other0_ideal a1_other1_ideal a0_other0_driven a0_other1_driven a1_other0_driven a1_other1_driven
  meas tran rise_delay trig v(pin_$name) val=$&half fall=1 targ v(y_$name) val=$&half rise=1
  meas tran fall_delay trig v(pin_$name) val=$&half rise=1 targ v(y_$name) val=$&half fall=1
  let tplh_ps = floor(rise_delay * 1e13 + 0.5) / 10
  let tphl_ps = floor(fall_delay * 1e13 + 0.5) / 10
  let imbalance = 100 * abs(rise_delay - fall_delay) / max(rise_delay, fall_delay)
  let imbalance_pct = floor(imbalance * 100 + 0.5) / 100
  echo tplh_ps_$name = $&tplh_ps
  echo tphl_ps_$name = $&tphl_ps
  echo imbalance_pct_$name = $&imbalance_pct
  let results[index] = imbalance
  let index = index + 1
end

* largest over both data inputs and both states of the other input
let largest_ideal = floor(vecmax(results[0,3]) * 100 + 0.5) / 100
let spread_ideal = floor((vecmax(results[0,3]) - vecmin(results[0,3])) * 100 + 0.5) / 100
let largest_driven = floor(vecmax(results[4,7]) * 100 + 0.5) / 100
let spread_driven = floor((vecmax(results[4,7]) - vecmin(results[4,7])) * 100 + 0.5) / 100
echo mux2i_imbalance_pct_ideal = $&largest_ideal
echo imbalance_spread_pct_ideal = $&spread_ideal
echo mux2i_imbalance_pct_driven = $&largest_driven
echo imbalance_spread_pct_driven = $&spread_driven
quit
.endc

.end
