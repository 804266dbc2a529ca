* MUX4 merge node against a widened restorer, with the data pin held at 0 by an ideal source
* run: make studies, or benches/studies/run restorer_wide "tt 1.8 25" "ss 1.6 100" "fs 1.6 100"

.include models.spice

* Two pass devices from A0 to X with their gates at VPWR, and the restorer fully on (Y at 0)
.subckt fight x vpwr vgnd wrestorer=0.42
Xpass1 vgnd vpwr mid vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpass2 mid vpwr x vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xrestorer x vgnd vpwr vpwr sky130_fd_pr__pfet_01v8 w={wrestorer} l=0.5
.ends

Vpwr vpwr 0 1.8
X1 x1 vpwr 0 fight wrestorer=0.42
X8 x8 vpwr 0 fight wrestorer=3.36
X10 x10 vpwr 0 fight wrestorer=4.2

* the output inverter's threshold, as drawn in pesto_mux4i_1
Xthresholdn vm vm 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xthresholdp vm vm vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25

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
op

let threshold_mv = floor(v(vm) * 1000 + 0.5)
let x_drawn_mv = floor(v(x1) * 1000 + 0.5)
let x_eight_times_mv = floor(v(x8) * 1000 + 0.5)
let x_ten_times_mv = floor(v(x10) * 1000 + 0.5)
echo supply_v = $supply
echo temperature_c = $temperature
echo inverter_threshold_mv = $&threshold_mv
echo x_drawn_mv = $&x_drawn_mv
echo x_eight_times_mv = $&x_eight_times_mv
echo x_ten_times_mv = $&x_ten_times_mv
.endc
.end
