from . import clugain_bias, clugain_cmfb, clugain_stage1, clugain_stage2
from .sheet import XSCHEM_DIR

for generator in (clugain_stage1, clugain_stage2, clugain_cmfb, clugain_bias):
    for path in generator.build():
        print(path.relative_to(XSCHEM_DIR.parent))
