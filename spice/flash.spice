.subckt flash inp inn vr2 vr4 vr6 clk b1 b0 vdd vss

* COMPARATORS
* vr6 - vr2 is Vref/2, so the threshold pair sets +Vref/2 and, crossed, -Vref/2
xhigh inp inn vr6 vr2 clk high highb vdd vss comparator
xmiddle inp inn vr4 vr4 clk middle middleb vdd vss comparator
xlow inp inn vr2 vr6 clk low lowb vdd vss comparator

* THERMOMETER TO BINARY
* The buffer gives b1 the same one-gate delay as b0.
xbit1 middle vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbit0 low middle high vss vss vdd vdd b0 sky130_fd_sc_hd__xor3_1

.ends
