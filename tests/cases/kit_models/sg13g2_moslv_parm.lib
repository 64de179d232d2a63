* model cards in the kit's layout, with round numbers, for the flicker parameter reader
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ toxo          =  '2.0e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  4.0
+ nfalw         =  8.0e+25                     nfblw         =  1.0e+09
+ nfclw         = -5e-08                       efo           =  1.0                         lintnoi       = -4.0e-08
+ alpnoi        =  2.0

.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ toxo          =  '9.9e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  3.9
+ nfalw         =  1.0                         nfblw         =  1.0
+ nfclw         =  1.0                         lintnoi       =  0.0

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '2.5e-09*sg13g2_lv_pmos_toxo'                                           epsroxo       =  4.0
+ nfalw         =  2.0e+26                     nfblw         =  5.0e+08
+ nfclw         =  5.0e-07                     lintnoi       =  1.0e-08
