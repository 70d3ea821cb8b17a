set sizes(unit.side) 4.85
set sizes(vrefp) 0.6v
