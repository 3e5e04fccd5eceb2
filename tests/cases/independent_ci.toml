# the cases of independent.toml whose view and cell are in the [sample] of cells.toml, with the
# same figures, for the libraries of run ci, which hold only the sample

# output edges

[[output_point]]
name = "case 1 at 1.5 ns"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 1.5
load = 0.0005
edges = ["fall"]

[[output_point]]
name = "case 1 at 1.0993 ns"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 1.0993
load = 0.00064
edges = ["fall"]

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

[[output_point]]
name = "plain nor4b_4 C"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "C"
output = "Y"
states = ["A=0,B=0,D_N=1"]
slew = 0.2
load = 0.004
edges = ["rise", "fall"]

[[output_point]]
name = "extracted nor4b_4 D_N"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "D_N"
output = "Y"
states = ["A=0,B=0,C=0"]
slew = 0.35
load = 0.012
edges = ["rise", "fall"]

# Y rising from A or B charges the inner nodes of the series pfet stack, and at light loads its
# delay depends on where the transient starts. On the extracted cell, A falling at 0.01518 ns and
# 0.6268 fF took 197.24 ps from the DC point and 179.02 ps after a preconditioning edge.

[[output_point]]
name = "plain nor4b_4 A from the DC point at 0.01518 ns"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 0.01518
load = 0.0006268
edges = ["fall"]

[[output_point]]
name = "plain nor4b_4 A from the DC point at 0.05746 ns"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 0.05746
load = 0.000735
edges = ["fall"]

[[output_point]]
name = "plain nor4b_4 A from the DC point at 1.217 ns"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 1.217
load = 0.0006268
edges = ["fall"]

[[output_point]]
name = "plain nor4b_4 B from the DC point at 0.01518 ns"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "B"
output = "Y"
states = ["A=0,C=0,D_N=1"]
slew = 0.01518
load = 0.0006268
edges = ["fall"]

[[output_point]]
name = "plain nor4b_4 B from the DC point at 0.05746 ns"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "B"
output = "Y"
states = ["A=0,C=0,D_N=1"]
slew = 0.05746
load = 0.000735
edges = ["fall"]

[[output_point]]
name = "plain nor4b_4 B from the DC point at 1.217 ns"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "B"
output = "Y"
states = ["A=0,C=0,D_N=1"]
slew = 1.217
load = 0.0006268
edges = ["fall"]

[[output_point]]
name = "extracted nor4b_4 A from the DC point at 0.01518 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 0.01518
load = 0.0006268
edges = ["fall"]

[[output_point]]
name = "extracted nor4b_4 A from the DC point at 0.05746 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 0.05746
load = 0.000735
edges = ["fall"]

[[output_point]]
name = "extracted nor4b_4 A from the DC point at 1.217 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 1.217
load = 0.0006268
edges = ["fall"]

[[output_point]]
name = "extracted nor4b_4 A from the DC point at 1.0993 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
states = ["B=0,C=0,D_N=1"]
slew = 1.0993
load = 0.00064
edges = ["fall"]

[[output_point]]
name = "extracted nor4b_4 B from the DC point at 0.01518 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "B"
output = "Y"
states = ["A=0,C=0,D_N=1"]
slew = 0.01518
load = 0.0006268
edges = ["fall"]

[[output_point]]
name = "extracted nor4b_4 B from the DC point at 0.05746 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "B"
output = "Y"
states = ["A=0,C=0,D_N=1"]
slew = 0.05746
load = 0.000735
edges = ["fall"]

[[output_point]]
name = "extracted nor4b_4 B from the DC point at 1.217 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "B"
output = "Y"
states = ["A=0,C=0,D_N=1"]
slew = 1.217
load = 0.0006268
edges = ["fall"]

[[output_point]]
name = "extracted mux2i_2 S"
view = "extracted"
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "S"
output = "Y"
states = ["A0=1,A1=0"]
other_states = ["A0=0,A1=1"]
slew = 0.45
load = 0.02
edges = ["rise", "fall"]

# hidden power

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

[[hidden_point]]
name = "extracted nor4b_4 B hidden"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "B"
output = "Y"
state = "A=1,C=1,D_N=0"
when = "A&C&!D_N"
slew = 0.836
edges = ["rise", "fall"]

[[hidden_point]]
name = "plain nor4b_4 D_N hidden"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "D_N"
output = "Y"
state = "A=1,B=0,C=0"
when = "A&!B&!C"
slew = 0.282311
edges = ["rise", "fall"]

[[hidden_point]]
name = "extracted nor4b_4 D_N hidden"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "D_N"
output = "Y"
state = "A=1,B=0,C=0"
when = "A&!B&!C"
slew = 0.282311
edges = ["rise", "fall"]

[[hidden_point]]
name = "extracted mux2i_2 S hidden"
view = "extracted"
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "S"
output = "Y"
state = "A0=1,A1=1"
when = "A0&A1"
slew = 0.6
edges = ["rise", "fall"]

# pin capacitance against the admittance

[[capacitance]]
name = "plain nor4b_4 A switching"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
state = "B=0,C=0,D_N=1"
kind = "switching"

[[capacitance]]
name = "plain nor4b_4 A held"
view = "plain"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
state = "B=1,C=0,D_N=1"
kind = "held"

[[capacitance]]
name = "extracted nor4b_4 A switching"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
state = "B=0,C=0,D_N=1"
kind = "switching"

[[capacitance]]
name = "extracted nor4b_4 A held"
view = "extracted"
cell = "sky130_fd_sc_hd__nor4b_4"
pin = "A"
output = "Y"
state = "B=1,C=0,D_N=1"
kind = "held"

[[capacitance]]
name = "extracted mux2i_2 S switching"
view = "extracted"
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "S"
output = "Y"
state = "A0=1,A1=0"
kind = "switching"

[[capacitance]]
name = "extracted mux2i_2 S held"
view = "extracted"
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "S"
output = "Y"
state = "A0=0,A1=0"
kind = "held"
