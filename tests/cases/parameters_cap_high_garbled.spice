* mim density without its corner term
.param sw_cap_mim_ca = 2.23e-15
.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08}
