* two cells, one written across continuation lines
.subckt buffer a y vdd vss
Nup y a vdd vdd pmos_lvt l=20n nfin=2
Ndown y a vss vss nmos_lvt l=20n nfin=2
.ends buffer

.subckt slicer inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5
+ q qb vdd vss
Ntail tail ck vss vss nmos_lvt
+ l=20n nfin=16
Ninp sump inp tail vss nmos_slvt l=20n nfin=8
Ninn sumn inn tail vss nmos_slvt l=20n nfin=8
Rbias vdd bias {15k*rscale} m=1
Cbias bias vss {20f*cscale} m=1
nkeep q qb vdd vdd pmos_rvt l=20n nfin=1
Cwire_q q vss {cwire*cscale}
.ends slicer
