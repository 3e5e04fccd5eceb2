* zapcorn equivalence bench of {form} at {temp} C, seed {seed}
{models}
.include "{cells}"
.option seed={seed}
.temp {temp}
vhi hi 0 {vdd}
{lanes}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.end
