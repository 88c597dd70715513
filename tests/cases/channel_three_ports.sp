* channel_10db: differential channel of 10 dB at 8 GHz
* channel loss_db=10 length=0.23196305 delay=1.51667464e-09 dc_loss_db=0.199209
.subckt channel_10db inp inn outp

Cpadp inp 0 1.5e-13
Cpadn inn 0 1.5e-13
Tp inp 0 delayp 0 Z0=50 TD=1.51667464e-09 rel=10
Tn inn 0 delayn 0 Z0=50 TD=1.51667464e-09 rel=10
Xp delayp outp channel_10db_line
Xn delayn outn channel_10db_line
.ends channel_10db
.subckt channel_10db_line p1 p2
R1 p1 p2 1
.ends channel_10db_line
