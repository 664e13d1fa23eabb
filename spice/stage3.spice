.subckt stage3 inp inn rp rn vrefp vrefn vcm vthp vthn ps psb pse pseb psx pa pab pax ibias b1 b0 vdd vss
xmdac inp inn rp rn rp rn vrefp vrefn vcm ps psb pse pseb psx pa pab pax dap dapb dan danb dbp dbpb dbn dbnb ibias vdd vss mdac3

* SUB-ADC
* hi at +Vref/4, lo at -Vref/4 with the threshold pair crossed
xhi inp inn vthp vthn pseb hi hib vdd vss comparator
xlo inp inn vthn vthp pseb lo lob vdd vss comparator
xlogic hi lo pa dap dapb dan danb dbp dbpb dbn dbnb b1 b0 vdd vss stagelogic
.ends stage3
