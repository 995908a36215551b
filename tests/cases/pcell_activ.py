# Activ length of a four-finger HV PMOS PCell, printed for the area test
import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = layout.create_cell("pmosHV", "SG13_dev", {"w": "20u", "l": "10u", "ng": 4})
activ = layout.layer(1, 0)
largest = max((shape.dbbox() for shape in cell.shapes(activ).each()), key=lambda box: box.area())
print(f"{largest.width():.3f}")
