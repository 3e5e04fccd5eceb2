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

[[output_point]]
name = "plain a2bb2o_1 A1_N"
view = "plain"
cell = "sky130_fd_sc_hd__a2bb2o_1"
pin = "A1_N"
output = "X"
states = ["A2_N=0,B1=0,B2=0", "A2_N=0,B1=0,B2=1", "A2_N=0,B1=1,B2=0"]
slew = 0.15
load = 0.006
edges = ["rise", "fall"]

[[output_point]]
name = "extracted a2bb2o_1 B1"
view = "extracted"
cell = "sky130_fd_sc_hd__a2bb2o_1"
pin = "B1"
output = "X"
states = ["A1_N=0,A2_N=1,B2=1", "A1_N=1,A2_N=0,B2=1", "A1_N=1,A2_N=1,B2=1"]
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
name = "plain a2bb2o_1 B2 hidden"
view = "plain"
cell = "sky130_fd_sc_hd__a2bb2o_1"
pin = "B2"
output = "X"
state = "A1_N=1,A2_N=1,B1=0"
when = "A1_N&A2_N&!B1"
slew = 0.1
edges = ["rise", "fall"]

[[hidden_point]]
name = "extracted a2bb2o_1 A1_N hidden"
view = "extracted"
cell = "sky130_fd_sc_hd__a2bb2o_1"
pin = "A1_N"
output = "X"
state = "A2_N=1,B1=1,B2=0"
when = "A2_N&B1&!B2"
slew = 0.6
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
name = "plain a2bb2o_1 B1 switching"
view = "plain"
cell = "sky130_fd_sc_hd__a2bb2o_1"
pin = "B1"
output = "X"
state = "A1_N=1,A2_N=1,B2=1"
kind = "switching"

[[capacitance]]
name = "plain a2bb2o_1 B1 held"
view = "plain"
cell = "sky130_fd_sc_hd__a2bb2o_1"
pin = "B1"
output = "X"
state = "A1_N=1,A2_N=1,B2=0"
kind = "held"

[[capacitance]]
name = "extracted a2bb2o_1 B1 switching"
view = "extracted"
cell = "sky130_fd_sc_hd__a2bb2o_1"
pin = "B1"
output = "X"
state = "A1_N=1,A2_N=1,B2=1"
kind = "switching"

[[capacitance]]
name = "extracted a2bb2o_1 B1 held"
view = "extracted"
cell = "sky130_fd_sc_hd__a2bb2o_1"
pin = "B1"
output = "X"
state = "A1_N=1,A2_N=1,B2=0"
kind = "held"
