"""clugain bias schematic."""

from .sheet import Sheet

PORTS = [("in", "ibias"), ("out", "vbn"), ("inout", "vdd"), ("inout", "vss")]


def build():
    sheet = Sheet("clugain_bias", "clugain bias", __file__)
    sheet.ports(PORTS, y=-300)
    sheet.text(-400, -400, "Constant-gm reference for every tail")

    # PMOS mirror
    sheet.mos("pmos", "MP1", 0, -200, "core_n", "core_p", "vdd", "vdd", 10, 2, 2, "long L so the copies match")
    sheet.mos("pmos", "MP2", 400, -200, "core_p", "core_p", "vdd", "vdd", 10, 2, 2, "diode of the mirror")
    sheet.mos("pmos", "MP3", 800, -200, "vbn", "core_p", "vdd", "vdd", 10, 2, 2, "copy into the vbn reference")
    sheet.mos("pmos", "MP4", 1200, -200, "cascode", "core_p", "vdd", "vdd", 5, 2, 1,
              "half current for the cascode bias")

    # cascodes
    sheet.mos("nmos", "MC1", 0, -50, "core_n", "cascode", "drain_1", "vss", 20, 0.5, 4, "holds M1 drain near 0.2 V")
    sheet.mos("nmos", "MC2", 400, -50, "core_p", "cascode", "drain_2", "vss", 20, 0.5, 4,
              "same as MC1, so M2 drain follows")
    sheet.mos("nmos", "MCB", 1200, 0, "cascode", "cascode", "vss", "vss", 2, 4, 1, "weak diode, sets the cascode gates")

    # beta multiplier
    sheet.mos("nmos", "M1", 0, 100, "drain_1", "core_n", "vss", "vss", 5, 0.5, 1, "2.5 uA/um, matches both pairs")
    sheet.mos("nmos", "M2", 400, 100, "drain_2", "core_n", "rb_top", "vss", 20, 0.5, 4, "four times M1")
    sheet.rsil("RB", 420, 220, "rb_top", "vss", 0.5, l=358, note="sets 12.5 uA and gm of M1")

    # output reference
    sheet.mos("nmos", "MREF", 800, 0, "vbn", "vbn", "vss", "vss", 5, 0.5, 1, "one tail finger at 12.5 uA")

    # start-up
    sheet.mos("nmos", "MS", 0, 400, "core_p", "ibias", "vss", "vss", 2, 1, 1,
              "pulls the PMOS gates down while the core is off")
    sheet.mos("nmos", "MX", 400, 400, "ibias", "core_n", "vss", "vss", 20, 0.5, 4, "sinks IBIAS once M1 carries 2.5 uA")

    sheet.text(0, 500, "While the core is off nothing sinks IBIAS, so ibias rises and MS starts the mirror. "
               "Once the core runs, MX takes all of IBIAS and holds ibias near vss, which turns MS off.")
    sheet.text(0, 560, "MC1 and MC2 keep the drains of M1 and M2 level over the supply range. "
               "Without them DIBL at L = 0.5 um moves gm by about 10% between 1.08 and 1.32 V.")
    return [sheet.save()]


if __name__ == "__main__":
    build()
