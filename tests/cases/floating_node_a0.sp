* mux2i_2 A1 toggling when A0&!S: each edge from its DC point against cycles 10 ns apart
* run from the project root after a run that extracted mux2i_2:
*   sed "s|PDK_ROOT|$PDK_ROOT|; s|ROOT|$PWD|" tests/cases/floating_node_a0.sp > /tmp/floating_node_a0.sp
*   ngspice -b /tmp/floating_node_a0.sp
* with A0 high and S low, Y is held low and A1 switches no output. Each edge from its DC point is
* run as signoff runs it, in a 2.07 ns transient at signoff's tolerances with the supply current at
* its end taken off as leakage. The cycles are run as in floating_node.sp, with no leakage taken
* off. Energy is -1.8 V times the charge of vvpwr and vvpb together.
*                                   rise      fall      both
*   each edge from its DC point    -2.918     5.519     2.602 fJ
*   first cycle                    -2.825     3.012     0.187 fJ
*   second cycle                   -3.066     3.009    -0.057 fJ
* the fall from its DC point still carries 40.5 nA at 2.07 ns, against 15.1 pA at that DC point.
* node levels in V:
*                                   a_193_47   a_361_297
*   DC point, A1 low                  0.000      0.478
*   DC point, A1 high                 0.000      1.798
*   2.07 ns after the rise from DC    0.000      0.646
*   2.07 ns after the fall from DC   -0.360      0.780
*   end of each cycle's rise span     0.000      0.646
*   end of each cycle's fall span    -0.329      0.475
* every A1 fall pushes a_193_47 down to between -0.373 and -0.378 V, and the next rise returns it
* to 0 V, so a_193_47 starts every fall at 0 V, from the DC point as in the cycles. The pfet node
* a_361_297 is joined to no rail with A1 high, because a_27_47 is high with S low. Leakage holds
* it at 1.798 V at the DC point, while each fall of the cycles starts with it at 0.646 V.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "ROOT/build/extracted/sky130_fd_sc_hd__mux2i_2.spice"
.temp 25
xdut a0 a1 s vgnd vnb vpb vpwr y sky130_fd_sc_hd__mux2i_2
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
va0 a0 0 1.8
vs s 0 0
va1 a1 0 pwl(0 0 1 0)
cload_y y 0 0.5f
.option klu method=gear reltol=1e-4 abstol=1e-15

.control
set noaskquit

* dc points
alter @va1[pwl] = [ 0 0 1 0 ]
op
print v(xdut.a_193_47) v(xdut.a_361_297) i(vvpwr)+i(vvpb)
alter @va1[pwl] = [ 0 1.8 1 1.8 ]
op
print v(xdut.a_193_47) v(xdut.a_361_297) i(vvpwr)+i(vvpb)

* cycles
* ramps of 16.7 ps (10 ps from 20 % to 80 %), 10 ns apart
alter @va1[pwl] = [ 0 0 1n 0 1.0167n 1.8 11n 1.8 11.0167n 0 21n 0 21.0167n 1.8 31n 1.8 31.0167n 0 ]
tran 1p 41n 0 20p
let supply = i(vvpwr) + i(vvpb)
meas tran first_rise integ supply from=0.9n to=10.9n
meas tran first_fall integ supply from=10.9n to=20.9n
meas tran second_rise integ supply from=20.9n to=30.9n
meas tran second_fall integ supply from=30.9n to=40.9n
let first_rise_fj = -1.8e15 * first_rise
let first_fall_fj = -1.8e15 * first_fall
let first_cycle_fj = first_rise_fj + first_fall_fj
let second_rise_fj = -1.8e15 * second_rise
let second_fall_fj = -1.8e15 * second_fall
let second_cycle_fj = second_rise_fj + second_fall_fj
print first_rise_fj first_fall_fj first_cycle_fj second_rise_fj second_fall_fj second_cycle_fj
meas tran first_rise_a_193_47 find v(xdut.a_193_47) at=10.9n
meas tran first_fall_a_193_47 find v(xdut.a_193_47) at=20.9n
meas tran first_fall_a_193_47_min min v(xdut.a_193_47) from=10.9n to=20.9n
meas tran second_rise_a_193_47 find v(xdut.a_193_47) at=30.9n
meas tran second_fall_a_193_47 find v(xdut.a_193_47) at=40.9n
meas tran second_fall_a_193_47_min min v(xdut.a_193_47) from=30.9n to=40.9n
meas tran first_rise_a_361_297 find v(xdut.a_361_297) at=10.9n
meas tran first_fall_a_361_297 find v(xdut.a_361_297) at=20.9n
meas tran second_rise_a_361_297 find v(xdut.a_361_297) at=30.9n
meas tran second_fall_a_361_297 find v(xdut.a_361_297) at=40.9n
destroy all

* edges from their dc points
* ramp at 48.33 ps and the option line of signoff's energy decks
option noinit chgtol=1e-16 trtol=0.15 reltol=1e-3 abstol=1.8e-09
alter @va1[pwl] = [ 0 0 48.3333p 0 65p 1.8 1 1.8 ]
tran 10.1667p 2.07333n 0 101.667p
let supply = i(vvpwr) + i(vvpb)
let last = length(time) - 1
meas tran rise integ supply from=0 to=2.07333n
let rise_end = supply[last]
let rise_fj = -1.8e15 * (rise - rise_end * time[last])
print rise_end rise_fj
set rise_fj = "$&rise_fj"
meas tran rise_a_193_47 find v(xdut.a_193_47) at=2.07333n
meas tran rise_a_361_297 find v(xdut.a_361_297) at=2.07333n
destroy all

alter @va1[pwl] = [ 0 1.8 48.3333p 1.8 65p 0 1 0 ]
tran 10.1667p 2.07333n 0 101.667p
let supply = i(vvpwr) + i(vvpb)
let last = length(time) - 1
meas tran fall integ supply from=0 to=2.07333n
let fall_end = supply[last]
let fall_fj = -1.8e15 * (fall - fall_end * time[last])
let both_fj = $rise_fj + fall_fj
print fall_end fall_fj both_fj
meas tran fall_a_193_47 find v(xdut.a_193_47) at=2.07333n
meas tran fall_a_193_47_min min v(xdut.a_193_47) from=0 to=2.07333n
meas tran fall_a_361_297 find v(xdut.a_361_297) at=2.07333n
.endc
.end
