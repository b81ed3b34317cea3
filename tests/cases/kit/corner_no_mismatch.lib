* Cut copy made for tests/test_kit.py: a corner library with mos_tt and mos_ss sections but no mos_tt_mismatch section.
* The mos_tt_mismatch name appears only in this comment and in a call below, never as a section of its own.

.LIB mos_tt
.param sg13g2_lv_nmos_vfbo = 1.0
.param sg13g2_lv_pmos_vfbo = 1.0
.include made_up_models.lib
.ENDL mos_tt

.LIB mos_ss
.param sg13g2_lv_nmos_vfbo = 1.02
.param sg13g2_lv_pmos_vfbo = 1.02
.include made_up_models.lib
.ENDL mos_ss

* A call of the missing section does not open it
.lib cornerMOSlv.lib mos_tt_mismatch
