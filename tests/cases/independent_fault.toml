# the smallest case file that the independent check takes: case 2, one hidden-power point and one
# capacitance point; read by the [[fault]] entry tail_as_leakage of signoff/extracted.toml

[[output_point]]
name = "case 2"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 0.6128
load = 0.001307
edges = ["rise"]
method = "trap"

[[hidden_point]]
name = "plain a2bb2o_1 B2 hidden"
view = "plain"
cell = "sky130_fd_sc_hd__a2bb2o_1"
pin = "B2"
output = "X"
state = "A1_N=1,A2_N=1,B1=0"
when = "A1_N&A2_N&!B1"
slew = 0.1
edges = ["rise"]

[[capacitance]]
name = "plain a2bb2o_1 B1 held"
view = "plain"
cell = "sky130_fd_sc_hd__a2bb2o_1"
pin = "B1"
output = "X"
state = "A1_N=1,A2_N=1,B2=0"
kind = "held"
