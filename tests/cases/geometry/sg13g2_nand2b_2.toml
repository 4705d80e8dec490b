# gate finger centroids of sg13g2_nand2b_2 in um, read without KLayout. A one-off Python script parsed the
# BOUNDARY records of structure sg13g2_nand2b_2 in the kit's GDS (layers 1/0 Activ and 5/0 GatPoly), cut the
# plane on the grid of every vertex coordinate of both layers, kept the grid cells whose middle lies inside a
# shape of each layer, and took the area centroid of each connected group of cells.
#
# fingers were given to devices by eye. The GatPoly stripe at x 0.45 to 0.63 has its contact pad under the
# A_N label (0.41, 1.69), so it gates N0 and P0. The stripe at x 2.31 to 3.16 has its pad by the B label
# (2.23, 1.765), so it gates N1 and P1. The middle stripe carries the inverted A_N and gates N2 and P2.
# Fingers above y = 1.8 lie in NWell and belong to the pmos devices.

[N0]
fingers = [[0.515, 1.02]]

[P0]
fingers = [[0.515, 2.48]]

[N1]
fingers = [[2.585, 0.935], [3.095, 0.935]]

[P1]
fingers = [[2.585, 2.62], [3.095, 2.62]]

[N2]
fingers = [[1.555, 0.935], [2.065, 0.935]]

[P2]
fingers = [[1.555, 2.62], [2.065, 2.62]]
