* MUX4 write 0 against the restorer, data pin from an ideal source or from nand4_1
* run: make studies, or benches/studies/run mux4_write0_driver "tt 1.8 25" "ss 1.6 100" "fs 1.6 100" "sf 1.6 100"

.include models.spice

* selected branch, restorer, output inverter and its load
.subckt branch data x y vpwr vgnd wrestorer=0.42 lrestorer=0.15
Xpass1 data vpwr mid vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpass2 mid vpwr x vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xrestorer x y vpwr vpwr sky130_fd_pr__pfet_01v8 w={wrestorer} l={lrestorer}
Xinvn y x vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xinvp y x vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xload1 y out1 vpwr vgnd load
Xload2 y out2 vpwr vgnd load
Xload3 y out3 vpwr vgnd load
Xload4 y out4 vpwr vgnd load
.ends

.subckt load a y vpwr vgnd
Xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

* Stimuli are scaled by v(vpwr), so the corner's supply is set once with alter.
Vpwr vpwr 0 1.8
Vstep step 0 pulse(0 1 1n 50p 50p 100n 200n)
Bdriver driver_d 0 V = v(vpwr) * v(step)

* output inverter threshold
Xthresholdn vm vm 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xthresholdp vm vm vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* saturation currents, to tell the skewed corners apart
Vnfet_drain nfet_drain vpwr 0
Xnfet nfet_drain vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Vpfet_drain pfet_drain 0 0
Xpfet pfet_drain 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* ideal data source
Bideal_w042 data_ideal_w042 0 V = v(vpwr) * (1 - v(step))
Bideal_w084 data_ideal_w084 0 V = v(vpwr) * (1 - v(step))
Xideal_w042 data_ideal_w042 x_ideal_w042 y_ideal_w042 vpwr 0 branch wrestorer=0.42
Xideal_w084 data_ideal_w084 x_ideal_w084 y_ideal_w084 vpwr 0 branch wrestorer=0.84

* nand4_1 through a 20 fF net, D last
Xdriver_w042 vpwr vpwr vpwr driver_d 0 0 vpwr vpwr data_nand4_w042 sky130_fd_sc_hd__nand4_1
Xdriver_w084 vpwr vpwr vpwr driver_d 0 0 vpwr vpwr data_nand4_w084 sky130_fd_sc_hd__nand4_1
Cnet_w042 data_nand4_w042 0 20f
Cnet_w084 data_nand4_w084 0 20f
Xnand4_w042 data_nand4_w042 x_nand4_w042 y_nand4_w042 vpwr 0 branch wrestorer=0.42
Xnand4_w084 data_nand4_w084 x_nand4_w084 y_nand4_w084 vpwr 0 branch wrestorer=0.84

* candidate restorer with a 0.5 um gate, same driver
Xdriver_w042_l050 vpwr vpwr vpwr driver_d 0 0 vpwr vpwr data_nand4_w042_l050 sky130_fd_sc_hd__nand4_1
Xdriver_w084_l050 vpwr vpwr vpwr driver_d 0 0 vpwr vpwr data_nand4_w084_l050 sky130_fd_sc_hd__nand4_1
Cnet_w042_l050 data_nand4_w042_l050 0 20f
Cnet_w084_l050 data_nand4_w084_l050 0 20f
Xnand4_w042_l050 data_nand4_w042_l050 x_nand4_w042_l050 y_nand4_w042_l050 vpwr 0 branch wrestorer=0.42 lrestorer=0.5
Xnand4_w084_l050 data_nand4_w084_l050 x_nand4_w084_l050 y_nand4_w084_l050 vpwr 0 branch wrestorer=0.84 lrestorer=0.5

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
tran 1p 11n

let half = $supply / 2
meas tran threshold find v(vm) at=10n
let threshold_mv = floor(threshold * 1000 + 0.5)
echo supply_v = $supply
echo temperature_c = $temperature
echo inverter_threshold_mv = $&threshold_mv
meas tran nfet_current find i(vnfet_drain) at=10n
meas tran pfet_current find i(vpfet_drain) at=10n
let nfet_current_ua = floor(abs(nfet_current) * 1e6 + 0.5)
let pfet_current_ua = floor(abs(pfet_current) * 1e6 + 0.5)
echo nfet_w065_current_ua = $&nfet_current_ua
echo pfet_w042_current_ua = $&pfet_current_ua

* Y that never crosses is reported as write0 = 0 and gets no delay.
foreach name ideal_w042 ideal_w084 nand4_w042 nand4_w084 nand4_w042_l050 nand4_w084_l050
  meas tran x_final find v(x_$name) at=10n
  meas tran data_final find v(data_$name) at=10n
  meas tran y_final find v(y_$name) at=10n
  let x_final_mv = floor(x_final * 1000 + 0.5)
  let data_final_mv = floor(data_final * 1000 + 0.5)
  echo x_final_mv_$name = $&x_final_mv
  echo data_final_mv_$name = $&data_final_mv
  if y_final > half
    meas tran y_delay trig v(step) val=0.5 rise=1 targ v(y_$name) val=$&half rise=1
    let y_rise_ps = floor(y_delay * 1e12 + 0.5)
    echo write0_$name = 1
    echo y_rise_ps_$name = $&y_rise_ps
  else
    echo write0_$name = 0
  end
end
quit
.endc

.end
