v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain stage 1, typed out by xschem/gen/clugain_stage1.py} -400 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=sw[2:0]}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rsil.sym} 0 -600 0 0 {name=RL1 w=1e-6 l=360e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=outp}
T {2.5 kohm, 72% bleed share at ss_hot_rbcs} 15 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -600 0 0 {name=RL2 w=1e-6 l=360e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -630 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -570 0 0 {name=l4 lab=outn}
T {matches RL1} 415 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MB1 l=1u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.6p ad=45.6p ps=269.72u pd=249.12u}
N 20 -830 20 -850 {lab=vdd}
C {lab_pin.sym} 20 -850 0 0 {name=l5 lab=vdd}
N -20 -800 -60 -800 {lab=vbp}
C {lab_pin.sym} -60 -800 0 0 {name=l6 lab=vbp}
N 20 -770 20 -750 {lab=outp}
C {lab_pin.sym} 20 -750 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 20 -800 0 0 {name=l8 lab=vdd}
T {Vdsat 0.23 V at 0.4 mA, ss_hot_rbcs} 90 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MB2 l=1u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.6p ad=45.6p ps=269.72u pd=249.12u}
N 420 -830 420 -850 {lab=vdd}
C {lab_pin.sym} 420 -850 0 0 {name=l9 lab=vdd}
N 380 -800 340 -800 {lab=vbp}
C {lab_pin.sym} 340 -800 0 0 {name=l10 lab=vbp}
N 420 -770 420 -750 {lab=outn}
C {lab_pin.sym} 420 -750 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 420 -800 0 0 {name=l12 lab=vdd}
T {matches MB1} 490 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41p ad=38p ps=228.2u pd=207.6u}
N 20 -430 20 -450 {lab=outn}
C {lab_pin.sym} 20 -450 0 0 {name=l13 lab=outn}
N -20 -400 -60 -400 {lab=inp}
C {lab_pin.sym} -60 -400 0 0 {name=l14 lab=inp}
N 20 -370 20 -350 {lab=sp}
C {lab_pin.sym} 20 -350 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 20 -400 0 0 {name=l16 lab=vss}
T {2.5 uA/um, matches bias core} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M2 l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41p ad=38p ps=228.2u pd=207.6u}
N 420 -430 420 -450 {lab=outp}
C {lab_pin.sym} 420 -450 0 0 {name=l17 lab=outp}
N 380 -400 340 -400 {lab=inn}
C {lab_pin.sym} 340 -400 0 0 {name=l18 lab=inn}
N 420 -370 420 -350 {lab=sn}
C {lab_pin.sym} 420 -350 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 420 -400 0 0 {name=l20 lab=vss}
T {matches M1} 490 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT1 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=39.5p ad=38p ps=225.8u pd=215.2u}
N 20 -30 20 -50 {lab=sp}
C {lab_pin.sym} 20 -50 0 0 {name=l21 lab=sp}
N -20 0 -60 0 {lab=vbn}
C {lab_pin.sym} -60 0 0 0 {name=l22 lab=vbn}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=vss}
T {40 fingers of 12.5 uA} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MT2 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=39.5p ad=38p ps=225.8u pd=215.2u}
N 420 -30 420 -50 {lab=sn}
C {lab_pin.sym} 420 -50 0 0 {name=l25 lab=sn}
N 380 0 340 0 {lab=vbn}
C {lab_pin.sym} 340 0 0 0 {name=l26 lab=vbn}
N 420 30 420 50 {lab=vss}
C {lab_pin.sym} 420 50 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vss}
T {matches MT1} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 -400 0 0 {name=RS0 w=1e-6 l=762e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 800 -370 0 0 {name=l30 lab=sn}
T {0 dB with n = 1.1 at tt} 815 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 -400 0 0 {name=RS1P w=1e-6 l=134e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l31 lab=sp}
C {lab_pin.sym} 1000 -370 0 0 {name=l32 lab=d1p}
T {6 dB with RS0} 1015 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=MS1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N 1020 -280 1020 -300 {lab=d1p}
C {lab_pin.sym} 1020 -300 0 0 {name=l33 lab=d1p}
N 980 -250 940 -250 {lab=sw[0]}
C {lab_pin.sym} 940 -250 0 0 {name=l34 lab=sw[0]}
N 1020 -220 1020 -200 {lab=d1n}
C {lab_pin.sym} 1020 -200 0 0 {name=l35 lab=d1n}
C {lab_pin.sym} 1020 -250 0 0 {name=l36 lab=vss}
T {Ron 4% of branch} 1090 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 -100 0 0 {name=RS1N w=1e-6 l=134e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l37 lab=d1n}
C {lab_pin.sym} 1000 -70 0 0 {name=l38 lab=sn}
T {matches RS1P} 1015 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 -400 0 0 {name=RS2P w=1e-6 l=37.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l39 lab=sp}
C {lab_pin.sym} 1400 -370 0 0 {name=l40 lab=d2p}
T {12 dB with RS0 and RS1} 1415 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -250 0 0 {name=MS2 l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
N 1420 -280 1420 -300 {lab=d2p}
C {lab_pin.sym} 1420 -300 0 0 {name=l41 lab=d2p}
N 1380 -250 1340 -250 {lab=sw[1]}
C {lab_pin.sym} 1340 -250 0 0 {name=l42 lab=sw[1]}
N 1420 -220 1420 -200 {lab=d2n}
C {lab_pin.sym} 1420 -200 0 0 {name=l43 lab=d2n}
C {lab_pin.sym} 1420 -250 0 0 {name=l44 lab=vss}
T {Ron 4% of branch} 1490 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 -100 0 0 {name=RS2N w=1e-6 l=37.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -130 0 0 {name=l45 lab=d2n}
C {lab_pin.sym} 1400 -70 0 0 {name=l46 lab=sn}
T {matches RS2P} 1415 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MS3 l=0.13u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=79p ad=76p ps=435.8u pd=415.2u}
N 1820 -280 1820 -300 {lab=sp}
C {lab_pin.sym} 1820 -300 0 0 {name=l47 lab=sp}
N 1780 -250 1740 -250 {lab=sw[2]}
C {lab_pin.sym} 1740 -250 0 0 {name=l48 lab=sw[2]}
N 1820 -220 1820 -200 {lab=sn}
C {lab_pin.sym} 1820 -200 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 1820 -250 0 0 {name=l50 lab=vss}
T {shorts the sources, 18 dB} 1890 -270 0 0 0.2 0.2 {}
T {The switches sit at the middle of each branch, on the differential ground, so their Ron does not move with the signal.} 800 100 0 0 0.2 0.2 {}
