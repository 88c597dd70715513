* Bench transmitter: 6 symbols, 62.5 ps UI, 15 ps edges, 800 mVppd at a matched load
Vtxp txp 0 PWL(
+ 0 0 1.5e-11 -0.4 6.25e-11 -0.4 7.75e-11 -0.13333333
+ 1.25e-10 -0.13333333 1.4e-10 0.13333333 1.875e-10 0.13333333 2.025e-10 0.4
+ 3.125e-10 0.4 3.275e-10 -0.4 3.75e-10 -0.4)
Vtxn txn 0 PWL(
+ 0 0 1.5e-11 0.4 6.25e-11 0.4 7.75e-11 0.13333333
+ 1.25e-10 0.13333333 1.4e-10 -0.13333333 1.875e-10 -0.13333333 2.025e-10 -0.4
+ 3.125e-10 -0.4 3.275e-10 0.4 3.75e-10 0.4)
