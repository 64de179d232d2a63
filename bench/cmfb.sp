* clugain cmfb: loop gain of both CM loops by double injection at the bleed gates

.include fixture.spice

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

vsp src_p 0 dc 0.7
vsn src_n 0 dc 0.7

vg2 gate2 0 dc {vdd}
vg1 gate1 0 dc 0
vg0 gate0 0 dc {vdd}
vf2 fine2 0 dc 0
vf1 fine1 0 dc 0
vf0 fine0 0 dc 0
* the offset loop open unless a row sets dcoc = 1
.param dcoc=0
vdcoc loop_enable 0 dc {vdd * dcoc}

* The channel with both CM loops open at the bleed gates. Each break holds a zero-volt
* injection source, so the DC path stays closed.
.subckt clugain_open inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vbp1 bleed1 vbp2 bleed2 vdd vss
xch inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vbp1 bleed1 vbp2 bleed2 outp outn vdd vss clugain_channel
.ends clugain_open

* floating 2 pF next stage (xload in surround.spice)
xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vbp1 bleed1 vbp2 bleed2 vdd 0 clugain_open
vinj1 bleed1 vbp1 dc 0 ac 0
iinj1 0 bleed1 dc 0 ac 0
vinj2 bleed2 vbp2 dc 0 ac 0
iinj2 0 bleed2 dc 0 ac 0

* 4 pF from each output to ground (51.6 um squares of the kit's MIM): the same differential
* load, with common-mode current. Its own
* supply keeps the supply balance of xdut in probes.spice.
vdd_g vdd_g 0 {vdd}
xgnd inp_g inn_g outp_g outn_g g2 g1 g0 f2 f1 f0 dcoc vcm_g ibias_g vbp1_g bleed1_g vbp2_g bleed2_g vdd_g 0 clugain_open
xload_p outp_g 0 cap_cmim w=51.6u l=51.6u
xload_n outn_g 0 cap_cmim w=51.6u l=51.6u
rsp_g src_p inp_g r=50 noisy=0
rsn_g src_n inn_g r=50 noisy=0
rvcm_g vcm_src vcm_g 1k
xmirror_out_g ibias_g mirror vdd_g vdd_g sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vshort1_g bleed1_g vbp1_g dc 0
vinj2_g bleed2_g vbp2_g dc 0 ac 0
iinj2_g 0 bleed2_g dc 0 ac 0

.control
op
.endc

.include probes.spice

.control
set wr_singlescale
set wr_vecnames

* loop1
alter vinj1 acmag = 1
ac dec 20 1k 10g
let va_re = real(v(vbp1))
let va_im = imag(v(vbp1))
let vb_re = real(v(bleed1))
let vb_im = imag(v(bleed1))
wrdata loop1_voltage.txt va_re va_im vb_re vb_im
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 1k 10g
let ia_re = real(i(vinj1))
let ia_im = imag(i(vinj1))
let ib_re = 1 - ia_re
let ib_im = -ia_im
wrdata loop1_current.txt ia_re ia_im ib_re ib_im
alter iinj1 acmag = 0

* loop2 floating
alter vinj2 acmag = 1
ac dec 20 1k 10g
let va_re = real(v(vbp2))
let va_im = imag(v(vbp2))
let vb_re = real(v(bleed2))
let vb_im = imag(v(bleed2))
wrdata loop2_floating_voltage.txt va_re va_im vb_re vb_im
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 1k 10g
let ia_re = real(i(vinj2))
let ia_im = imag(i(vinj2))
let ib_re = 1 - ia_re
let ib_im = -ia_im
wrdata loop2_floating_current.txt ia_re ia_im ib_re ib_im
alter iinj2 acmag = 0

* loop2 grounded
alter vinj2_g acmag = 1
ac dec 20 1k 10g
let va_re = real(v(vbp2_g))
let va_im = imag(v(vbp2_g))
let vb_re = real(v(bleed2_g))
let vb_im = imag(v(bleed2_g))
wrdata loop2_grounded_voltage.txt va_re va_im vb_re vb_im
alter vinj2_g acmag = 0
alter iinj2_g acmag = 1
ac dec 20 1k 10g
let ia_re = real(i(vinj2_g))
let ia_im = imag(i(vinj2_g))
let ib_re = 1 - ia_re
let ib_im = -ia_im
wrdata loop2_grounded_current.txt ia_re ia_im ib_re ib_im
alter iinj2_g acmag = 0
.endc
.end
