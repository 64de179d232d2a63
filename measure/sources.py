"""Names for where a figure's netlists came from."""

import re


def short_name(cell):
    match = re.fullmatch(r"clugain_stage(\d)", cell)
    return f"stage {match[1]}" if match else cell


def source_phrase(extracted, schematic):
    """Such as 'stage 1 extracted, other blocks schematic', from the cells of each kind."""
    extracted, schematic = sorted(extracted), sorted(schematic)
    if not extracted and not schematic:
        raise ValueError("no cells")
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    return " and ".join(map(short_name, extracted)) + " extracted, other blocks schematic"
