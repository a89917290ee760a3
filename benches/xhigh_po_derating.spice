* The card gives xhigh_po tc1 = -2.47e-3/K, which the model leaves out. The
* factor on node hot is applied above 27 C only, where silicon is faster than
* the simulation.
BHOT hot 0 V = min(1, 1 - 2.47e-3*(temper - 27))
RHOT hot 0 1meg
