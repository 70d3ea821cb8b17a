set sizes(unit.side) 4.85
