* nfet_01v8 with a threshold shift of another form
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
+ delvto = {swx_vth*1.1}
.model nshort_model.1 nmos
+ level = 54 toxe = 4.148E-9 cgso = {2.449068E-10/sw_func_tox_lv_ratio}
.ends sky130_fd_pr__nfet_01v8
