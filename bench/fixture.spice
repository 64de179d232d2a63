* clugain bench fixture: the channel's top level, its surround, and its gain pins

.include ../netlist/clugain.spice
.include surround.spice

* gain and fine pins through 1 kohm, between the output resistances of the kit's buf_8 and buf_1
* (0.35 and 2.8 kohm, the load slopes of their typical delay tables)
rg2 gate2 g2 1k
rg1 gate1 g1 1k
rg0 gate0 g0 1k
rf2 fine2 f2 1k
rf1 fine1 f1 1k
rf0 fine0 f0 1k
* DCOC through 1 kohm like the gain pins
rdcoc loop_enable dcoc 1k
