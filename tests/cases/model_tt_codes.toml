# Codes trained on block runs at tt (python3 -m ourea.blocks), 10 dB channel, seed 1, 0 ppm

ctle = 2
vga = 10
vga_offset = 0
zero = 0
d = 26
h1 = 0
error = 34
pi = 12

# slicer trims by phase, in the order region0 region1 region2 error candidate0_pair0 candidate0_pair1 candidate0_pair2 candidate1_pair0 candidate1_pair1 candidate1_pair2
[trim]
a = [0, -1, 1, -1, 0, -1, 0, 1, 0, 1]
b = [-1, 1, 1, 1, 1, 1, 0, -1, 0, 0]
