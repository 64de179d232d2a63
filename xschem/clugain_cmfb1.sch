v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain CMFB for stage 1} -640 -520 0 0 0.4 0.4 {}
C {ipin.sym} -640 -240 0 0 {name=p1 lab=outp}
C {ipin.sym} -640 -160 0 0 {name=p2 lab=outn}
C {ipin.sym} 480 -200 0 1 {name=p3 lab=vcm}
C {opin.sym} 780 -200 0 0 {name=p4 lab=vbp}
C {ipin.sym} -640 -70 0 0 {name=p5 lab=vbn}
C {iopin.sym} -640 -400 0 1 {name=p6 lab=vdd}
C {iopin.sym} -640 0 0 1 {name=p7 lab=vss}

N -640 -400 -120 -400 {lab=vdd}
N -120 -400 -100 -400 {lab=vdd}
N -100 -400 100 -400 {lab=vdd}
N 100 -400 120 -400 {lab=vdd}
N 120 -400 200 -400 {lab=vdd}
N 200 -400 660 -400 {lab=vdd}

C {sg13g2_pr/rsil.sym} -440 -240 3 0 {name=RSP w=0.5e-6 l=450.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} -440 -160 3 1 {name=RSN w=0.5e-6 l=450.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -640 -240 -470 -240 {lab=outp}
N -640 -160 -470 -160 {lab=outn}
N -410 -240 -300 -240 {lab=sense}
N -410 -160 -300 -160 {lab=sense}
N -300 -240 -300 -200 {lab=sense}
N -300 -200 -300 -160 {lab=sense}
N -300 -200 -140 -200 {lab=sense}
C {lab_wire.sym} -200 -200 0 0 {name=l1 lab=sense}
T {6.2 kohm, 2.5 times RL of stage 1} -620 -230 0 0 0.2 0.2 {}
T {matches RSP} -620 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -80 -340 0 1 {name=MP1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -340 0 0 {name=MP2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
N -100 -370 -100 -400 {lab=vdd}
N -100 -340 -120 -340 {lab=vdd}
N -120 -340 -120 -400 {lab=vdd}
N 100 -370 100 -400 {lab=vdd}
N 100 -340 120 -340 {lab=vdd}
N 120 -340 120 -400 {lab=vdd}
N -60 -340 -40 -340 {lab=mirror}
N -40 -340 60 -340 {lab=mirror}
N -40 -340 -40 -280 {lab=mirror}
N -100 -280 -40 -280 {lab=mirror}
N -100 -310 -100 -280 {lab=mirror}
N -100 -280 -100 -230 {lab=mirror}
C {lab_wire.sym} 30 -340 0 0 {name=l2 lab=mirror}
T {weak inversion, so MP2 keeps its margin with amp near VDD at ff and -40 C;
1 um keeps the mirror pole far above the crossover} -420 -380 0 0 0.2 0.2 {}
T {matches MP1} 180 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -120 -200 0 0 {name=MA l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -200 0 1 {name=MB l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
N 100 -310 100 -270 {lab=amp}
N 100 -270 100 -230 {lab=amp}
N 100 -270 200 -270 {lab=amp}
N 200 -270 620 -270 {lab=amp}
C {lab_wire.sym} 400 -270 0 0 {name=l5 lab=amp}
N 140 -200 480 -200 {lab=vcm}
N -100 -200 100 -200 {lab=vss}
C {lab_wire.sym} -20 -200 0 0 {name=l3 lab=vss}
N -100 -170 -100 -130 {lab=tail}
N 100 -170 100 -130 {lab=tail}
N -100 -130 0 -130 {lab=tail}
N 0 -130 100 -130 {lab=tail}
N 0 -130 0 -100 {lab=tail}
C {lab_wire.sym} -50 -130 0 0 {name=l4 lab=tail}
T {Vgs sets the tail between MT's and MB's margins; 9 um2 for matching} -300 -110 0 0 0.2 0.2 {}
T {matches MA} 160 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 200 -330 2 0 {name=CC model=cap_cmim w=86.4e-6 l=86.4e-6 m=1 spiceprefix=X}
N 200 -360 200 -400 {lab=vdd}
N 200 -300 200 -270 {lab=amp}
T {11.2 pF, the dominant pole at amp} 220 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 -70 0 0 {name=MT l=3u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=18.68u pd=18.68u}
N -640 -70 -40 -70 {lab=vbn}
N 0 -40 0 -20 {lab=vss}
N 0 -20 0 0 {lab=vss}
N 0 -70 20 -70 {lab=vss}
N 20 -70 20 -20 {lab=vss}
N 20 -20 0 -20 {lab=vss}
N -640 0 0 0 {lab=vss}
N 0 0 660 0 {lab=vss}
T {one 6.25 uA finger of the vbn reference: low gm for a low crossover} 40 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 640 -270 0 0 {name=MF l=2u w=150u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33p ad=28.5p ps=184.4u pd=153.8u}
N 660 -300 660 -400 {lab=vdd}
N 660 -270 680 -270 {lab=vbp}
N 680 -270 680 -200 {lab=vbp}
N 660 -240 660 -200 {lab=vbp}
N 660 -200 660 -150 {lab=vbp}
N 660 -200 680 -200 {lab=vbp}
N 680 -200 780 -200 {lab=vbp}
T {level shift: amp sits Vgs above the bleed gates,
so MB keeps its margin where vbp is lowest;
weak inversion keeps that Vgs small for MP2 at the top} 700 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/isolbox.sym} 860 -140 0 0 {name=DISO model=isolbox l=38u w=25u spiceprefix=X}
N 780 -200 860 -200 {lab=vbp}
C {lab_pin.sym} 860 -140 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 860 -80 0 1 {name=l9 lab=vss}
T {MF sits in its own p-well with its body on vbp. With the body on vss its
threshold rose with vbp, so amp came within 114 mV of VDD at sf, -40 C and 1.32 V
and MP2 kept 21 mV. The well is sized round MF's 26 by 15 um of active.} 880 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 640 -120 0 0 {name=MS l=3u w=27u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.48p ad=6.48p ps=37.44u pd=37.44u}
N 580 -120 620 -120 {lab=vbn}
C {lab_wire.sym} 590 -120 0 0 {name=l7 lab=vbn}
N 660 -90 660 -20 {lab=vss}
N 660 -20 660 0 {lab=vss}
N 660 -120 680 -120 {lab=vss}
N 680 -120 680 -20 {lab=vss}
N 680 -20 660 -20 {lab=vss}
T {three 6.25 uA fingers: the follower's pole at the bleed gates
sits above 5 times the crossover with the body on the source} 700 -110 0 0 0.2 0.2 {}
