v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain CMFB for stage 2, typed out by xschem/gen/clugain_cmfb.py} -400 -505 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=RSP w=0.5e-6 l=250.05e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=sense}
T {3.45 kohm, 3 RL of stage 2} 15 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -150 0 0 {name=RSN w=0.5e-6 l=250.05e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 0 -120 0 0 {name=l4 lab=sense}
T {matches RSP} 15 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP1 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
N 320 -330 320 -350 {lab=vdd}
C {lab_pin.sym} 320 -350 0 0 {name=l5 lab=vdd}
N 280 -300 240 -300 {lab=mirror}
C {lab_pin.sym} 240 -300 0 0 {name=l6 lab=mirror}
N 320 -270 320 -250 {lab=mirror}
C {lab_pin.sym} 320 -250 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
T {near bleed density at tt} 390 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MP2 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
N 720 -330 720 -350 {lab=vdd}
C {lab_pin.sym} 720 -350 0 0 {name=l9 lab=vdd}
N 680 -300 640 -300 {lab=mirror}
C {lab_pin.sym} 640 -300 0 0 {name=l10 lab=mirror}
N 720 -270 720 -250 {lab=vbp}
C {lab_pin.sym} 720 -250 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 720 -300 0 0 {name=l12 lab=vdd}
T {matches MP1} 790 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 320 -30 320 -50 {lab=mirror}
C {lab_pin.sym} 320 -50 0 0 {name=l13 lab=mirror}
N 280 0 240 0 {lab=sense}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=sense}
N 320 30 320 50 {lab=tail}
C {lab_pin.sym} 320 50 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {gm 60 uS, tail node above 0.2 V} 390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 720 -30 720 -50 {lab=vbp}
C {lab_pin.sym} 720 -50 0 0 {name=l17 lab=vbp}
N 680 0 640 0 {lab=vcm}
C {lab_pin.sym} 640 0 0 0 {name=l18 lab=vcm}
N 720 30 720 50 {lab=tail}
C {lab_pin.sym} 720 50 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=vss}
T {matches MA} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MT l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
N 520 270 520 250 {lab=tail}
C {lab_pin.sym} 520 250 0 0 {name=l21 lab=tail}
N 480 300 440 300 {lab=vbn}
C {lab_pin.sym} 440 300 0 0 {name=l22 lab=vbn}
N 520 330 520 350 {lab=vss}
C {lab_pin.sym} 520 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l24 lab=vss}
T {one finger on vbn, 12.5 uA} 590 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 1100 -70 0 0 {name=l26 lab=vdd}
T {3 pF, dominant pole with bleed gates} 1200 -120 0 0 0.2 0.2 {}
