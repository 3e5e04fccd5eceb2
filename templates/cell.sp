* zapcorn {view} {cell} at {corner}, {vdd} V, {temp} C
{models}
.include "{netlist}"
.temp {temp}
.param vdd={vdd}
xdut {nodes} {cell}
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
{inputs}
{loads}
.option noinit klu method=gear chgtol=1e-16 trtol=0.15 {tolerances}
.end
