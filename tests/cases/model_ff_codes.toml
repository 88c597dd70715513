# Codes trained on block runs at ff (python3 -m ourea.blocks), 10 dB channel, seed 1, 0 ppm

ctle = 3
vga = 15
vga_offset = -1
zero = 0
d = 23
h1 = 1
error = 29
pi = 22

# slicer trims by phase, in the order region0 region1 region2 error candidate0_pair0 candidate0_pair1 candidate0_pair2 candidate1_pair0 candidate1_pair1 candidate1_pair2
[trim]
a = [0, -1, 0, -1, -1, -1, 0, 0, -1, 0]
b = [0, -1, 0, -1, 0, 1, 0, 0, -1, 0]
