* pesto_mux4i_1 restorer: weak-1 plateau, restored level, trip point and write 0 from nand4_1
.param vdd = 1.8

Vpwr vpwr 0 {vdd}
Vlow low 0 0

* Every instance selects A0 (S1 = S0 = 0), with A1 to A3 low so the off pass devices leak the most.

* plateau, Y held high so the restorer stays off
Vrise_plateau a0_plateau 0 pwl(0 0 1n 0 1.05n {vdd})
Vhold y_plateau 0 {vdd}
Xplateau a0_plateau low low low low low 0 0 vpwr vpwr y_plateau pesto_mux4i_1

* restored 1, restorer free
Vrise_final a0_final 0 pwl(0 0 1n 0 1.05n {vdd})
Xfinal a0_final low low low low low 0 0 vpwr vpwr y_final pesto_mux4i_1
Xfinal_load1 y_final 0 0 vpwr vpwr final_out1 pesto_inv_1
Xfinal_load2 y_final 0 0 vpwr vpwr final_out2 pesto_inv_1
Xfinal_load3 y_final 0 0 vpwr vpwr final_out3 pesto_inv_1
Xfinal_load4 y_final 0 0 vpwr vpwr final_out4 pesto_inv_1

* Trip point, A0 ramped from 0 V to the supply over 10 us. Near its threshold the output
* inverter carries only a few uA into Y's load, so a 100 ns ramp read the trip 65 mV high at ss.
Vramp a0_trip 0 pwl(0 0 1n 0 10001n {vdd})
Xtrip a0_trip low low low low low 0 0 vpwr vpwr y_trip pesto_mux4i_1
Xtrip_load1 y_trip 0 0 vpwr vpwr trip_out1 pesto_inv_1
Xtrip_load2 y_trip 0 0 vpwr vpwr trip_out2 pesto_inv_1
Xtrip_load3 y_trip 0 0 vpwr vpwr trip_out3 pesto_inv_1
Xtrip_load4 y_trip 0 0 vpwr vpwr trip_out4 pesto_inv_1

* write 0, A0 pulled low by nand4_1 through a 20 fF net once D rises
Vdriver d_write 0 pwl(0 0 5n 0 5.05n {vdd})
Xdriver vpwr vpwr vpwr d_write 0 0 vpwr vpwr a0_write sky130_fd_sc_hd__nand4_1
Cnet a0_write 0 20f
Xwrite a0_write low low low low low 0 0 vpwr vpwr y_write pesto_mux4i_1
Xwrite_load1 y_write 0 0 vpwr vpwr write_out1 pesto_inv_1
Xwrite_load2 y_write 0 0 vpwr vpwr write_out2 pesto_inv_1
Xwrite_load3 y_write 0 0 vpwr vpwr write_out3 pesto_inv_1
Xwrite_load4 y_write 0 0 vpwr vpwr write_out4 pesto_inv_1

.control
* ngspice runs BSIM4 on two OpenMP threads unless told otherwise before the first analysis.
set num_threads = 1

* plateau, restored level and write 0
tran 2p 25n
meas tran supply find v(vpwr) at=1n
let half = supply / 2
echo supply_v = $&supply

* Plateau 1 ns after the edge. X never settles, because the pass device goes subthreshold
* and keeps charging X by about 100 mV a decade of time (x_creep_mv is the next 9 ns). We read
* it at 1 ns because a level that X reaches later comes too late for the slice's delay budget.
meas tran plateau find v(xplateau.x) at=2n
meas tran later find v(xplateau.x) at=11n
let x_plateau_mv = plateau * 1000
let x_creep_mv = (later - plateau) * 1000
echo x_plateau_mv = $&x_plateau_mv
echo x_creep_mv = $&x_creep_mv

meas tran restored find v(xfinal.x) at=25n
let x_final_pct = restored / supply * 100
echo x_final_pct = $&x_final_pct

* A Y that never rises fails this measure, and the lines after it void the run.
meas tran write0 trig v(d_write) val=$&half rise=1 targ v(y_write) val=$&half rise=1
let write0_ps = write0 * 1e12
echo write0_ps = $&write0_ps

* Vectors stay with their analysis, so the second one gets these as variables.
set half_supply = "$&half"
set plateau_mv = "$&x_plateau_mv"

* Trip, the A0 level at which Y falls through half the supply. The restorer is off while Y is
* high and turns on only as Y falls, lifting X above A0 through the pass devices, and Y snaps
* once that loop's gain reaches one. So the trip lies below the output inverter's own threshold,
* though only by a few mV on the schematic at tt and ss and about 10 mV at fs, because the pass
* devices hold X close to A0. The weak 1 has to clear the trip.
tran 1n 10002n
meas tran trip find v(a0_trip) when v(y_trip)=$half_supply fall=1
let trip_mv = trip * 1000
let margin_mv = $plateau_mv - trip_mv
echo trip_mv = $&trip_mv
echo margin_mv = $&margin_mv
.endc

.end
