v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain bias, typed out by xschem/gen/clugain_bias.py} -400 -550 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -260 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
T {Constant-gm reference for every tail} -400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
N 20 -230 20 -250 {lab=vdd}
C {lab_pin.sym} 20 -250 0 0 {name=l1 lab=vdd}
N -20 -200 -60 -200 {lab=core_p}
C {lab_pin.sym} -60 -200 0 0 {name=l2 lab=core_p}
N 20 -170 20 -150 {lab=core_n}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=core_n}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {long L so the copies match} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
N 420 -230 420 -250 {lab=vdd}
C {lab_pin.sym} 420 -250 0 0 {name=l5 lab=vdd}
N 380 -200 340 -200 {lab=core_p}
C {lab_pin.sym} 340 -200 0 0 {name=l6 lab=core_p}
N 420 -170 420 -150 {lab=core_p}
C {lab_pin.sym} 420 -150 0 0 {name=l7 lab=core_p}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=vdd}
T {diode of the mirror} 490 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP3 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
N 820 -230 820 -250 {lab=vdd}
C {lab_pin.sym} 820 -250 0 0 {name=l9 lab=vdd}
N 780 -200 740 -200 {lab=core_p}
C {lab_pin.sym} 740 -200 0 0 {name=l10 lab=core_p}
N 820 -170 820 -150 {lab=vbn}
C {lab_pin.sym} 820 -150 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=vdd}
T {copy into the vbn reference} 890 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP4 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
N 1220 -230 1220 -250 {lab=vdd}
C {lab_pin.sym} 1220 -250 0 0 {name=l13 lab=vdd}
N 1180 -200 1140 -200 {lab=core_p}
C {lab_pin.sym} 1140 -200 0 0 {name=l14 lab=core_p}
N 1220 -170 1220 -150 {lab=cascode}
C {lab_pin.sym} 1220 -150 0 0 {name=l15 lab=cascode}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=vdd}
T {half current for the cascode bias} 1290 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MC1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
N 20 -80 20 -100 {lab=core_n}
C {lab_pin.sym} 20 -100 0 0 {name=l17 lab=core_n}
N -20 -50 -60 -50 {lab=cascode}
C {lab_pin.sym} -60 -50 0 0 {name=l18 lab=cascode}
N 20 -20 20 0 {lab=drain_1}
C {lab_pin.sym} 20 0 0 0 {name=l19 lab=drain_1}
C {lab_pin.sym} 20 -50 0 0 {name=l20 lab=vss}
T {holds M1 drain near 0.2 V} 90 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MC2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
N 420 -80 420 -100 {lab=core_p}
C {lab_pin.sym} 420 -100 0 0 {name=l21 lab=core_p}
N 380 -50 340 -50 {lab=cascode}
C {lab_pin.sym} 340 -50 0 0 {name=l22 lab=cascode}
N 420 -20 420 0 {lab=drain_2}
C {lab_pin.sym} 420 0 0 0 {name=l23 lab=drain_2}
C {lab_pin.sym} 420 -50 0 0 {name=l24 lab=vss}
T {same as MC1, so M2 drain follows} 490 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1220 -30 1220 -50 {lab=cascode}
C {lab_pin.sym} 1220 -50 0 0 {name=l25 lab=cascode}
N 1180 0 1140 0 {lab=cascode}
C {lab_pin.sym} 1140 0 0 0 {name=l26 lab=cascode}
N 1220 30 1220 50 {lab=vss}
C {lab_pin.sym} 1220 50 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {weak diode, sets the cascode gates} 1290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
N 20 70 20 50 {lab=drain_1}
C {lab_pin.sym} 20 50 0 0 {name=l29 lab=drain_1}
N -20 100 -60 100 {lab=core_n}
C {lab_pin.sym} -60 100 0 0 {name=l30 lab=core_n}
N 20 130 20 150 {lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l32 lab=vss}
T {2.5 uA/um, matches both pairs} 90 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
N 420 70 420 50 {lab=drain_2}
C {lab_pin.sym} 420 50 0 0 {name=l33 lab=drain_2}
N 380 100 340 100 {lab=core_n}
C {lab_pin.sym} 340 100 0 0 {name=l34 lab=core_n}
N 420 130 420 150 {lab=rb_top}
C {lab_pin.sym} 420 150 0 0 {name=l35 lab=rb_top}
C {lab_pin.sym} 420 100 0 0 {name=l36 lab=vss}
T {four times M1} 490 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 220 0 0 {name=RB w=0.5e-6 l=358e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 190 0 0 {name=l37 lab=rb_top}
C {lab_pin.sym} 420 250 0 0 {name=l38 lab=vss}
T {sets 12.5 uA and gm of M1} 435 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MREF l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
N 820 -30 820 -50 {lab=vbn}
C {lab_pin.sym} 820 -50 0 0 {name=l39 lab=vbn}
N 780 0 740 0 {lab=vbn}
C {lab_pin.sym} 740 0 0 0 {name=l40 lab=vbn}
N 820 30 820 50 {lab=vss}
C {lab_pin.sym} 820 50 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l42 lab=vss}
T {one tail finger at 12.5 uA} 890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 20 370 20 350 {lab=core_p}
C {lab_pin.sym} 20 350 0 0 {name=l43 lab=core_p}
N -20 400 -60 400 {lab=ibias}
C {lab_pin.sym} -60 400 0 0 {name=l44 lab=ibias}
N 20 430 20 450 {lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l46 lab=vss}
T {pulls the PMOS gates down while the core is off} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MX l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
N 420 370 420 350 {lab=ibias}
C {lab_pin.sym} 420 350 0 0 {name=l47 lab=ibias}
N 380 400 340 400 {lab=core_n}
C {lab_pin.sym} 340 400 0 0 {name=l48 lab=core_n}
N 420 430 420 450 {lab=vss}
C {lab_pin.sym} 420 450 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l50 lab=vss}
T {sinks IBIAS once M1 carries 2.5 uA} 490 380 0 0 0.2 0.2 {}
T {While the core is off nothing sinks IBIAS, so ibias rises and MS starts the mirror. Once the core runs, MX takes all of IBIAS and holds ibias near vss, which turns MS off.} 0 500 0 0 0.2 0.2 {}
T {MC1 and MC2 keep the drains of M1 and M2 level over the supply range. Without them DIBL at L = 0.5 um moves gm by about 10% between 1.08 and 1.32 V.} 0 560 0 0 0.2 0.2 {}
