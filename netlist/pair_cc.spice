* cross-coupled nfet pair, common centroid
* w and l of every finger are written by sizing/size.tcl

.subckt pair_cc da db ga gb s vss
xa1 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xa2 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xa3 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xa4 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xa5 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xa6 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xa7 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xa8 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xb1 db gb s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xb2 db gb s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xb3 db gb s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xb4 db gb s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xb5 db gb s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xb6 db gb s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xb7 db gb s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xb8 db gb s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35

* row-end dummies, off, outer diffusion on vss
xd1 s vss vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xd2 s vss vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xd3 s vss vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
xd4 s vss vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35
.ends
