* local variation of the 3.3 V devices, with a threshold sigma that is no number
.param sg13g2_hv_nmos_delvto_mm  = seven
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
