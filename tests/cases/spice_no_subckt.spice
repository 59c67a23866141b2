* Comments alone, no subcircuit
* subcell__inv_1: Y = !A
