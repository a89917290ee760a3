[cell]
length_um = 0.15
width_um = 2.5
fingers = 2
