set sizes(unit.side) 4.8x5
