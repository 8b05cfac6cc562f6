* stand-in: the oscillator schematic
