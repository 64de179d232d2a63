* clugain bench fixture: source, load, common mode and bias current around xdut

.include ../netlist/clugain.spice

* next stage, 2 pF between the outputs
xload outp outn cap_cmim w=36.5u l=36.5u

* 50 ohm source per side, noiseless so that .noise gives the amplifier's own figure
rsp src_p inp r=50 noisy=0
rsn src_n inn r=50 noisy=0

* gain pins through 1 kohm
rg2 gate2 g2 1k
rg1 gate1 g1 1k
rg0 gate0 g0 1k

* VCM through 1 kohm
vvcm vcm_src 0 0.7
rvcm vcm_src vcm 1k

* IBIAS from a PMOS mirror on VDD; iref is set by each deck
xmirror_ref mirror mirror vdd_ref vdd_ref sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirror_out ibias mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
