** stage 1 as xschem writes it, a test input
.subckt clugain_stage1 inp inn outp outn sw[2] sw[1] sw[0] vbp vbn vdd vss
*.PININFO inp:I inn:I outp:O outn:O sw[2:0]:I vbp:I vbn:I vdd:B vss:B
XRL2 vdd outn vss rsil w=1e-6 l=360e-6 m=1 b=0
XMB2 outn vbp vdd vdd sg13_lv_pmos w=240u l=1u ng=24 m=1 as=48.6p ad=45.6p ps=269.72u pd=249.12u
XMB1 outp vbp vdd vdd sg13_lv_pmos w=240u l=1u ng=24 m=1 as=48.6p ad=45.6p ps=269.72u pd=249.12u
XRL1 vdd outp vss rsil w=1e-6 l=360e-6 m=1 b=0
XM1 outn inp sp vss sg13_lv_nmos w=200u l=0.5u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u
XM2 outp inn sn vss sg13_lv_nmos w=200u l=0.5u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u
XRS0 sp sn vss rsil w=1e-6 l=465e-6 m=1 b=0
XRS1P sp d1p vss rsil w=1e-6 l=127.3e-6 m=1 b=0
XMS1 d1p sw[0] d1n vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRS1N d1n sn vss rsil w=1e-6 l=127.3e-6 m=1 b=0
XRS2P sp d2p vss rsil w=1e-6 l=35.9e-6 m=1 b=0
XMS2 d2p sw[1] d2n vss sg13_lv_nmos w=80u l=0.13u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XRS2N d2n sn vss rsil w=1e-6 l=35.9e-6 m=1 b=0
XMS3 sp sw[2] sn vss sg13_lv_nmos w=400u l=0.13u ng=40 m=1 as=79p ad=76p ps=435.8u pd=415.2u
XMT1 sp vbn vss vss sg13_lv_nmos w=720u l=3u ng=80 m=1 as=139.5p ad=136.8p ps=769u pd=750.4u
XMT2 sn vbn vss vss sg13_lv_nmos w=720u l=3u ng=80 m=1 as=139.5p ad=136.8p ps=769u pd=750.4u
.ends
