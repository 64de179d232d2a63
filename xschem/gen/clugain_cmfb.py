"""clugain CMFB schematics, one per stage."""

from .sheet import Sheet

PORTS = [("in", "outp"), ("in", "outn"), ("in", "vcm"), ("out", "vbp"), ("in", "vbn"),
         ("inout", "vdd"), ("inout", "vss")]


def cmfb(cell, stage, sense_ohms, sense_note):
    sheet = Sheet(cell, f"clugain CMFB for stage {stage}", __file__)
    sheet.ports(PORTS, y=0)

    # output CM sense
    sheet.rsil("RSP", 0, -300, "outp", "sense", 0.5, ohms=sense_ohms, note=sense_note)
    sheet.rsil("RSN", 0, -150, "outn", "sense", 0.5, ohms=sense_ohms, note="matches RSP")

    # mirror load
    sheet.mos("pmos", "MP1", 300, -300, "mirror", "mirror", "vdd", "vdd", 6, 1, 1, "near bleed density at tt")
    sheet.mos("pmos", "MP2", 700, -300, "vbp", "mirror", "vdd", "vdd", 6, 1, 1, "matches MP1")

    # input pair
    sheet.mos("nmos", "MA", 300, 0, "mirror", "sense", "tail", "vss", 2, 2, 1, "gm 60 uS, tail node above 0.2 V")
    sheet.mos("nmos", "MB", 700, 0, "vbp", "vcm", "tail", "vss", 2, 2, 1, "matches MA")

    # tail
    sheet.mos("nmos", "MT", 500, 300, "tail", "vbn", "vss", "vss", 5, 0.5, 1, "one finger on vbn, 12.5 uA")

    # dominant pole
    sheet.cap_cmim("CC", 1100, -100, "vbp", "vdd", 45, "3 pF, dominant pole with bleed gates")
    return sheet.save()


def build():
    return [cmfb("clugain_cmfb1", 1, 6200, "6.2 kohm, 2.5 RL of stage 1"),
            cmfb("clugain_cmfb2", 2, 3450, "3.45 kohm, 3 RL of stage 2")]


if __name__ == "__main__":
    build()
