* Phase level for the mismatch copy tests
.subckt phase in out vdd vss
Xfirst in middle vdd vss buffer
Xsecond middle out
+ vdd vss buffer
Xload out vss load
Cwire_middle middle vss {cwire*cscale}
.ends phase
