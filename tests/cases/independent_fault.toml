# the smallest case file that the independent check takes: case 2, one hidden-power point and one
# capacitance point, all of the CI sample; read by the [[fault]] entry tail_as_leakage of
# signoff/extracted.toml against the libraries of the CI run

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
name = "plain nor4b_4 A hidden"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
state = "B=0,C=0,D_N=0"
when = "!B&!C&!D_N"
slew = 0.3
edges = ["rise", "fall"]

[[capacitance]]
name = "plain nor4b_4 A held"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
state = "B=1,C=0,D_N=1"
kind = "held"
