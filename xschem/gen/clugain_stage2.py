"""clugain stage 2 schematic."""

from .sheet import Sheet

PORTS = [("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"), ("in", "sw[1:0]"),
         ("in", "vbp"), ("in", "vbn"), ("inout", "vdd"), ("inout", "vss")]


def build():
    sheet = Sheet("clugain_stage2", "clugain stage 2", __file__)
    sheet.ports(PORTS, y=0)

    # loads and bleeds
    sheet.rsil("RLP", 500, -300, "vdd", "outp", 1, ohms=1150, note="1150 ohm, bleed share 16% at ff_cold_rwcs")
    sheet.rsil("RLN", 0, -300, "vdd", "outn", 1, ohms=1150, note="matches RLP")
    sheet.mos("pmos", "MBP", 750, -300, "outp", "vbp", "vdd", "vdd", 400, 1.0, 40,
              "long L for ro, Vdsat 0.22 V at 65% share")
    sheet.mos("pmos", "MBN", 250, -300, "outn", "vbp", "vdd", "vdd", 400, 1.0, 40, "matches MBP")

    # input pair
    sheet.mos("nmos", "M1", 0, 0, "outn", "inp", "sp", "vss", 320, 0.5, 64, "matches M2")
    sheet.mos("nmos", "M2", 500, 0, "outp", "inn", "sn", "vss", 320, 0.5, 64, "2.5 uA/um at L = 0.5u, tracks bias core")

    # tails
    sheet.mos("nmos", "MTP", 0, 300, "sp", "vbn", "vss", "vss", 320, 0.5, 64, "matches MTN")
    sheet.mos("nmos", "MTN", 500, 300, "sn", "vbn", "vss", "vss", 320, 0.5, 64, "64 fingers on vbn, 0.8 mA")

    # degeneration, always in
    sheet.rsil("RS0P", 1000, 0, "sp", "m0", 1, ohms=2045 / 2, note="half of the 0 dB resistor")
    sheet.rsil("RS0N", 1000, 150, "m0", "sn", 1, ohms=2045 / 2, note="0 dB with n gm Rs and tail ro")

    # 6 dB branch
    sheet.rsil("RS1P", 1300, 0, "sp", "a1", 1, ohms=864 / 2, note="matches RS1N")
    sheet.mos("nmos", "MS1", 1300, 150, "a1", "sw[0]", "b1", "vss", 160, 0.13, 32, "Ron 8 ohm")
    sheet.rsil("RS1N", 1300, 300, "b1", "sn", 1, ohms=864 / 2, note="6 dB branch, Ron taken out")

    # 12 dB branch
    sheet.rsil("RS2P", 1700, 0, "sp", "a2", 1, ohms=208.8 / 2, note="matches RS2N")
    sheet.mos("nmos", "MS2", 1700, 150, "a2", "sw[1]", "b2", "vss", 320, 0.13, 64, "mid-branch at source CM, Ron 4 ohm")
    sheet.rsil("RS2N", 1700, 300, "b2", "sn", 1, ohms=208.8 / 2, note="12 dB branch, Ron taken out")
    return [sheet.save()]


if __name__ == "__main__":
    build()
