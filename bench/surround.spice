* clugain bench surround: the next stage's load, the source, VCM and IBIAS around a channel or a
* block bench whose input nodes are inp, inn and whose last outputs are outp, outn. The decks
* set vdd, vdd_ref, iref and the source voltages src_p, src_n.

* next stage, 2 pF between the outputs: a 36.5 um square of the kit's MIM at 1.5 fF/um^2
xload outp outn cap_cmim w=36.5u l=36.5u

* 50 ohm source per side, noiseless so that .noise gives the amplifier's own figure
rsp src_p inp r=50 noisy=0
rsn src_n inn r=50 noisy=0

* VCM through 1 kohm, a reference's output resistance: VCM draws no DC current, and the
* output common mode would move if a block drew any
vvcm vcm_src 0 0.7
rvcm vcm_src vcm 1k

* IBIAS from a PMOS mirror on VDD, 1:1; L = 2 um for output resistance, which holds IBIAS within
* 10.07 to 10.17 uA over the locked corners (gain bench); iref is set by each deck
xmirror_ref mirror mirror vdd_ref vdd_ref sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirror_out ibias mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
