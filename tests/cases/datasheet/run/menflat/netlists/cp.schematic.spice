* stand-in: the pump schematic
