# Lane codes for the behavioural-cell lane tests

ctle = 5
vga = 8
vga_offset = 0
zero = 0
d = 25
h1 = 0
error = 34
pi = 8

# slicer trims by phase, in the order region0 region1 region2 error candidate0_pair0 candidate0_pair1 candidate0_pair2 candidate1_pair0 candidate1_pair1 candidate1_pair2
[trim]
a = [0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
b = [0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
