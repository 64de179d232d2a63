v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain stage 2, 0 to 12 dB in 1 dB steps into the 2 pF load} -640 -880 0 0 0.4 0.4 {}
C {ipin.sym} -640 -520 0 0 {name=p1 lab=inp}
C {ipin.sym} 560 -520 0 1 {name=p2 lab=inn}
C {opin.sym} 600 -600 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -600 0 1 {name=p4 lab=outn}
C {ipin.sym} -640 -210 0 0 {name=p5 lab=sw[11:0]}
C {ipin.sym} -640 -700 0 0 {name=p6 lab=vbp}
C {ipin.sym} -640 1650 0 0 {name=p7 lab=vbn}
C {iopin.sym} -640 -760 0 1 {name=p8 lab=vdd}
C {iopin.sym} -640 1740 0 1 {name=p9 lab=vss}

N -640 -760 -440 -760 {lab=vdd}
N -440 -760 -360 -760 {lab=vdd}
N -360 -760 -340 -760 {lab=vdd}
N -340 -760 340 -760 {lab=vdd}
N 340 -760 360 -760 {lab=vdd}
N 360 -760 440 -760 {lab=vdd}

C {sg13g2_pr/rsil.sym} -440 -700 0 1 {name=RLN w=1e-6 l=164.63e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -700 0 1 {name=MBN l=1.0u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=79p ad=76p ps=435.8u pd=415.2u}
N -440 -730 -440 -760 {lab=vdd}
N -340 -730 -340 -760 {lab=vdd}
N -340 -700 -360 -700 {lab=vdd}
N -360 -700 -360 -760 {lab=vdd}
N -440 -670 -440 -620 {lab=outn}
N -340 -670 -340 -620 {lab=outn}
N -440 -620 -340 -620 {lab=outn}
N -340 -620 -340 -600 {lab=outn}
N -600 -600 -340 -600 {lab=outn}
N -340 -600 -340 -550 {lab=outn}
T {matches RLP} -600 -650 0 0 0.2 0.2 {}
T {matches MBP} -290 -690 0 0 0.2 0.2 {}

N -300 -700 300 -700 {lab=vbp}
C {lab_wire.sym} 0 -700 0 0 {name=l1 lab=vbp}

C {sg13g2_pr/sg13_lv_pmos.sym} 320 -700 0 0 {name=MBP l=1.0u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=79p ad=76p ps=435.8u pd=415.2u}
C {sg13g2_pr/rsil.sym} 440 -700 0 0 {name=RLP w=1e-6 l=164.63e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 340 -730 340 -760 {lab=vdd}
N 340 -700 360 -700 {lab=vdd}
N 360 -700 360 -760 {lab=vdd}
N 440 -730 440 -760 {lab=vdd}
N 340 -670 340 -620 {lab=outp}
N 440 -670 440 -620 {lab=outp}
N 340 -620 440 -620 {lab=outp}
N 340 -620 340 -600 {lab=outp}
N 340 -600 600 -600 {lab=outp}
N 340 -600 340 -550 {lab=outp}
T {long L for ro, Vdsat 0.22 V at a 65% share} 80 -690 0 0 0.2 0.2 {}
T {1150 ohm, bleed takes 16% at ff_cold_rwcs} 540 -740 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -360 -520 0 0 {name=M1 l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=62.3p ad=60.8p ps=354.9u pd=344.3u}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -520 0 1 {name=M2 l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=62.3p ad=60.8p ps=354.9u pd=344.3u}
N -640 -520 -380 -520 {lab=inp}
N 380 -520 560 -520 {lab=inn}
N -340 -520 340 -520 {lab=vss}
C {lab_wire.sym} -140 -520 0 0 {name=l2 lab=vss}
N -340 -490 -340 -390 {lab=sp}
N 340 -490 340 -390 {lab=sn}
C {lab_wire.sym} -340 -460 0 0 {name=l3 lab=sp}
C {lab_wire.sym} 340 -460 0 1 {name=l4 lab=sn}
T {matches M2} -600 -560 0 0 0.2 0.2 {}
T {2.5 uA/um at L = 0.5 um, tracks the bias core} 400 -560 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -160 -390 3 1 {name=RS0P w=1e-6 l=111.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 100 -390 3 1 {name=RS0N w=1e-6 l=111.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 -390 -190 -390 {lab=sp}
N -130 -390 70 -390 {lab=m0}
N 130 -390 340 -390 {lab=sn}
C {lab_wire.sym} 0 -390 0 0 {name=l5 lab=m0}
T {half of the 0 dB resistor} -260 -430 0 0 0.2 0.2 {}
T {0 dB from n gm Rs and the tail ro, no switch} 40 -430 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 -210 3 1 {name=RS1P w=1e-6 l=598.63e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 3 1 {name=MS1 l=0.13u w=7.98u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.713p ad=1.516p ps=17.32u pd=8.74u}
C {sg13g2_pr/rsil.sym} 200 -210 3 1 {name=RS1N w=1e-6 l=598.63e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 -390 -340 -210 {lab=sp}
N -340 -210 -230 -210 {lab=sp}
N -170 -210 -30 -210 {lab=#net1}
N 30 -210 170 -210 {lab=#net2}
N 230 -210 340 -210 {lab=sn}
N 340 -390 340 -210 {lab=sn}
N 0 -250 0 -270 {lab=sw[0]}
C {lab_pin.sym} 0 -270 0 0 {name=l8 lab=sw[0]}
N 0 -210 0 -160 {lab=vss}
C {lab_pin.sym} 0 -160 0 0 {name=l9 lab=vss}
T {matches RS1N} -300 -250 0 0 0.2 0.2 {}
T {Ron 164 ohm} 20 -290 0 0 0.2 0.2 {}
T {0 to 1 dB, 8.23 kohm} 150 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 -50 3 1 {name=RS2P w=1e-6 l=509.79e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 3 1 {name=MS2 l=0.13u w=9.18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.121p ad=1.744p ps=19.72u pd=9.94u}
C {sg13g2_pr/rsil.sym} 200 -50 3 1 {name=RS2N w=1e-6 l=509.79e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 -210 -340 -50 {lab=sp}
N -340 -50 -230 -50 {lab=sp}
N -170 -50 -30 -50 {lab=#net3}
N 30 -50 170 -50 {lab=#net4}
N 230 -50 340 -50 {lab=sn}
N 340 -210 340 -50 {lab=sn}
N 0 -90 0 -110 {lab=sw[1]}
C {lab_pin.sym} 0 -110 0 0 {name=l12 lab=sw[1]}
N 0 -50 0 0 {lab=vss}
C {lab_pin.sym} 0 0 0 0 {name=l13 lab=vss}
T {matches RS2N} -300 -90 0 0 0.2 0.2 {}
T {Ron 140 ohm} 20 -130 0 0 0.2 0.2 {}
T {1 to 2 dB, 7.02 kohm} 150 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 110 3 1 {name=RS3P w=1e-6 l=431.20e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 3 1 {name=MS3 l=0.13u w=10.64u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.618p ad=2.022p ps=22.64u pd=11.4u}
C {sg13g2_pr/rsil.sym} 200 110 3 1 {name=RS3N w=1e-6 l=431.20e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 -50 -340 110 {lab=sp}
N -340 110 -230 110 {lab=sp}
N -170 110 -30 110 {lab=#net5}
N 30 110 170 110 {lab=#net6}
N 230 110 340 110 {lab=sn}
N 340 -50 340 110 {lab=sn}
N 0 70 0 50 {lab=sw[2]}
C {lab_pin.sym} 0 50 0 0 {name=l16 lab=sw[2]}
N 0 110 0 160 {lab=vss}
C {lab_pin.sym} 0 160 0 0 {name=l17 lab=vss}
T {matches RS3N} -300 70 0 0 0.2 0.2 {}
T {Ron 119 ohm} 20 30 0 0 0.2 0.2 {}
T {2 to 3 dB, 5.94 kohm} 150 70 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 270 3 1 {name=RS4P w=1e-6 l=361.78e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 3 1 {name=MS4 l=0.13u w=13.02u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.125p ad=3.125p ps=18.8u pd=18.8u}
C {sg13g2_pr/rsil.sym} 200 270 3 1 {name=RS4N w=1e-6 l=361.78e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 110 -340 270 {lab=sp}
N -340 270 -230 270 {lab=sp}
N -170 270 -30 270 {lab=#net7}
N 30 270 170 270 {lab=#net8}
N 230 270 340 270 {lab=sn}
N 340 110 340 270 {lab=sn}
N 0 230 0 210 {lab=sw[3]}
C {lab_pin.sym} 0 210 0 0 {name=l20 lab=sw[3]}
N 0 270 0 320 {lab=vss}
C {lab_pin.sym} 0 320 0 0 {name=l21 lab=vss}
T {matches RS4N} -300 230 0 0 0.2 0.2 {}
T {Ron 99 ohm} 20 190 0 0 0.2 0.2 {}
T {3 to 4 dB, 4.98 kohm} 150 230 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 430 3 1 {name=RS5P w=1e-6 l=300.62e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 410 3 1 {name=MS5 l=0.13u w=15.33u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.679p ad=3.679p ps=21.88u pd=21.88u}
C {sg13g2_pr/rsil.sym} 200 430 3 1 {name=RS5N w=1e-6 l=300.62e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 270 -340 430 {lab=sp}
N -340 430 -230 430 {lab=sp}
N -170 430 -30 430 {lab=#net9}
N 30 430 170 430 {lab=#net10}
N 230 430 340 430 {lab=sn}
N 340 270 340 430 {lab=sn}
N 0 390 0 370 {lab=sw[4]}
C {lab_pin.sym} 0 370 0 0 {name=l24 lab=sw[4]}
N 0 430 0 480 {lab=vss}
C {lab_pin.sym} 0 480 0 0 {name=l25 lab=vss}
T {matches RS5N} -300 390 0 0 0.2 0.2 {}
T {Ron 83 ohm} 20 350 0 0 0.2 0.2 {}
T {4 to 5 dB, 4.14 kohm} 150 390 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 590 3 1 {name=RS6P w=1e-6 l=246.91e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 3 1 {name=MS6 l=0.13u w=18.84u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.993p ad=3.58p ps=30.38u pd=20.36u}
C {sg13g2_pr/rsil.sym} 200 590 3 1 {name=RS6N w=1e-6 l=246.91e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 430 -340 590 {lab=sp}
N -340 590 -230 590 {lab=sp}
N -170 590 -30 590 {lab=#net11}
N 30 590 170 590 {lab=#net12}
N 230 590 340 590 {lab=sn}
N 340 430 340 590 {lab=sn}
N 0 550 0 530 {lab=sw[5]}
C {lab_pin.sym} 0 530 0 0 {name=l28 lab=sw[5]}
N 0 590 0 640 {lab=vss}
C {lab_pin.sym} 0 640 0 0 {name=l29 lab=vss}
T {matches RS6N} -300 550 0 0 0.2 0.2 {}
T {Ron 68 ohm} 20 510 0 0 0.2 0.2 {}
T {5 to 6 dB, 3.41 kohm} 150 550 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 750 3 1 {name=RS7P w=1e-6 l=201.15e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 730 3 1 {name=MS7 l=0.13u w=23.15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.093p ad=5.093p ps=29.98u pd=29.98u}
C {sg13g2_pr/rsil.sym} 200 750 3 1 {name=RS7N w=1e-6 l=201.15e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 590 -340 750 {lab=sp}
N -340 750 -230 750 {lab=sp}
N -170 750 -30 750 {lab=#net13}
N 30 750 170 750 {lab=#net14}
N 230 750 340 750 {lab=sn}
N 340 590 340 750 {lab=sn}
N 0 710 0 690 {lab=sw[6]}
C {lab_pin.sym} 0 690 0 0 {name=l32 lab=sw[6]}
N 0 750 0 800 {lab=vss}
C {lab_pin.sym} 0 800 0 0 {name=l33 lab=vss}
T {matches RS7N} -300 710 0 0 0.2 0.2 {}
T {Ron 56 ohm} 20 670 0 0 0.2 0.2 {}
T {6 to 7 dB, 2.78 kohm} 150 710 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 910 3 1 {name=RS8P w=1e-6 l=160.25e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 890 3 1 {name=MS8 l=0.13u w=28.86u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.926p ad=5.483p ps=41.36u pd=31.14u}
C {sg13g2_pr/rsil.sym} 200 910 3 1 {name=RS8N w=1e-6 l=160.25e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 750 -340 910 {lab=sp}
N -340 910 -230 910 {lab=sp}
N -170 910 -30 910 {lab=#net15}
N 30 910 170 910 {lab=#net16}
N 230 910 340 910 {lab=sn}
N 340 750 340 910 {lab=sn}
N 0 870 0 850 {lab=sw[7]}
C {lab_pin.sym} 0 850 0 0 {name=l36 lab=sw[7]}
N 0 910 0 960 {lab=vss}
C {lab_pin.sym} 0 960 0 0 {name=l37 lab=vss}
T {matches RS8N} -300 870 0 0 0.2 0.2 {}
T {Ron 44 ohm} 20 830 0 0 0.2 0.2 {}
T {7 to 8 dB, 2.22 kohm} 150 870 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 1070 3 1 {name=RS9P w=1e-6 l=124.88e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 3 1 {name=MS9 l=0.13u w=36.54u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.726p ad=7.726p ps=44.72u pd=44.72u}
C {sg13g2_pr/rsil.sym} 200 1070 3 1 {name=RS9N w=1e-6 l=124.88e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 910 -340 1070 {lab=sp}
N -340 1070 -230 1070 {lab=sp}
N -170 1070 -30 1070 {lab=#net17}
N 30 1070 170 1070 {lab=#net18}
N 230 1070 340 1070 {lab=sn}
N 340 910 340 1070 {lab=sn}
N 0 1030 0 1010 {lab=sw[8]}
C {lab_pin.sym} 0 1010 0 0 {name=l40 lab=sw[8]}
N 0 1070 0 1120 {lab=vss}
C {lab_pin.sym} 0 1120 0 0 {name=l41 lab=vss}
T {matches RS9N} -300 1030 0 0 0.2 0.2 {}
T {Ron 35 ohm} 20 990 0 0 0.2 0.2 {}
T {8 to 9 dB, 1.73 kohm} 150 1030 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 1230 3 1 {name=RS10P w=1e-6 l=94.59e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1210 3 1 {name=MS10 l=0.13u w=48.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.67p ad=9.215p ps=62.6u pd=52.3u}
C {sg13g2_pr/rsil.sym} 200 1230 3 1 {name=RS10N w=1e-6 l=94.59e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 1070 -340 1230 {lab=sp}
N -340 1230 -230 1230 {lab=sp}
N -170 1230 -30 1230 {lab=#net19}
N 30 1230 170 1230 {lab=#net20}
N 230 1230 340 1230 {lab=sn}
N 340 1070 340 1230 {lab=sn}
N 0 1190 0 1170 {lab=sw[9]}
C {lab_pin.sym} 0 1170 0 0 {name=l44 lab=sw[9]}
N 0 1230 0 1280 {lab=vss}
C {lab_pin.sym} 0 1280 0 0 {name=l45 lab=vss}
T {matches RS10N} -300 1190 0 0 0.2 0.2 {}
T {Ron 26 ohm} 20 1150 0 0 0.2 0.2 {}
T {9 to 10 dB, 1.32 kohm} 150 1190 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 1390 3 1 {name=RS11P w=1e-6 l=68.97e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1370 3 1 {name=MS11 l=0.13u w=65.91u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.28p ad=13.28p ps=76.22u pd=76.22u}
C {sg13g2_pr/rsil.sym} 200 1390 3 1 {name=RS11N w=1e-6 l=68.97e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 1230 -340 1390 {lab=sp}
N -340 1390 -230 1390 {lab=sp}
N -170 1390 -30 1390 {lab=#net21}
N 30 1390 170 1390 {lab=#net22}
N 230 1390 340 1390 {lab=sn}
N 340 1230 340 1390 {lab=sn}
N 0 1350 0 1330 {lab=sw[10]}
C {lab_pin.sym} 0 1330 0 0 {name=l48 lab=sw[10]}
N 0 1390 0 1440 {lab=vss}
C {lab_pin.sym} 0 1440 0 0 {name=l49 lab=vss}
T {matches RS11N} -300 1350 0 0 0.2 0.2 {}
T {Ron 19 ohm} 20 1310 0 0 0.2 0.2 {}
T {10 to 11 dB, 965 ohm} 150 1350 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 1550 3 1 {name=RS12P w=1e-6 l=47.70e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1530 3 1 {name=MS12 l=0.13u w=94.62u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.72p ad=18.72p ps=107.1u pd=107.1u}
C {sg13g2_pr/rsil.sym} 200 1550 3 1 {name=RS12N w=1e-6 l=47.70e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 1390 -340 1550 {lab=sp}
N -340 1550 -230 1550 {lab=sp}
N -170 1550 -30 1550 {lab=#net23}
N 30 1550 170 1550 {lab=#net24}
N 230 1550 340 1550 {lab=sn}
N 340 1390 340 1550 {lab=sn}
N 0 1510 0 1490 {lab=sw[11]}
C {lab_pin.sym} 0 1490 0 0 {name=l52 lab=sw[11]}
N 0 1550 0 1600 {lab=vss}
C {lab_pin.sym} 0 1600 0 0 {name=l53 lab=vss}
T {matches RS12N} -300 1510 0 0 0.2 0.2 {}
T {Ron 13.5 ohm} 20 1470 0 0 0.2 0.2 {}
T {11 to 12 dB, 673 ohm} 150 1510 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -360 1650 0 0 {name=MTP l=3u w=1152u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=221.6p ad=218.9p ps=1219u pd=1201u}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1650 0 1 {name=MTN l=3u w=1152u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=221.6p ad=218.9p ps=1219u pd=1201u}
N -340 1550 -340 1620 {lab=sp}
N 340 1550 340 1620 {lab=sn}
N -640 1650 -380 1650 {lab=vbn}
N 380 1650 420 1650 {lab=vbn}
C {lab_pin.sym} 420 1650 2 0 {name=l54 lab=vbn}
N -340 1680 -340 1710 {lab=vss}
N -340 1710 -340 1740 {lab=vss}
N -340 1650 -320 1650 {lab=vss}
N -320 1650 -320 1710 {lab=vss}
N -320 1710 -340 1710 {lab=vss}
N 340 1680 340 1710 {lab=vss}
N 340 1710 340 1740 {lab=vss}
N 340 1650 320 1650 {lab=vss}
N 320 1650 320 1710 {lab=vss}
N 320 1710 340 1710 {lab=vss}
N -640 1740 -340 1740 {lab=vss}
N -340 1740 340 1740 {lab=vss}
T {matches MTN} -600 1610 0 0 0.2 0.2 {}
T {L = 3 um like every vbn user, 128 fingers, 0.8 mA} 400 1610 0 0 0.2 0.2 {}

T {Every switch sits at the middle of its branch,
at the source common mode, so its Ron does not
move with the signal.} 440 -250 0 0 0.2 0.2 {}
T {The branches form a thermometer ladder, where
sw[i] adds branch i+1 in parallel with those
below it. Each switch is sized for Ron at 2%
of its branch at tt, so Ron's rise over corners
(1.9 times at ss_hot, against 1.35 for rsil)
scales every switched branch alike.} 440 -150 0 0 0.2 0.2 {}
T {RS0 has no switch, so 0 dB keeps its gain at
every corner. A switch tied on would make every
setting a ratio, but Ron's drift moves no step
by more than 0.011 dB, and the switch would
lower 0 dB by up to 0.075 dB at ss_hot_rbcs.} 440 10 0 0 0.2 0.2 {}
T {Lengths are sized by simulation at tt for 1 dB
steps that keep 0, 6 and 12 dB where the coarse
codes had them.} 440 150 0 0 0.2 0.2 {}
