* mux2i_2 A1 toggling when !A0&!S: the first cycle from the DC point against the next one
* run from the project root after a run that extracted mux2i_2:
*   sed "s|PDK_ROOT|$PDK_ROOT|; s|ROOT|$PWD|" tests/cases/floating_node.sp > /tmp/floating_node.sp
*   ngspice -b /tmp/floating_node.sp
* with S low the nfets that S gates leave a_193_47 with no path to a rail, so the first A1 rise
* charges it from Y and later cycles find it charged; energy of a span is -1.8 V times the charge
* of vvpwr and vvpb together
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "ROOT/build/extracted/sky130_fd_sc_hd__mux2i_2.spice"
.temp 25
xdut a0 a1 s vgnd vnb vpb vpwr y sky130_fd_sc_hd__mux2i_2
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
va0 a0 0 0
vs s 0 0
* ramps of 16.7 ps (10 ps from 20 % to 80 %), 10 ns apart
va1 a1 0 pwl(0 0 1n 0 1.0167n 1.8 11n 1.8 11.0167n 0 21n 0 21.0167n 1.8 31n 1.8 31.0167n 0)
cload_y y 0 0.5f
.option klu method=gear reltol=1e-4 abstol=1e-15
.tran 1p 41n 0 20p
.meas tran first_rise_vpwr integ i(vvpwr) from=0.9n to=10.9n
.meas tran first_rise_vpb integ i(vvpb) from=0.9n to=10.9n
.meas tran first_fall_vpwr integ i(vvpwr) from=10.9n to=20.9n
.meas tran first_fall_vpb integ i(vvpb) from=10.9n to=20.9n
.meas tran second_rise_vpwr integ i(vvpwr) from=20.9n to=30.9n
.meas tran second_rise_vpb integ i(vvpb) from=20.9n to=30.9n
.meas tran second_fall_vpwr integ i(vvpwr) from=30.9n to=40.9n
.meas tran second_fall_vpb integ i(vvpb) from=30.9n to=40.9n
.meas tran first_cycle_fj param='-1.8e15*(first_rise_vpwr+first_rise_vpb+first_fall_vpwr+first_fall_vpb)'
.meas tran second_cycle_fj param='-1.8e15*(second_rise_vpwr+second_rise_vpb+second_fall_vpwr+second_fall_vpb)'
.end
