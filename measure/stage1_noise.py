"""Stage-1 input noise at 1 MHz and code 5: the differential-pair formula against ngspice .noise."""

import math
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bias, flicker, stage1_points
from measure.decks import bench_deck, run
from measure.records import MeasureError, environment, read_values, report

BOLTZMANN = 1.380649e-23
FREQUENCY = 1e6

NAMES = [
    "s1_tail_a", "s1_bleed_a", "s1_id1_a", "s1_gm1_s", "s1_gmb_s", "s1_gm3_s", "s1_gds3_s",
    "s1_sfl1_a2", "s1_sfl3_a2", "s1_rl_ohm", "s1_rsense_ohm", "s1_rs0_ohm", "s1_rs1_ohm",
    "s1_rs2_ohm", "s1_gsw1_s", "s1_gsw2_s", "s1_gsw3_s", "s1_gain", "s1_onoise_v",
]


def thermal_density(gm1, gm3, rs, rl, temp_k):
    """Input-referred thermal noise of the pair, bleeds, degeneration and loads, in V^2/Hz."""
    kt = BOLTZMANN * temp_k
    pair_and_bleed = 8 * kt * (2 / (3 * gm1) + 2 * gm3 / (3 * gm1**2))
    degeneration = 4 * kt * 2 * rs
    load = 8 * kt / (gm1**2 * rl)
    return pair_and_bleed + degeneration + load


def flicker_density(pair_gate, bleed_gate, gm1, gm3):
    """Flicker of both pair devices and both bleeds at the input, from each side's gate-referred density."""
    return 2 * pair_gate + 2 * (gm3 / gm1) ** 2 * bleed_gate


def simulator_flicker(sfl1, sfl3, gm1, frequency):
    """The same from the simulator's 1 Hz drain noise of each side, printed beside the hand figure."""
    return 2 * (sfl1 + sfl3) / (frequency * gm1**2)


def degeneration_half(rs0, rs1, rs2, gsw1, gsw2, gsw3):
    """Half of the source-to-source resistance with every switch on."""
    conductance = 1 / rs0 + 1 / (rs1 + 1 / gsw1) + 1 / (rs2 + 1 / gsw2) + gsw3
    return 0.5 / conductance


def load_effective(rl, rsense, gds3):
    return 1 / (1 / rl + 1 / rsense + gds3)


def figures(values, temp_c, kit, geometry):
    """The hand figure and the simulator's, from the operating point, the kit's flicker parameters
    and the gate geometry {"pair": (area, length), "bleed": (area, length)} of one side."""
    if not values["s1_tail_a"] >= bias.HALF_DESIGN_A["i_tail1"]:
        raise MeasureError(f"stage-1 tail carries {values['s1_tail_a']:.3g} A: the bias is off")
    if values["s1_gain"] <= 0 or values["s1_onoise_v"] <= 0:
        raise MeasureError("stage-1 gain or output noise is not positive")

    gm1 = values["s1_gm1_s"]
    rs = degeneration_half(values["s1_rs0_ohm"], values["s1_rs1_ohm"], values["s1_rs2_ohm"],
                           values["s1_gsw1_s"], values["s1_gsw2_s"], values["s1_gsw3_s"])
    temp_k = temp_c + 273.15
    pair_gate = flicker.gate_density(kit[stage1_points.NMOS], *geometry["pair"], values["s1_id1_a"], gm1,
                                     temp_k, FREQUENCY)
    bleed_gate = flicker.gate_density(kit[stage1_points.PMOS], *geometry["bleed"], values["s1_bleed_a"],
                                      values["s1_gm3_s"], temp_k, FREQUENCY)
    hand_flicker = flicker_density(pair_gate, bleed_gate, gm1, values["s1_gm3_s"])
    density = thermal_density(gm1, values["s1_gm3_s"], rs, values["s1_rl_ohm"], temp_k) + hand_flicker
    hand_nv = math.sqrt(density) * 1e9
    sim_nv = values["s1_onoise_v"] / values["s1_gain"] * 1e9
    return {
        "gm1_ms": gm1 * 1e3,
        "gm3_ms": values["s1_gm3_s"] * 1e3,
        "gmb_ms": values["s1_gmb_s"] * 1e3,
        "rl_eff_ohm": load_effective(values["s1_rl_ohm"], values["s1_rsense_ohm"], values["s1_gds3_s"]),
        "rs_ohm": rs,
        "hand_flicker_nv": math.sqrt(hand_flicker) * 1e9,
        "sim_flicker_nv": math.sqrt(simulator_flicker(values["s1_sfl1_a2"], values["s1_sfl3_a2"], gm1,
                                                      FREQUENCY)) * 1e9,
        "hand_nv": hand_nv,
        "sim_nv": sim_nv,
        "hand_err_db": abs(20 * math.log10(hand_nv / sim_nv)),
    }


def control(groups):
    """The deck's control block: operating point, the probes of stage 1, its gain and its output noise."""
    lets, names = stage1_points.probes(groups)
    return [
        ".control",
        "op",
        *lets,
        "let s1_rsense_ohm = @n.xdut.xch.xcm1.xrsp.nr1[r_dc]",
        "let s1_cm_v = (v(xdut.xch.o1p) + v(xdut.xch.o1n)) / 2",
        *(f"print {name}" for name in names + ["s1_rsense_ohm", "s1_cm_v"]),
        "ac lin 1 1meg 1meg",
        "let s1_gain = abs(v(xdut.xch.o1p) - v(xdut.xch.o1n))",
        "print s1_gain",
        "noise v(xdut.xch.o1p, xdut.xch.o1n) vdiff lin 1 1meg 1meg",
        "setplot noise1",
        "let s1_onoise_v = mean(onoise_spectrum)",
        "print s1_onoise_v",
        ".endc",
    ]


def main():
    root = Path.cwd()
    work = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    temp_c = float(environment("SIGNOFF_TEMP"))
    work.mkdir(parents=True, exist_ok=True)

    # signoff points ngspice at its own spiceinit, which loads the kit's OSDI models.
    environment("SPICE_USERINIT_DIR")

    text = netlist.read_text()
    groups = stage1_points.points(stage1_points.read_cell(text, "clugain_stage1"))
    geometry = {group: stage1_points.gate_geometry(text, "clugain_stage1", groups[group]) for group in ("pair", "bleed")}
    kit = flicker.kit_flicker(header.read_text())
    log = run("stage1_noise.sp", work, bench_deck("stage-1 noise, code 5", header, netlist,
                                                  (root / "bench/stage1_noise.sp").resolve(), control(groups)))

    report(**figures(read_values(log, NAMES), temp_c, kit, geometry))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"stage1_noise: {error}")
