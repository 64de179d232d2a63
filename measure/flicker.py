"""Gate-referred flicker noise of the kit's lv MOS devices from their PSP parameters and gate area."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .records import MeasureError

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
VACUUM_PERMITTIVITY = 8.8541878128e-12

# our device name and the kit's parameter prefix
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}
PARAMETER_FILE = "sg13g2_moslv_parm.lib"
# PSP's default exponent of the noise length offset
ALPNOI_DEFAULT = 2.0
NEEDED = ("nfalw", "nfblw", "nfclw", "lintnoi", "toxo", "epsroxo")


@dataclass
class Flicker:
    nfalw: float
    nfblw: float
    nfclw: float
    lintnoi: float
    alpnoi: float
    oxide_capacitance: float


def corner_section(header_text):
    """Path and section of the lv MOS corner library that a run's header loads."""
    found = re.findall(r"^\s*\.lib\s+(\S*cornerMOSlv\.lib)\s+(\w+)", header_text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the header loads {len(found)} lv MOS corner sections, not one")
    return Path(found[0][0]), found[0][1]


def section_parameters(text, section):
    """The .param values of one .LIB section."""
    match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\s*$",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"no section {section} in the corner library")
    values = {}
    for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", match.group(1), re.MULTILINE):
        values[name.lower()] = number(value, name)
    return values


def model_parameters(text, model):
    """name = value pairs of one .model card, continuation lines included, names in lower case."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\.model\s+{re.escape(model)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise MeasureError(f"no model {model} in the parameter file")
    card = [lines[start].split(None, 3)[3] if len(lines[start].split(None, 3)) > 3 else ""]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        card.append(line[1:])
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(card))}


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text} is not a number") from None


def scaled(text, corner, name):
    """A card value, plain or a number times one corner parameter ('2.24e-09*sg13g2_lv_nmos_toxo')."""
    text = text.strip("'")
    if "*" not in text:
        return number(text, name)
    base, factor = (part.strip() for part in text.split("*", 1))
    if factor.lower() not in corner:
        raise MeasureError(f"{name} uses {factor}, which the corner section does not set")
    return number(base, name) * corner[factor.lower()]


def kit_flicker(header_text):
    """Flicker parameters of the lv NMOS and PMOS at the corner that the header loads."""
    library, section = corner_section(header_text)
    if not library.is_file():
        raise MeasureError(f"{library} is missing")
    parameter_file = library.parent / PARAMETER_FILE
    if not parameter_file.is_file():
        raise MeasureError(f"{parameter_file} is missing")
    corner = section_parameters(library.read_text(), section)
    cards = parameter_file.read_text()

    found = {}
    for device, prefix in MODELS.items():
        card = model_parameters(cards, f"{prefix}_psp")
        missing = [name for name in NEEDED if name not in card]
        if missing:
            raise MeasureError(f"{prefix}_psp has no {', '.join(missing)}")
        toxo = scaled(card["toxo"], corner, "toxo")
        found[device] = Flicker(
            nfalw=number(card["nfalw"], "nfalw"),
            nfblw=number(card["nfblw"], "nfblw"),
            nfclw=number(card["nfclw"], "nfclw"),
            lintnoi=number(card["lintnoi"], "lintnoi"),
            alpnoi=number(card["alpnoi"], "alpnoi") if "alpnoi" in card else ALPNOI_DEFAULT,
            oxide_capacitance=VACUUM_PERMITTIVITY * number(card["epsroxo"], "epsroxo") / toxo,
        )
    return found


def gate_density(flicker, area, length, drain_current, gm, temp_k, frequency):
    """Gate-referred flicker density in V^2/Hz of a group of devices of one length and total gate area.

    The strong-inversion form of PSP's flicker model: phit q^2 NF(N) / (Cox^2 f), with NF scaled by
    the area (1 um^2 reference) and the noise length offset, and N the inversion charge density
    Cox Id / (q gm). PSP clips a negative NFC to zero, and so do we. The edge devices' own flicker
    is left out (its coefficient is three orders below NFA).
    """
    if min(area, length, drain_current, gm, temp_k, frequency) <= 0:
        raise MeasureError("a flicker density needs a positive area, length, current, gm, temperature and frequency")
    phit = BOLTZMANN * temp_k / ELECTRON
    cox = flicker.oxide_capacitance
    length_factor = (1 - 2 * flicker.lintnoi / length) ** -flicker.alpnoi
    scale = length_factor * 1e-12 / area
    charge = cox * drain_current / (gm * ELECTRON)
    coefficient = scale * (flicker.nfalw + flicker.nfblw * charge + max(flicker.nfclw, 0.0) * charge**2)
    return phit * ELECTRON**2 * coefficient / (cox**2 * frequency)


def nv_per_rthz(density):
    return math.sqrt(density) * 1e9
