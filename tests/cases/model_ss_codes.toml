# Codes trained on block runs at ss (python3 -m ourea.blocks), 10 dB channel, seed 1, 0 ppm

ctle = 2
vga = 11
vga_offset = 0
zero = 0
d = 29
h1 = 2
error = 36
pi = 4

# slicer trims by phase, in the order region0 region1 region2 error candidate0_pair0 candidate0_pair1 candidate0_pair2 candidate1_pair0 candidate1_pair1 candidate1_pair2
[trim]
a = [0, -1, 0, 0, -1, 0, -1, -1, -1, 0]
b = [-1, -1, 0, -1, -1, 0, -2, 0, 1, 1]
