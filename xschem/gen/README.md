# Schematic generators

The clugain schematics in `xschem/` are typed out by the scripts in this folder. To change a
cell, we edit its script and type the sheet out again, because a hand edit to a `.sch` is lost
the next time the generators run. Every sheet says in its title which script wrote it.

Each script places its devices by coordinates and wires them with net labels only. The reason
for a size is written beside the device as a text note. The shared module `sheet.py` holds the
kit devices (`sg13_lv_nmos`, `sg13_lv_pmos`, `rsil`, `cap_cmim`), the MOS junction formulas and
the rsil length for a given resistance.

## Running

From the project root:

```
python3 -m xschem.gen
make netlists
```

One script can be run alone, for example `python3 -m xschem.gen.clugain_cmfb`.

## Cells

| Script | Writes | Sized by |
|---|---|---|
| `clugain_stage1.py` | `clugain_stage1.sch` | rsil lengths in um, junctions to 6 digits |
| `clugain_stage2.py` | `clugain_stage2.sch` | rsil resistances in ohm |
| `clugain_cmfb.py` | `clugain_cmfb1.sch`, `clugain_cmfb2.sch` | sense rsil of 6.2 kohm (stage 1) and 3.45 kohm (stage 2) |
| `clugain_bias.py` | `clugain_bias.sch` | rsil length in um |

The two CMFB cells differ only in the sense resistors, which are kept at 2 to 3 times the load
of their stage (RL is 2.48 kohm in stage 1 and 1.15 kohm in stage 2).

## Device formulas

An rsil of width w and length l (both in um) is taken as 7 l / (w + 0.01) + 9 / w ohm, which is
the kit model at tt including its two heads. A resistor given in ohms gets its length from this
formula, rounded to 0.01 um.

The MOS junctions follow the kit layout, with 0.34 um of diffusion at each outer end and
0.38 um between fingers. With an odd finger count the source and drain are equal. With an even
count both outer ends belong to the source. For example, stage 2 writes `M1` (320 um in 64
fingers) with as = 62.3p, ad = 60.8p, ps = 354.9u and pd = 344.3u.
