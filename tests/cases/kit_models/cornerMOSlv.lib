* corner library in the kit's layout, with round numbers, for the flicker parameter reader
.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_toxo   = 1.0000
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.0400
  .param sg13g2_lv_pmos_toxo   = 1.0400
.ENDL mos_ss

.LIB mos_sf
  .param sg13g2_lv_pmos_toxo   = 1.0000
.ENDL mos_sf
