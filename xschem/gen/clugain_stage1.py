"""clugain stage 1 schematic."""

from .sheet import Sheet

PORTS = [("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"), ("in", "sw[2:0]"),
         ("in", "vbp"), ("in", "vbn"), ("inout", "vdd"), ("inout", "vss")]


def build():
    # six digits keep the junctions as they were first netlisted
    sheet = Sheet("clugain_stage1", "clugain stage 1", __file__, digits=6)
    sheet.ports(PORTS, y=-400)

    # loads and bleeds
    sheet.rsil("RL1", 0, -600, "vdd", "outp", 1, l=360, note="2.5 kohm, 72% bleed share at ss_hot_rbcs")
    sheet.rsil("RL2", 400, -600, "vdd", "outn", 1, l=360, note="matches RL1")
    sheet.mos("pmos", "MB1", 0, -800, "outp", "vbp", "vdd", "vdd", 240, 1, 24,
              "Vdsat 0.23 V at 0.4 mA, ss_hot_rbcs")
    sheet.mos("pmos", "MB2", 400, -800, "outn", "vbp", "vdd", "vdd", 240, 1, 24, "matches MB1")

    # input pair
    sheet.mos("nmos", "M1", 0, -400, "outn", "inp", "sp", "vss", 200, 0.5, 20, "2.5 uA/um, matches bias core")
    sheet.mos("nmos", "M2", 400, -400, "outp", "inn", "sn", "vss", 200, 0.5, 20, "matches M1")

    # tails
    sheet.mos("nmos", "MT1", 0, 0, "sp", "vbn", "vss", "vss", 200, 0.5, 40, "40 fingers of 12.5 uA")
    sheet.mos("nmos", "MT2", 400, 0, "sn", "vbn", "vss", "vss", 200, 0.5, 40, "matches MT1")

    # degeneration, code 0
    sheet.rsil("RS0", 800, -400, "sp", "sn", 1, l=762, note="0 dB with n = 1.1 at tt")

    # 6 dB branch
    sheet.rsil("RS1P", 1000, -400, "sp", "d1p", 1, l=134, note="6 dB with RS0")
    sheet.mos("nmos", "MS1", 1000, -250, "d1p", "sw[0]", "d1n", "vss", 20, 0.13, 2, "Ron 4% of branch")
    sheet.rsil("RS1N", 1000, -100, "d1n", "sn", 1, l=134, note="matches RS1P")

    # 12 dB branch
    sheet.rsil("RS2P", 1400, -400, "sp", "d2p", 1, l=37.6, note="12 dB with RS0 and RS1")
    sheet.mos("nmos", "MS2", 1400, -250, "d2p", "sw[1]", "d2n", "vss", 80, 0.13, 8, "Ron 4% of branch")
    sheet.rsil("RS2N", 1400, -100, "d2n", "sn", 1, l=37.6, note="matches RS2P")

    # 18 dB switch
    sheet.mos("nmos", "MS3", 1800, -250, "sp", "sw[2]", "sn", "vss", 400, 0.13, 40, "shorts the sources, 18 dB")

    sheet.text(800, 100, "The switches sit at the middle of each branch, on the differential ground, "
               "so their Ron does not move with the signal.")
    return [sheet.save()]


if __name__ == "__main__":
    build()
