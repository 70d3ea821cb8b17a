exec touch unsafe
set sizes(unit.side) 4.85
