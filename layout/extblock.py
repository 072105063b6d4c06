"""EXTBlock for the rppd devices that Magic writes"""

# Magic writes rppd without its EXTBlock layer (111/0), which the kit's LVS
# needs to see a resistor. The block covers pSD and SalBlock of each rppd cell.
# Run as: klayout -b -rd gds=FILE -r layout/extblock.py
import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821
psd, salicide_block, extblock = layout.layer(14, 0), layout.layer(28, 0), layout.layer(111, 0)
mended = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = (pya.Region(cell.shapes(psd)) + pya.Region(cell.shapes(salicide_block))).merged()
        cell.shapes(extblock).insert(region)
        mended += 1
layout.write(gds)  # noqa: F821
print(f"extblock: EXTBlock added to {mended} rppd cells")
