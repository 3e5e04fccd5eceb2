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

# S of mux2i_2 and every input of xnor3_1 have sensitizing states of both senses; the written
# internal_power group of such a pin averages both, so other_states are simulated on the opposite
# input edge for the output energy

[[output_point]]
name = "plain mux2i_2 S"
view = "plain"
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "S"
output = "Y"
states = ["A0=0,A1=1"]
other_states = ["A0=1,A1=0"]
slew = 0.6
load = 0.002
edges = ["rise", "fall"]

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

# at this unseen point of run probe2, A0 rising with A1=1,S=0 moved Y across 50 % 4.03 ps before A0
# (-4.032066e-3 ns in build/reports/probe2/points.csv), while A1=0,S=0 gave +53.86 ps, so the written
# cell_fall, which holds the slower state, is positive there; no delay entry of probe2 is negative
[[output_point]]
name = "plain mux2i_2 A0 early output"
view = "plain"
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "A0"
output = "Y"
states = ["A1=0,S=0", "A1=1,S=0"]
slew = 1.21737
load = 0.000625526
edges = ["rise"]

# X follows A, B or C when the other two inputs differ

[[output_point]]
name = "plain xnor3_1 A positive"
view = "plain"
cell = "sky130_fd_sc_hd__xnor3_1"
pin = "A"
output = "X"
states = ["B=0,C=1", "B=1,C=0"]
other_states = ["B=0,C=0", "B=1,C=1"]
slew = 0.6
load = 0.002
edges = ["rise", "fall"]

[[output_point]]
name = "plain xnor3_1 C negative"
view = "plain"
cell = "sky130_fd_sc_hd__xnor3_1"
pin = "C"
output = "X"
states = ["A=0,B=0", "A=1,B=1"]
other_states = ["A=0,B=1", "A=1,B=0"]
slew = 0.45
load = 0.02
edges = ["rise", "fall"]

[[output_point]]
name = "extracted xnor3_1 B positive"
view = "extracted"
cell = "sky130_fd_sc_hd__xnor3_1"
pin = "B"
output = "X"
states = ["A=0,C=1", "A=1,C=0"]
other_states = ["A=0,C=0", "A=1,C=1"]
slew = 0.45
load = 0.02
edges = ["rise", "fall"]

[[output_point]]
name = "extracted xnor3_1 A negative"
view = "extracted"
cell = "sky130_fd_sc_hd__xnor3_1"
pin = "A"
output = "X"
states = ["B=0,C=0", "B=1,C=1"]
other_states = ["B=0,C=1", "B=1,C=0"]
slew = 0.6
load = 0.002
edges = ["rise", "fall"]

# SUM of fa_1 toggles on every input change, and COUT toggles with it where the other two inputs
# differ, so these decks load the other output and share a two-output edge between both groups

[[output_point]]
name = "plain fa_1 A to SUM"
view = "plain"
cell = "sky130_fd_sc_hd__fa_1"
pin = "A"
output = "SUM"
states = ["B=0,CIN=1", "B=1,CIN=0"]
other_states = ["B=0,CIN=0", "B=1,CIN=1"]
slew = 0.2
load = 0.006
edges = ["rise", "fall"]

[[output_point]]
name = "extracted fa_1 CIN to COUT"
view = "extracted"
cell = "sky130_fd_sc_hd__fa_1"
pin = "CIN"
output = "COUT"
states = ["A=0,B=1", "A=1,B=0"]
slew = 0.45
load = 0.012
edges = ["rise", "fall"]

# Z of ebufn_2 is three-state, and its load index is the total load on the net including Z's own
# written capacitance, so each deck places the index less that capacitance. The plain grid point at
# the smallest kit index (3.2537 fF) leaves a 0.5 fF capacitor, where Z counted twice would move the
# delay most. Run eb2 writes the extracted Z at 4.286 fF, above the two smallest kit indices, so the
# extracted grid point is the third (5.9072 fF). The point at 0.2 ns and 5 fF lies between two slews
# and two loads of the kit's grid, so the written figures are interpolated in both axes.

[[output_point]]
name = "plain ebufn_2 A grid"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "A"
output = "Z"
states = ["TE_B=0"]
slew = 0.122474
load = 0.0032537
edges = ["rise", "fall"]

[[output_point]]
name = "plain ebufn_2 A unseen"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "A"
output = "Z"
states = ["TE_B=0"]
slew = 0.2
load = 0.005
edges = ["rise", "fall"]

[[output_point]]
name = "extracted ebufn_2 A grid"
view = "extracted"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "A"
output = "Z"
states = ["TE_B=0"]
slew = 0.122474
load = 0.0059072
edges = ["rise", "fall"]

[[output_point]]
name = "extracted ebufn_2 A unseen"
view = "extracted"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "A"
output = "Z"
states = ["TE_B=0"]
slew = 0.2
load = 0.005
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

[[hidden_point]]
name = "plain mux2i_2 A0 hidden"
view = "plain"
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "A0"
output = "Y"
state = "A1=0,S=1"
when = "!A1&S"
slew = 0.3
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

# Z of ebufn_2 is undriven while TE_B is high, so these windows close on the supply current alone
# and Z carries its smallest load index less its written capacitance. A TE_B deck starts with TE_B
# high and falls first, so Z is driven to the level of A before the measured edge.

[[hidden_point]]
name = "plain ebufn_2 A hidden"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "A"
output = "Z"
state = "TE_B=1"
when = "TE_B"
slew = 0.282311
edges = ["rise", "fall"]

[[hidden_point]]
name = "extracted ebufn_2 A hidden"
view = "extracted"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "A"
output = "Z"
state = "TE_B=1"
when = "TE_B"
slew = 0.0531329
edges = ["rise", "fall"]

[[hidden_point]]
name = "plain ebufn_2 TE_B hidden, A high"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=1"
when = "A"
slew = 0.122474
edges = ["rise", "fall"]

[[hidden_point]]
name = "plain ebufn_2 TE_B hidden, A low"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=0"
when = "!A"
slew = 0.282311
edges = ["rise", "fall"]

[[hidden_point]]
name = "extracted ebufn_2 TE_B hidden, A high"
view = "extracted"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=1"
when = "A"
slew = 0.282311
edges = ["rise", "fall"]

[[hidden_point]]
name = "extracted ebufn_2 TE_B hidden, A low"
view = "extracted"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=0"
when = "!A"
slew = 0.122474
edges = ["rise", "fall"]

# every input change of xnor3_1 switches X and every input change of fa_1 switches SUM, so neither
# has a hidden-power state or a held state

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

[[capacitance]]
name = "plain mux2i_2 S switching"
view = "plain"
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "S"
output = "Y"
state = "A0=1,A1=0"
kind = "switching"

[[capacitance]]
name = "plain mux2i_2 S held"
view = "plain"
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "S"
output = "Y"
state = "A0=0,A1=0"
kind = "held"

[[capacitance]]
name = "plain xnor3_1 A switching"
view = "plain"
cell = "sky130_fd_sc_hd__xnor3_1"
pin = "A"
output = "X"
state = "B=0,C=0"
kind = "switching"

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

[[capacitance]]
name = "extracted xnor3_1 A switching"
view = "extracted"
cell = "sky130_fd_sc_hd__xnor3_1"
pin = "A"
output = "X"
state = "B=0,C=0"
kind = "switching"

[[capacitance]]
name = "plain fa_1 A switching"
view = "plain"
cell = "sky130_fd_sc_hd__fa_1"
pin = "A"
output = "SUM"
state = "B=0,CIN=1"
kind = "switching"

[[capacitance]]
name = "extracted fa_1 CIN switching"
view = "extracted"
cell = "sky130_fd_sc_hd__fa_1"
pin = "CIN"
output = "COUT"
state = "A=0,B=1"
kind = "switching"

# Z of ebufn_2 swept with TE_B high, where its driver is off. The written capacitance is a mean over
# both levels of A, and so is the deck figure.

[[capacitance]]
name = "plain ebufn_2 Z driver off"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "Z"
states = ["A=0,TE_B=1", "A=1,TE_B=1"]
kind = "driver_off"

[[capacitance]]
name = "extracted ebufn_2 Z driver off"
view = "extracted"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "Z"
states = ["A=0,TE_B=1", "A=1,TE_B=1"]
kind = "driver_off"

# disable delay

# TE_B rising turns the driver of Z off. Each deck holds Z at the rail opposite to A through a 1 S pull
# and times the pull's current down to a tenth of its value at the start of the edge. A low releases a
# low Z (cell_rise) and A high a high Z (cell_fall). The load is the total on the net, as for A to Z.
# The plain cell_fall at 1.5 ns and 5.9 fF must stay a case, because the disable delay that timed Z
# leaving its level against a 10 kOhm pull gave -782 ps there, where the kit writes -60.9 ps.

[[disable_point]]
name = "plain ebufn_2 disable, A low, 1.5 ns"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=0"
slew = 1.5
load = 0.0059071700

[[disable_point]]
name = "plain ebufn_2 disable, A high, 1.5 ns"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=1"
slew = 1.5
load = 0.0059071700

[[disable_point]]
name = "plain ebufn_2 disable, A low, 0.122474 ns"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=0"
slew = 0.122474
load = 0.128191

[[disable_point]]
name = "plain ebufn_2 disable, A high, 0.122474 ns"
view = "plain"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=1"
slew = 0.122474
load = 0.128191

[[disable_point]]
name = "extracted ebufn_2 disable, A low, 1.5 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=0"
slew = 1.5
load = 0.0059071700

[[disable_point]]
name = "extracted ebufn_2 disable, A high, 1.5 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=1"
slew = 1.5
load = 0.0059071700

[[disable_point]]
name = "extracted ebufn_2 disable, A low, 0.122474 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=0"
slew = 0.122474
load = 0.128191

[[disable_point]]
name = "extracted ebufn_2 disable, A high, 0.122474 ns"
view = "extracted"
cell = "sky130_fd_sc_hd__ebufn_2"
pin = "TE_B"
output = "Z"
state = "A=1"
slew = 0.122474
load = 0.128191
