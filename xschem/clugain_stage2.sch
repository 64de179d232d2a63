v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain stage 2, typed out by xschem/gen/clugain_stage2.py} -400 -505 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sw[1:0]}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rsil.sym} 500 -300 0 0 {name=RLP w=1e-6 l=164.63e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 500 -270 0 0 {name=l2 lab=outp}
T {1150 ohm, bleed share 16% at ff_cold_rwcs} 515 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=RLN w=1e-6 l=164.63e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l4 lab=outn}
T {matches RLP} 15 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=MBP l=1.0u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=79p ad=76p ps=435.8u pd=415.2u}
N 770 -330 770 -350 {lab=vdd}
C {lab_pin.sym} 770 -350 0 0 {name=l5 lab=vdd}
N 730 -300 690 -300 {lab=vbp}
C {lab_pin.sym} 690 -300 0 0 {name=l6 lab=vbp}
N 770 -270 770 -250 {lab=outp}
C {lab_pin.sym} 770 -250 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 770 -300 0 0 {name=l8 lab=vdd}
T {long L for ro, Vdsat 0.22 V at 65% share} 840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MBN l=1.0u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=79p ad=76p ps=435.8u pd=415.2u}
N 270 -330 270 -350 {lab=vdd}
C {lab_pin.sym} 270 -350 0 0 {name=l9 lab=vdd}
N 230 -300 190 -300 {lab=vbp}
C {lab_pin.sym} 190 -300 0 0 {name=l10 lab=vbp}
N 270 -270 270 -250 {lab=outn}
C {lab_pin.sym} 270 -250 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 270 -300 0 0 {name=l12 lab=vdd}
T {matches MBP} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=62.3p ad=60.8p ps=354.9u pd=344.3u}
N 20 -30 20 -50 {lab=outn}
C {lab_pin.sym} 20 -50 0 0 {name=l13 lab=outn}
N -20 0 -60 0 {lab=inp}
C {lab_pin.sym} -60 0 0 0 {name=l14 lab=inp}
N 20 30 20 50 {lab=sp}
C {lab_pin.sym} 20 50 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
T {matches M2} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=62.3p ad=60.8p ps=354.9u pd=344.3u}
N 520 -30 520 -50 {lab=outp}
C {lab_pin.sym} 520 -50 0 0 {name=l17 lab=outp}
N 480 0 440 0 {lab=inn}
C {lab_pin.sym} 440 0 0 0 {name=l18 lab=inn}
N 520 30 520 50 {lab=sn}
C {lab_pin.sym} 520 50 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=vss}
T {2.5 uA/um at L = 0.5u, tracks bias core} 590 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MTP l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=62.3p ad=60.8p ps=354.9u pd=344.3u}
N 20 270 20 250 {lab=sp}
C {lab_pin.sym} 20 250 0 0 {name=l21 lab=sp}
N -20 300 -60 300 {lab=vbn}
C {lab_pin.sym} -60 300 0 0 {name=l22 lab=vbn}
N 20 330 20 350 {lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
T {matches MTN} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MTN l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=62.3p ad=60.8p ps=354.9u pd=344.3u}
N 520 270 520 250 {lab=sn}
C {lab_pin.sym} 520 250 0 0 {name=l25 lab=sn}
N 480 300 440 300 {lab=vbn}
C {lab_pin.sym} 440 300 0 0 {name=l26 lab=vbn}
N 520 330 520 350 {lab=vss}
C {lab_pin.sym} 520 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l28 lab=vss}
T {64 fingers on vbn, 0.8 mA} 590 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=RS0P w=1e-6 l=146.23e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 1000 30 0 0 {name=l30 lab=m0}
T {half of the 0 dB resistor} 1015 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 150 0 0 {name=RS0N w=1e-6 l=146.23e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 120 0 0 {name=l31 lab=m0}
C {lab_pin.sym} 1000 180 0 0 {name=l32 lab=sn}
T {0 dB with n gm Rs and tail ro} 1015 95 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=RS1P w=1e-6 l=61.03e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 lab=sp}
C {lab_pin.sym} 1300 30 0 0 {name=l34 lab=a1}
T {matches RS1N} 1315 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=MS1 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=31.9p ad=30.4p ps=182.8u pd=172.2u}
N 1320 120 1320 100 {lab=a1}
C {lab_pin.sym} 1320 100 0 0 {name=l35 lab=a1}
N 1280 150 1240 150 {lab=sw[0]}
C {lab_pin.sym} 1240 150 0 0 {name=l36 lab=sw[0]}
N 1320 180 1320 200 {lab=b1}
C {lab_pin.sym} 1320 200 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 1320 150 0 0 {name=l38 lab=vss}
T {Ron 8 ohm} 1390 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 300 0 0 {name=RS1N w=1e-6 l=61.03e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 270 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 1300 330 0 0 {name=l40 lab=sn}
T {6 dB branch, Ron taken out} 1315 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1700 0 0 0 {name=RS2P w=1e-6 l=13.76e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l41 lab=sp}
C {lab_pin.sym} 1700 30 0 0 {name=l42 lab=a2}
T {matches RS2N} 1715 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MS2 l=0.13u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=62.3p ad=60.8p ps=354.9u pd=344.3u}
N 1720 120 1720 100 {lab=a2}
C {lab_pin.sym} 1720 100 0 0 {name=l43 lab=a2}
N 1680 150 1640 150 {lab=sw[1]}
C {lab_pin.sym} 1640 150 0 0 {name=l44 lab=sw[1]}
N 1720 180 1720 200 {lab=b2}
C {lab_pin.sym} 1720 200 0 0 {name=l45 lab=b2}
C {lab_pin.sym} 1720 150 0 0 {name=l46 lab=vss}
T {mid-branch at source CM, Ron 4 ohm} 1790 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1700 300 0 0 {name=RS2N w=1e-6 l=13.76e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 270 0 0 {name=l47 lab=b2}
C {lab_pin.sym} 1700 330 0 0 {name=l48 lab=sn}
T {12 dB branch, Ron taken out} 1715 245 0 0 0.2 0.2 {}
