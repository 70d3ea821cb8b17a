* no subcircuit
