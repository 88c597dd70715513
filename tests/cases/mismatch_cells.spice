* Leaf cells for the mismatch copy tests
.subckt buffer a y vdd vss
Nup y a vdd vdd pmos_lvt l=20n nfin=2
Ndown y a vss vss nmos_lvt
+ l=20n nfin=2
Cwire_y y vss {cwire*cscale}
.ends buffer

.subckt pair inp inn outp outn tail vss
Rloadp vdd outp 1k
Ninp outn inp tail vss nmos_slvt l=20n nfin=8
Ninn outp inn tail vss nmos_slvt l=20n nfin=8
nbias tail tail vss vss nmos_rvt l=20n nfin=4
.ends pair

.subckt load a vss
Rload a vss 1k
.ends load

.subckt unused a vss
Nspare a a vss vss nmos_lvt l=20n nfin=1
.ends unused
