v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain CMFB for stage 2} -640 -520 0 0 0.4 0.4 {}
C {ipin.sym} -640 -240 0 0 {name=p1 lab=outp}
C {ipin.sym} -640 -160 0 0 {name=p2 lab=outn}
C {ipin.sym} 480 -200 0 1 {name=p3 lab=vcm}
C {opin.sym} 480 -270 0 0 {name=p4 lab=vbp}
C {ipin.sym} -640 -70 0 0 {name=p5 lab=vbn}
C {iopin.sym} -640 -400 0 1 {name=p6 lab=vdd}
C {iopin.sym} -640 0 0 1 {name=p7 lab=vss}

N -640 -400 -120 -400 {lab=vdd}
N -120 -400 -100 -400 {lab=vdd}
N -100 -400 100 -400 {lab=vdd}
N 100 -400 120 -400 {lab=vdd}
N 120 -400 340 -400 {lab=vdd}

C {sg13g2_pr/rsil.sym} -440 -240 3 0 {name=RSP w=0.5e-6 l=250.05e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} -440 -160 3 1 {name=RSN w=0.5e-6 l=250.05e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -640 -240 -470 -240 {lab=outp}
N -640 -160 -470 -160 {lab=outn}
N -410 -240 -300 -240 {lab=sense}
N -410 -160 -300 -160 {lab=sense}
N -300 -240 -300 -200 {lab=sense}
N -300 -200 -300 -160 {lab=sense}
N -300 -200 -140 -200 {lab=sense}
C {lab_wire.sym} -200 -200 0 0 {name=l1 lab=sense}
T {3.45 kohm, 3 times RL of stage 2} -620 -230 0 0 0.2 0.2 {}
T {matches RSP} -620 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -80 -340 0 1 {name=MP1 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -340 0 0 {name=MP2 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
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
T {near the bleed density at tt} -300 -360 0 0 0.2 0.2 {}
T {matches MP1} 180 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -120 -200 0 0 {name=MA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -200 0 1 {name=MB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 100 -310 100 -270 {lab=vbp}
N 100 -270 100 -230 {lab=vbp}
N 100 -270 340 -270 {lab=vbp}
N 340 -270 480 -270 {lab=vbp}
N 140 -200 480 -200 {lab=vcm}
N -100 -200 100 -200 {lab=vss}
C {lab_wire.sym} -20 -200 0 0 {name=l3 lab=vss}
N -100 -170 -100 -130 {lab=tail}
N 100 -170 100 -130 {lab=tail}
N -100 -130 0 -130 {lab=tail}
N 0 -130 100 -130 {lab=tail}
N 0 -130 0 -100 {lab=tail}
C {lab_wire.sym} -50 -130 0 0 {name=l4 lab=tail}
T {gm 60 uS, keeps the tail above 0.2 V} -300 -120 0 0 0.2 0.2 {}
T {matches MA} 160 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 340 -330 2 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
N 340 -360 340 -400 {lab=vdd}
N 340 -300 340 -270 {lab=vbp}
T {3 pF, sets the dominant pole on the bleed gates} 420 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 -70 0 0 {name=MT l=3u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=3.42p ps=37.36u pd=18.76u}
N -640 -70 -40 -70 {lab=vbn}
N 0 -40 0 -20 {lab=vss}
N 0 -20 0 0 {lab=vss}
N 0 -70 20 -70 {lab=vss}
N 20 -70 20 -20 {lab=vss}
N 20 -20 0 -20 {lab=vss}
N -640 0 0 0 {lab=vss}
T {two 6.25 uA fingers of the vbn reference} 60 -60 0 0 0.2 0.2 {}
