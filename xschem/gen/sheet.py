"""Sheet writer for the clugain schematics."""

from pathlib import Path

XSCHEM_DIR = Path(__file__).resolve().parent.parent

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# MOS diffusion lengths in the kit layout, um
END_DIFFUSION = 0.34
SHARED_DIFFUSION = 0.38

# rsil at tt, from the kit model
RSIL_SHEET_OHMS = 7.0
RSIL_HEAD_OHM_UM = 4.5
RSIL_WIDTH_BIAS_UM = 0.01

# The kit symbols leave the junctions out of the netlist line, so every MOS overrides its
# format to pass as, ad, ps and pd.
MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def junctions(w, ng):
    """Source and drain areas (um2) and perimeters (um) of a w um wide device in ng fingers."""
    finger = w / ng
    if ng % 2:
        shared = (ng - 1) / 2
        area = finger * (END_DIFFUSION + shared * SHARED_DIFFUSION)
        perimeter = 2 * (finger * (shared + 1) + END_DIFFUSION + shared * SHARED_DIFFUSION)
        return area, area, perimeter, perimeter

    # even ng puts both outer ends on the source
    shared = (ng - 2) / 2
    source_area = finger * (2 * END_DIFFUSION + shared * SHARED_DIFFUSION)
    drain_area = finger * SHARED_DIFFUSION / 2 * ng
    source_perimeter = 2 * (finger * (2 + shared) + 2 * END_DIFFUSION + shared * SHARED_DIFFUSION)
    drain_perimeter = (finger + SHARED_DIFFUSION) * ng
    return source_area, drain_area, source_perimeter, drain_perimeter


def rsil_length(ohms, w):
    """Length in um of an rsil of w um that gives ohms at tt."""
    return (ohms - 2 * RSIL_HEAD_OHM_UM / w) / RSIL_SHEET_OHMS * (w + RSIL_WIDTH_BIAS_UM)


class Sheet:
    """One cell, placed by coordinates and wired by net labels only.

    Sizes are written as the script gives them. Junctions are rounded to `digits`
    significant digits.
    """

    def __init__(self, cell, title, script, digits=4):
        self.cell = cell
        self.title = f"{title}, typed out by xschem/gen/{Path(script).name}"
        self.digits = digits
        self.lines = []
        self.labels = 0
        self.top = 0

    def _place(self, line, y):
        self.lines.append(line)
        self.top = min(self.top, y)

    def _number(self, value):
        return f"{value:.{self.digits}g}"

    def ports(self, ports, y, x=-400):
        """Pins in netlist order, given as (direction, net)."""
        for index, (direction, net) in enumerate(ports):
            symbol = PIN_SYMBOLS[direction]
            self._place(f"C {{{symbol}.sym}} {x} {y + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}", y)

    def label(self, x, y, net, dx=0, dy=0):
        """Net label on the pin at (x, y), moved out by (dx, dy) on a short wire."""
        if dx or dy:
            self._place(f"N {x} {y} {x + dx} {y + dy} {{lab={net}}}", y)
        self.labels += 1
        self._place(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{self.labels} lab={net}}}", y + dy)

    def text(self, x, y, words, size=0.2):
        self._place(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}", y)

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng, note=None):
        model = f"sg13_lv_{kind}"
        source_area, drain_area, source_perimeter, drain_perimeter = junctions(w, ng)
        self._place(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 "
            f"model={model} spiceprefix=X\n{MOS_FORMAT}\n"
            f"as={self._number(source_area)}p ad={self._number(drain_area)}p "
            f"ps={self._number(source_perimeter)}u pd={self._number(drain_perimeter)}u}}", y)

        # the PMOS symbol has its source on top
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.label(x + 20, y - 30, top, dy=-20)
        self.label(x - 20, y, g, dx=-40)
        self.label(x + 20, y + 30, bottom, dy=20)
        self.label(x + 20, y, b)
        if note:
            self.text(x + 90, y - 20, note)

    def rsil(self, name, x, y, plus, minus, w, l=None, ohms=None, note=None):
        """rsil of w um, given either its length l in um or its resistance in ohms."""
        if l is None:
            l = round(rsil_length(ohms, w), 2)
        self._place(
            f"C {{sg13g2_pr/rsil.sym}} {x} {y} 0 0 {{name={name} w={w}e-6 l={l}e-6 model=rsil body=vss "
            f"spiceprefix=X b=0 m=1}}", y)
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        if note:
            self.text(x + 15, y - 55, note)

    def cap_cmim(self, name, x, y, plus, minus, side, note=None):
        self._place(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={side}e-6 l={side}e-6 "
            f"m=1 spiceprefix=X}}", y)
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        if note:
            self.text(x + 100, y - 20, note)

    def save(self):
        path = XSCHEM_DIR / f"{self.cell}.sch"
        title = f"T {{{self.title}}} -400 {self.top - 150} 0 0 0.4 0.4 {{}}\n"
        path.write_text(HEADER + title + "\n".join(self.lines) + "\n")
        return path
