v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain stage 2, 0 to 12 dB into the 2 pF load} -640 -880 0 0 0.4 0.4 {}
C {ipin.sym} -640 -520 0 0 {name=p1 lab=inp}
C {ipin.sym} 560 -520 0 1 {name=p2 lab=inn}
C {opin.sym} 600 -600 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -600 0 1 {name=p4 lab=outn}
C {ipin.sym} -640 -210 0 0 {name=p5 lab=sw[1:0]}
C {ipin.sym} -640 -700 0 0 {name=p6 lab=vbp}
C {ipin.sym} -640 70 0 0 {name=p7 lab=vbn}
C {iopin.sym} -640 -760 0 1 {name=p8 lab=vdd}
C {iopin.sym} -640 160 0 1 {name=p9 lab=vss}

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
T {0 dB from n gm Rs and the tail ro} 40 -430 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 -210 3 1 {name=RS1P w=1e-6 l=61.74e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 3 1 {name=MS1 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=31.9p ad=30.4p ps=182.8u pd=172.2u}
C {sg13g2_pr/rsil.sym} 200 -210 3 1 {name=RS1N w=1e-6 l=61.74e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 -390 -340 -210 {lab=sp}
N -340 -210 -230 -210 {lab=sp}
N -170 -210 -30 -210 {lab=a1}
N 30 -210 170 -210 {lab=b1}
N 230 -210 340 -210 {lab=sn}
N 340 -390 340 -210 {lab=sn}
C {lab_wire.sym} -80 -210 0 0 {name=l6 lab=a1}
C {lab_wire.sym} 110 -210 0 0 {name=l7 lab=b1}
N 0 -250 0 -270 {lab=sw[0]}
C {lab_pin.sym} 0 -270 0 0 {name=l8 lab=sw[0]}
N 0 -210 0 -140 {lab=vss}
C {lab_pin.sym} 0 -140 0 0 {name=l9 lab=vss}
T {matches RS1N} -250 -250 0 0 0.2 0.2 {}
T {Ron 8 ohm} 20 -290 0 0 0.2 0.2 {}
T {6 dB branch less Ron} 150 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -240 -30 3 1 {name=RS2P w=1e-6 l=14.31e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 3 1 {name=MS2 l=0.13u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=62.3p ad=60.8p ps=354.9u pd=344.3u}
C {sg13g2_pr/rsil.sym} 170 -30 3 1 {name=RS2N w=1e-6 l=14.31e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 -210 -340 -30 {lab=sp}
N -340 -30 -270 -30 {lab=sp}
N -210 -30 -30 -30 {lab=a2}
N 30 -30 140 -30 {lab=b2}
N 200 -30 340 -30 {lab=sn}
N 340 -210 340 -30 {lab=sn}
C {lab_wire.sym} -80 -30 0 0 {name=l10 lab=a2}
C {lab_wire.sym} 100 -30 0 0 {name=l11 lab=b2}
N 0 -70 0 -90 {lab=sw[1]}
C {lab_pin.sym} 0 -90 0 0 {name=l12 lab=sw[1]}
N 0 -30 0 40 {lab=vss}
C {lab_pin.sym} 0 40 0 0 {name=l13 lab=vss}
T {matches RS2N} -300 -70 0 0 0.2 0.2 {}
T {Ron 4 ohm} 20 -110 0 0 0.2 0.2 {}
T {12 dB branch
less Ron} 140 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -360 70 0 0 {name=MTP l=3u w=1152u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=221.6p ad=218.9p ps=1219u pd=1201u}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 70 0 1 {name=MTN l=3u w=1152u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=221.6p ad=218.9p ps=1219u pd=1201u}
N -340 -30 -340 40 {lab=sp}
N 340 -30 340 40 {lab=sn}
N -640 70 -380 70 {lab=vbn}
N 380 70 420 70 {lab=vbn}
C {lab_pin.sym} 420 70 2 0 {name=l14 lab=vbn}
N -340 100 -340 130 {lab=vss}
N -340 130 -340 160 {lab=vss}
N -340 70 -320 70 {lab=vss}
N -320 70 -320 130 {lab=vss}
N -320 130 -340 130 {lab=vss}
N 340 100 340 130 {lab=vss}
N 340 130 340 160 {lab=vss}
N 340 70 320 70 {lab=vss}
N 320 70 320 130 {lab=vss}
N 320 130 340 130 {lab=vss}
N -640 160 -340 160 {lab=vss}
N -340 160 340 160 {lab=vss}
T {matches MTN} -600 30 0 0 0.2 0.2 {}
T {L = 3 um like every vbn user, 128 fingers, 0.8 mA} 400 30 0 0 0.2 0.2 {}

T {Both switches sit mid-branch at the source
common mode, so their Ron does not move
with the signal.} 440 -250 0 0 0.2 0.2 {}
