v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain stage 1, 0 to 18 dB in 6 dB steps} -640 -880 0 0 0.4 0.4 {}
C {ipin.sym} -640 -520 0 0 {name=p1 lab=inp}
C {ipin.sym} 560 -520 0 1 {name=p2 lab=inn}
C {opin.sym} 600 -600 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -600 0 1 {name=p4 lab=outn}
C {ipin.sym} -640 -210 0 0 {name=p5 lab=sw[2:0]}
C {ipin.sym} -640 -700 0 0 {name=p6 lab=vbp}
C {ipin.sym} -640 250 0 0 {name=p7 lab=vbn}
C {iopin.sym} -640 -760 0 1 {name=p8 lab=vdd}
C {iopin.sym} -640 340 0 1 {name=p9 lab=vss}

N -640 -760 -440 -760 {lab=vdd}
N -440 -760 -360 -760 {lab=vdd}
N -360 -760 -340 -760 {lab=vdd}
N -340 -760 340 -760 {lab=vdd}
N 340 -760 360 -760 {lab=vdd}
N 360 -760 440 -760 {lab=vdd}

C {sg13g2_pr/rsil.sym} -440 -700 0 1 {name=RL2 w=1e-6 l=360e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -700 0 1 {name=MB2 l=1u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.6p ad=45.6p ps=269.72u pd=249.12u}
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
T {matches RL1} -600 -650 0 0 0.2 0.2 {}
T {matches MB1} -290 -690 0 0 0.2 0.2 {}

N -300 -700 300 -700 {lab=vbp}
C {lab_wire.sym} 0 -700 0 0 {name=l1 lab=vbp}

C {sg13g2_pr/sg13_lv_pmos.sym} 320 -700 0 0 {name=MB1 l=1u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.6p ad=45.6p ps=269.72u pd=249.12u}
C {sg13g2_pr/rsil.sym} 440 -700 0 0 {name=RL1 w=1e-6 l=360e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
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
T {0.4 mA bleed, Vdsat 0.23 V at ss_hot_rbcs} 90 -690 0 0 0.2 0.2 {}
T {2.5 kohm, bleed takes 72% at ss_hot_rbcs} 540 -740 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -360 -520 0 0 {name=M1 l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41p ad=38p ps=228.2u pd=207.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -520 0 1 {name=M2 l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41p ad=38p ps=228.2u pd=207.6u}
N -640 -520 -380 -520 {lab=inp}
N 380 -520 560 -520 {lab=inn}
N -340 -520 340 -520 {lab=vss}
C {lab_wire.sym} -140 -520 0 0 {name=l2 lab=vss}
N -340 -490 -340 -390 {lab=sp}
N 340 -490 340 -390 {lab=sn}
C {lab_wire.sym} -340 -460 0 0 {name=l3 lab=sp}
C {lab_wire.sym} 340 -460 0 1 {name=l4 lab=sn}
T {2.5 uA/um like the bias core} -600 -560 0 0 0.2 0.2 {}
T {matches M1} 400 -560 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 0 -390 3 0 {name=RS0 w=1e-6 l=465e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 -390 -30 -390 {lab=sp}
N 30 -390 340 -390 {lab=sn}
T {0 dB at tt, sized by simulation beside the long tails' ro} 50 -370 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -200 -210 3 1 {name=RS1P w=1e-6 l=127.3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 3 1 {name=MS1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/rsil.sym} 200 -210 3 1 {name=RS1N w=1e-6 l=127.3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 -390 -340 -210 {lab=sp}
N -340 -210 -230 -210 {lab=sp}
N -170 -210 -30 -210 {lab=d1p}
N 30 -210 170 -210 {lab=d1n}
N 230 -210 340 -210 {lab=sn}
N 340 -390 340 -210 {lab=sn}
C {lab_wire.sym} -80 -210 0 0 {name=l5 lab=d1p}
C {lab_wire.sym} 110 -210 0 0 {name=l6 lab=d1n}
N 0 -250 0 -270 {lab=sw[0]}
C {lab_pin.sym} 0 -270 0 0 {name=l7 lab=sw[0]}
N 0 -210 0 -140 {lab=vss}
C {lab_pin.sym} 0 -140 0 0 {name=l8 lab=vss}
T {6 dB with RS0} -250 -250 0 0 0.2 0.2 {}
T {Ron 4% of the branch} 20 -290 0 0 0.2 0.2 {}
T {matches RS1P} 160 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} -240 -30 3 1 {name=RS2P w=1e-6 l=35.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 3 1 {name=MS2 l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {sg13g2_pr/rsil.sym} 160 -30 3 1 {name=RS2N w=1e-6 l=35.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -340 -210 -340 -30 {lab=sp}
N -340 -30 -270 -30 {lab=sp}
N -210 -30 -30 -30 {lab=d2p}
N 30 -30 130 -30 {lab=d2n}
N 190 -30 340 -30 {lab=sn}
N 340 -210 340 -30 {lab=sn}
C {lab_wire.sym} -80 -30 0 0 {name=l9 lab=d2p}
C {lab_wire.sym} 100 -30 0 0 {name=l10 lab=d2n}
N 0 -70 0 -90 {lab=sw[1]}
C {lab_pin.sym} 0 -90 0 0 {name=l11 lab=sw[1]}
N 0 -30 0 40 {lab=vss}
C {lab_pin.sym} 0 40 0 0 {name=l12 lab=vss}
T {12 dB with RS0 and RS1} -320 -70 0 0 0.2 0.2 {}
T {Ron 4% of the branch} 20 -110 0 0 0.2 0.2 {}
T {matches RS2P} 120 -70 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 3 1 {name=MS3 l=0.13u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=79p ad=76p ps=435.8u pd=415.2u}
N -340 -30 -340 150 {lab=sp}
N -340 150 -30 150 {lab=sp}
N 30 150 340 150 {lab=sn}
N 340 -30 340 150 {lab=sn}
N 0 110 0 90 {lab=sw[2]}
C {lab_pin.sym} 0 90 0 0 {name=l13 lab=sw[2]}
N 0 150 0 220 {lab=vss}
C {lab_pin.sym} 0 220 0 0 {name=l14 lab=vss}
T {shorts sp to sn for 18 dB} 20 70 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -360 250 0 0 {name=MT1 l=3u w=720u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=139.5p ad=136.8p ps=769u pd=750.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 250 0 1 {name=MT2 l=3u w=720u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=139.5p ad=136.8p ps=769u pd=750.4u}
N -340 150 -340 220 {lab=sp}
N 340 150 340 220 {lab=sn}
N -640 250 -380 250 {lab=vbn}
N 380 250 420 250 {lab=vbn}
C {lab_pin.sym} 420 250 2 0 {name=l15 lab=vbn}
N -340 280 -340 310 {lab=vss}
N -340 310 -340 340 {lab=vss}
N -340 250 -320 250 {lab=vss}
N -320 250 -320 310 {lab=vss}
N -320 310 -340 310 {lab=vss}
N 340 280 340 310 {lab=vss}
N 340 310 340 340 {lab=vss}
N 340 250 320 250 {lab=vss}
N 320 250 320 310 {lab=vss}
N 320 310 340 310 {lab=vss}
N -640 340 -340 340 {lab=vss}
N -340 340 340 340 {lab=vss}
T {L = 3 um like every vbn user, 80 fingers of 6.25 uA} -600 210 0 0 0.2 0.2 {}
T {matches MT1} 400 210 0 0 0.2 0.2 {}

T {Each switch sits at the middle of its branch,
on the differential ground, so its Ron does
not move with the signal.} 440 -250 0 0 0.2 0.2 {}
