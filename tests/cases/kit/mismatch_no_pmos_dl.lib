* Cut copy made for tests/test_kit.py: a mismatch parameter file without sg13g2_lv_pmos_dl_mm.
* Only a comment names it:
* .param sg13g2_lv_pmos_dl_mm = 2e-9

.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
