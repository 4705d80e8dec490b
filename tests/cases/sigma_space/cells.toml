# hand-written device positions (gate centroids) in um, not read from a layout; kind, w and l (um) as in the
# kit's CDL. The devices of sg13g2_ebufn_2 stand in two exact rows, so each type has one sigma-space axis.

[sg13g2_nand2b_2]
N0 = { kind = "nmos", w = 0.55, l = 0.13, x = 0.67, y = 0.655 }
N2 = { kind = "nmos", w = 1.44, l = 0.13, x = 1.92, y = 0.79 }
N1 = { kind = "nmos", w = 1.44, l = 0.13, x = 3.05, y = 0.79 }
P0 = { kind = "pmos", w = 0.84, l = 0.13, x = 0.67, y = 2.88 }
P2 = { kind = "pmos", w = 2.24, l = 0.13, x = 1.92, y = 2.68 }
P1 = { kind = "pmos", w = 2.24, l = 0.13, x = 3.05, y = 2.68 }

[sg13g2_xnor2_1]
N1 = { kind = "nmos", w = 0.64, l = 0.13, x = 0.55, y = 0.70 }
N0 = { kind = "nmos", w = 0.64, l = 0.13, x = 1.05, y = 0.70 }
N3 = { kind = "nmos", w = 0.74, l = 0.13, x = 2.30, y = 0.75 }
N4 = { kind = "nmos", w = 0.74, l = 0.13, x = 2.80, y = 0.75 }
N2 = { kind = "nmos", w = 0.74, l = 0.13, x = 3.30, y = 0.75 }
P0 = { kind = "pmos", w = 0.84, l = 0.13, x = 0.55, y = 2.90 }
P1 = { kind = "pmos", w = 0.84, l = 0.13, x = 1.05, y = 2.90 }
P2 = { kind = "pmos", w = 1.12, l = 0.13, x = 2.30, y = 2.76 }
P3 = { kind = "pmos", w = 1.12, l = 0.13, x = 2.80, y = 2.76 }
P4 = { kind = "pmos", w = 1.12, l = 0.13, x = 3.30, y = 2.76 }

[sg13g2_ebufn_2]
N0 = { kind = "nmos", w = 0.64, l = 0.13, x = 0.50, y = 0.80 }
N1 = { kind = "nmos", w = 0.64, l = 0.13, x = 1.30, y = 0.80 }
N3 = { kind = "nmos", w = 1.48, l = 0.13, x = 2.60, y = 0.80 }
N2 = { kind = "nmos", w = 1.48, l = 0.13, x = 3.60, y = 0.80 }
P0 = { kind = "pmos", w = 1.00, l = 0.13, x = 0.50, y = 2.70 }
P1 = { kind = "pmos", w = 1.00, l = 0.13, x = 1.30, y = 2.70 }
P2 = { kind = "pmos", w = 2.24, l = 0.13, x = 2.60, y = 2.70 }
P3 = { kind = "pmos", w = 2.24, l = 0.13, x = 3.60, y = 2.70 }
