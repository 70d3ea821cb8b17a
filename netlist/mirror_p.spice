* pfet current mirror, interdigitated, common centroid
* w and l of every finger are written by sizing/size.tcl

.subckt mirror_p ibias out vdd
xa1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3.5
xa2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3.5
xa3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3.5
xa4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3.5
xb1 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3.5
xb2 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3.5
xb3 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3.5
xb4 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3.5

* row-end dummies, gate and both diffusions on vdd
xd1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3.5
xd2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3.5
.ends
