* Top level for the mismatch copy tests
.global
+ shared
.subckt top a b vdd vss
Xpair a b outp outn tail vss pair
Xphase_a outp qa vdd vss phase
Xphase_b outn qb
+ vdd vss phase
.ends top
