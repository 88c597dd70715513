* behavioural slicer: 7.3 mV offset, 2.5 mV a trim step
.subckt slicer inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
Bcode code vss v = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) - 32 * v(trim5)) / v(vdd)
Bq q vss v = v(inp) - v(inn) - v(refp) + v(refn) > 7.3m + 2.5m * v(code) ? v(vdd) : 0
Bqb qb vss v = v(vdd) - v(q)
.ends slicer
