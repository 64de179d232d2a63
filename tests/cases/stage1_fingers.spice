* stage 1 in the form the extractor writes it: fingers, segments in series, renumbered names
.subckt clugain_stage1 inp inn outp outn sw[2] sw[1] sw[0] vbp vbn vdd vss
X0 net_1 vdd vss rsil l=180u w=1u
X1 outp net_1 vss rsil l=180u w=1u
X2 vdd net_2 vss rsil l=180u w=1u
X3 net_2 outn vss rsil l=180u w=1u
X4 vdd vbp outp vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=120u l=1u
X5 outp vbp vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=120u l=1u
X6 vdd vbp outn vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=240u l=1u
X7 sp inp outn vss sg13_lv_nmos w=200u l=0.5u
X8 outp inn sn vss sg13_lv_nmos w=100u l=0.5u
X9 sn inn outp vss sg13_lv_nmos w=100u l=0.5u
X10 vss vss vss vss sg13_lv_nmos w=10u l=0.5u
X11 sp vbn vss vss sg13_lv_nmos w=100u l=0.5u
X12 vss vbn sp vss sg13_lv_nmos w=100u l=0.5u
X13 sn vbn vss vss sg13_lv_nmos w=200u l=0.5u
X14 sp net_3 vss rsil l=381u w=1u
X15 net_3 sn vss rsil l=381u w=1u
X16 sp d1p vss rsil l=134u w=1u
X17 d1p sw[0] d1n vss sg13_lv_nmos w=20u l=0.13u
X18 d1n net_4 vss rsil l=67u
+ w=1u
X19 net_4 sn vss rsil l=67u w=1u
X20 d2p sp vss rsil l=37.6u w=1u
X21 d2p sw[1] d2n vss sg13_lv_nmos w=80u l=0.13u
X22 d2n sn vss rsil l=37.6u w=1u
X23 sp sw[2] sn vss sg13_lv_nmos w=200u l=0.13u
X24 sn sw[2] sp vss sg13_lv_nmos w=200u l=0.13u
Cw0 net_3 outp 1f
Cw1 net_1 vss 2f
Rfloat1 net_5 0 1e15
.ends clugain_stage1
