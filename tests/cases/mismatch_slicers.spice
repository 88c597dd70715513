* Behavioural slicers with known thresholds for the mismatch offset tests
* slicer: 7.3 mV threshold; slicer_candidate: +5, -12 and +20 mV with pairs 0, 1 and 2 enabled; 2.5 mV a trim code
.subckt slicer inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
Bcode code vss v = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) - 32 * v(trim5)) / v(vdd)
Bq q vss v = v(inp) - v(inn) - v(refp) + v(refn) > 7.3m + 2.5m * v(code) ? v(vdd) : 0
Bqb qb vss v = v(vdd) - v(q)
.ends slicer

.subckt slicer_candidate inp inn refp0 refn0 refp1 refn1 refp2 refn2 en0 en1 en2 ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
Bcode code vss v = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) - 32 * v(trim5)) / v(vdd)
Bthreshold threshold vss v = (v(en0) > 0.35 ? 5m + v(refp0) - v(refn0) : 0) + (v(en1) > 0.35 ? -12m + v(refp1) - v(refn1) : 0)
+ + (v(en2) > 0.35 ? 20m + v(refp2) - v(refn2) : 0)
Bq q vss v = v(inp) - v(inn) > v(threshold) + 2.5m * v(code) ? v(vdd) : 0
Bqb qb vss v = v(vdd) - v(q)
.ends slicer_candidate

* a slicer stuck at 1, whose threshold lies beyond any search span
.subckt slicer_stuck inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
Bq q vss v = v(vdd)
Bqb qb vss v = 0
.ends slicer_stuck
