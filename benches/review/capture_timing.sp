capture timing of a(k) at the demux, phase A decode with phase B feeding its select
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/decode.spice
.include $ROOT/build/demux.spice

* supplies, ramped over the first 40 ps because the operating point of the closed latches fails to converge at ff
Vvdd vdd 0 pwl(0 0 40p {vdd})
Vvss vss 0 0

* clocks of the plan, 15 ps edges, times at the mid-swing
Vckd_a ckd_a 0 pulse(0 {vdd} 22.5p 15p 15p 47.5p 125p)
Vckdb_a ckdb_a 0 pulse({vdd} 0 22.5p 15p 15p 47.5p 125p)
Vckd_b ckd_b 0 pulse({vdd} 0 22.5p 15p 15p 47.5p 125p)
Vckdb_b ckdb_b 0 pulse(0 {vdd} 22.5p 15p 15p 47.5p 125p)
Vclk2g_a clk2g_a 0 pulse(0 {vdd} 567.5p 15p 15p 235p 500p)

* candidates resolve 20 ps after ckd, enables settle 25 ps after ck
Vq0_a q0_a 0 pwl(0 {vdd} 167.5p {vdd} 182.5p 0 667.5p 0 682.5p {vdd} 1167.5p {vdd} 1182.5p 0 1417.5p 0 1432.5p {vdd} 1542.5p {vdd} 1557.5p 0 1917.5p 0 1932.5p {vdd} 2042.5p {vdd} 2057.5p 0 2167.5p 0 2182.5p {vdd} 2292.5p {vdd} 2307.5p 0 3042.5p 0 3057.5p {vdd} 3417.5p {vdd} 3432.5p 0 3792.5p 0 3807.5p {vdd} 3917.5p {vdd} 3932.5p 0 4167.5p 0 4182.5p {vdd} 4542.5p {vdd} 4557.5p 0 4667.5p 0 4682.5p {vdd} 5042.5p {vdd} 5057.5p 0)
Vq0b_a q0b_a 0 pwl(0 0 167.5p 0 182.5p {vdd} 667.5p {vdd} 682.5p 0 1167.5p 0 1182.5p {vdd} 1417.5p {vdd} 1432.5p 0 1542.5p 0 1557.5p {vdd} 1917.5p {vdd} 1932.5p 0 2042.5p 0 2057.5p {vdd} 2167.5p {vdd} 2182.5p 0 2292.5p 0 2307.5p {vdd} 3042.5p {vdd} 3057.5p 0 3417.5p 0 3432.5p {vdd} 3792.5p {vdd} 3807.5p 0 3917.5p 0 3932.5p {vdd} 4167.5p {vdd} 4182.5p 0 4542.5p 0 4557.5p {vdd} 4667.5p {vdd} 4682.5p 0 5042.5p 0 5057.5p {vdd})
Ve00_a e00_a 0 pwl(0 0 392.5p 0 407.5p {vdd} 517.5p {vdd} 532.5p 0 767.5p 0 782.5p {vdd} 1017.5p {vdd} 1032.5p 0 1267.5p 0 1282.5p {vdd} 1392.5p {vdd} 1407.5p 0 1767.5p 0 1782.5p {vdd} 1892.5p {vdd} 1907.5p 0 2267.5p 0 2282.5p {vdd} 2517.5p {vdd} 2532.5p 0 2642.5p 0 2657.5p {vdd} 2767.5p {vdd} 2782.5p 0 3142.5p 0 3157.5p {vdd} 3392.5p {vdd} 3407.5p 0 3642.5p 0 3657.5p {vdd} 3767.5p {vdd} 3782.5p 0 4267.5p 0 4282.5p {vdd} 4517.5p {vdd} 4532.5p 0)
Ve01_a e01_a 0 pwl(0 {vdd} 392.5p {vdd} 407.5p 0 642.5p 0 657.5p {vdd} 767.5p {vdd} 782.5p 0 1142.5p 0 1157.5p {vdd} 1267.5p {vdd} 1282.5p 0 1892.5p 0 1907.5p {vdd} 2017.5p {vdd} 2032.5p 0 2142.5p 0 2157.5p {vdd} 2267.5p {vdd} 2282.5p 0 2517.5p 0 2532.5p {vdd} 2642.5p {vdd} 2657.5p 0 2767.5p 0 2782.5p {vdd} 3017.5p {vdd} 3032.5p 0 3392.5p 0 3407.5p {vdd} 3517.5p {vdd} 3532.5p 0 3892.5p 0 3907.5p {vdd} 4017.5p {vdd} 4032.5p 0 4517.5p 0 4532.5p {vdd} 4767.5p {vdd} 4782.5p 0 5017.5p 0 5032.5p {vdd})
Ve02_a e02_a 0 pwl(0 0 517.5p 0 532.5p {vdd} 642.5p {vdd} 657.5p 0 1017.5p 0 1032.5p {vdd} 1142.5p {vdd} 1157.5p 0 1392.5p 0 1407.5p {vdd} 1767.5p {vdd} 1782.5p 0 2017.5p 0 2032.5p {vdd} 2142.5p {vdd} 2157.5p 0 3017.5p 0 3032.5p {vdd} 3142.5p {vdd} 3157.5p 0 3517.5p 0 3532.5p {vdd} 3642.5p {vdd} 3657.5p 0 3767.5p 0 3782.5p {vdd} 3892.5p {vdd} 3907.5p 0 4017.5p 0 4032.5p {vdd} 4267.5p {vdd} 4282.5p 0 4767.5p 0 4782.5p {vdd} 5017.5p {vdd} 5032.5p 0)
Vq1_a q1_a 0 pwl(0 {vdd} 167.5p {vdd} 182.5p 0 292.5p 0 307.5p {vdd} 417.5p {vdd} 432.5p 0 667.5p 0 682.5p {vdd} 792.5p {vdd} 807.5p 0 1042.5p 0 1057.5p {vdd} 1292.5p {vdd} 1307.5p 0 1542.5p 0 1557.5p {vdd} 1792.5p {vdd} 1807.5p 0 1917.5p 0 1932.5p {vdd} 2042.5p {vdd} 2057.5p 0 2417.5p 0 2432.5p {vdd} 2667.5p {vdd} 2682.5p 0 2917.5p 0 2932.5p {vdd} 3417.5p {vdd} 3432.5p 0 3542.5p 0 3557.5p {vdd} 3667.5p {vdd} 3682.5p 0 3792.5p 0 3807.5p {vdd} 3917.5p {vdd} 3932.5p 0 4042.5p 0 4057.5p {vdd} 4167.5p {vdd} 4182.5p 0 4292.5p 0 4307.5p {vdd} 4417.5p {vdd} 4432.5p 0 4542.5p 0 4557.5p {vdd} 4917.5p {vdd} 4932.5p 0)
Vq1b_a q1b_a 0 pwl(0 0 167.5p 0 182.5p {vdd} 292.5p {vdd} 307.5p 0 417.5p 0 432.5p {vdd} 667.5p {vdd} 682.5p 0 792.5p 0 807.5p {vdd} 1042.5p {vdd} 1057.5p 0 1292.5p 0 1307.5p {vdd} 1542.5p {vdd} 1557.5p 0 1792.5p 0 1807.5p {vdd} 1917.5p {vdd} 1932.5p 0 2042.5p 0 2057.5p {vdd} 2417.5p {vdd} 2432.5p 0 2667.5p 0 2682.5p {vdd} 2917.5p {vdd} 2932.5p 0 3417.5p 0 3432.5p {vdd} 3542.5p {vdd} 3557.5p 0 3667.5p 0 3682.5p {vdd} 3792.5p {vdd} 3807.5p 0 3917.5p 0 3932.5p {vdd} 4042.5p {vdd} 4057.5p 0 4167.5p 0 4182.5p {vdd} 4292.5p {vdd} 4307.5p 0 4417.5p 0 4432.5p {vdd} 4542.5p {vdd} 4557.5p 0 4917.5p 0 4932.5p {vdd})
Ve10_a e10_a 0 pwl(0 0 392.5p 0 407.5p {vdd} 517.5p {vdd} 532.5p 0 1142.5p 0 1157.5p {vdd} 1267.5p {vdd} 1282.5p 0 1767.5p 0 1782.5p {vdd} 2017.5p {vdd} 2032.5p 0 2142.5p 0 2157.5p {vdd} 2267.5p {vdd} 2282.5p 0 2392.5p 0 2407.5p {vdd} 2517.5p {vdd} 2532.5p 0 3142.5p 0 3157.5p {vdd} 3392.5p {vdd} 3407.5p 0 3517.5p 0 3532.5p {vdd} 3642.5p {vdd} 3657.5p 0 4517.5p 0 4532.5p {vdd} 4767.5p {vdd} 4782.5p 0)
Ve11_a e11_a 0 pwl(0 {vdd} 267.5p {vdd} 282.5p 0 517.5p 0 532.5p {vdd} 642.5p {vdd} 657.5p 0 1017.5p 0 1032.5p {vdd} 1142.5p {vdd} 1157.5p 0 1517.5p 0 1532.5p {vdd} 1767.5p {vdd} 1782.5p 0 2017.5p 0 2032.5p {vdd} 2142.5p {vdd} 2157.5p 0 2517.5p 0 2532.5p {vdd} 2892.5p {vdd} 2907.5p 0 3392.5p 0 3407.5p {vdd} 3517.5p {vdd} 3532.5p 0 4267.5p 0 4282.5p {vdd} 4517.5p {vdd} 4532.5p 0 5017.5p 0 5032.5p {vdd})
Ve12_a e12_a 0 pwl(0 0 267.5p 0 282.5p {vdd} 392.5p {vdd} 407.5p 0 642.5p 0 657.5p {vdd} 1017.5p {vdd} 1032.5p 0 1267.5p 0 1282.5p {vdd} 1517.5p {vdd} 1532.5p 0 2267.5p 0 2282.5p {vdd} 2392.5p {vdd} 2407.5p 0 2892.5p 0 2907.5p {vdd} 3142.5p {vdd} 3157.5p 0 3642.5p 0 3657.5p {vdd} 4267.5p {vdd} 4282.5p 0 4767.5p 0 4782.5p {vdd} 5017.5p {vdd} 5032.5p 0)
Vq0_b q0_b 0 pwl(0 0 605p 0 620p {vdd} 730p {vdd} 745p 0 1105p 0 1120p {vdd} 1355p {vdd} 1370p 0 1855p 0 1870p {vdd} 1980p {vdd} 1995p 0 2105p 0 2120p {vdd} 2230p {vdd} 2245p 0 2605p 0 2620p {vdd} 2730p {vdd} 2745p 0 2855p 0 2870p {vdd} 2980p {vdd} 2995p 0 3605p 0 3620p {vdd} 3730p {vdd} 3745p 0 3855p 0 3870p {vdd} 3980p {vdd} 3995p 0 4105p 0 4120p {vdd} 4230p {vdd} 4245p 0 4355p 0 4370p {vdd} 4480p {vdd} 4495p 0 4730p 0 4745p {vdd} 5105p {vdd} 5120p 0)
Vq0b_b q0b_b 0 pwl(0 {vdd} 605p {vdd} 620p 0 730p 0 745p {vdd} 1105p {vdd} 1120p 0 1355p 0 1370p {vdd} 1855p {vdd} 1870p 0 1980p 0 1995p {vdd} 2105p {vdd} 2120p 0 2230p 0 2245p {vdd} 2605p {vdd} 2620p 0 2730p 0 2745p {vdd} 2855p {vdd} 2870p 0 2980p 0 2995p {vdd} 3605p {vdd} 3620p 0 3730p 0 3745p {vdd} 3855p {vdd} 3870p 0 3980p 0 3995p {vdd} 4105p {vdd} 4120p 0 4230p 0 4245p {vdd} 4355p {vdd} 4370p 0 4480p 0 4495p {vdd} 4730p {vdd} 4745p 0 5105p 0 5120p {vdd})
Ve00_b e00_b 0 pwl(0 0 830p 0 845p {vdd} 1080p {vdd} 1095p 0 1205p 0 1220p {vdd} 1455p {vdd} 1470p 0 1705p 0 1720p {vdd} 2330p {vdd} 2345p 0 2705p 0 2720p {vdd} 2955p {vdd} 2970p 0 3080p 0 3095p {vdd} 3330p {vdd} 3345p 0 3455p 0 3470p {vdd} 3580p {vdd} 3595p 0 3955p 0 3970p {vdd} 4205p {vdd} 4220p 0 4330p 0 4345p {vdd} 4705p {vdd} 4720p 0 4830p 0 4845p {vdd} 4955p {vdd} 4970p 0)
Ve01_b e01_b 0 pwl(0 0 455p 0 470p {vdd} 580p {vdd} 595p 0 705p 0 720p {vdd} 830p {vdd} 845p 0 1580p 0 1595p {vdd} 1705p {vdd} 1720p 0 2330p 0 2345p {vdd} 2455p {vdd} 2470p 0 2955p 0 2970p {vdd} 3080p {vdd} 3095p 0 3705p 0 3720p {vdd} 3955p {vdd} 3970p 0 4205p 0 4220p {vdd} 4330p {vdd} 4345p 0 4955p 0 4970p {vdd})
Ve02_b e02_b 0 pwl(0 {vdd} 455p {vdd} 470p 0 580p 0 595p {vdd} 705p {vdd} 720p 0 1080p 0 1095p {vdd} 1205p {vdd} 1220p 0 1455p 0 1470p {vdd} 1580p {vdd} 1595p 0 2455p 0 2470p {vdd} 2705p {vdd} 2720p 0 3330p 0 3345p {vdd} 3455p {vdd} 3470p 0 3580p 0 3595p {vdd} 3705p {vdd} 3720p 0 4705p 0 4720p {vdd} 4830p {vdd} 4845p 0)
Vq1_b q1_b 0 pwl(0 0 480p 0 495p {vdd} 605p {vdd} 620p 0 730p 0 745p {vdd} 980p {vdd} 995p 0 1230p 0 1245p {vdd} 1355p {vdd} 1370p 0 1480p 0 1495p {vdd} 1730p {vdd} 1745p 0 1855p 0 1870p {vdd} 1980p {vdd} 1995p 0 2105p 0 2120p {vdd} 2480p {vdd} 2495p 0 2605p 0 2620p {vdd} 2855p {vdd} 2870p 0 3230p 0 3245p {vdd} 4230p {vdd} 4245p 0 4355p 0 4370p {vdd} 5105p {vdd} 5120p 0)
Vq1b_b q1b_b 0 pwl(0 {vdd} 480p {vdd} 495p 0 605p 0 620p {vdd} 730p {vdd} 745p 0 980p 0 995p {vdd} 1230p {vdd} 1245p 0 1355p 0 1370p {vdd} 1480p {vdd} 1495p 0 1730p 0 1745p {vdd} 1855p {vdd} 1870p 0 1980p 0 1995p {vdd} 2105p {vdd} 2120p 0 2480p 0 2495p {vdd} 2605p {vdd} 2620p 0 2855p 0 2870p {vdd} 3230p {vdd} 3245p 0 4230p 0 4245p {vdd} 4355p {vdd} 4370p 0 5105p 0 5120p {vdd})
Ve10_b e10_b 0 pwl(0 0 330p 0 345p {vdd} 455p {vdd} 470p 0 580p 0 595p {vdd} 830p {vdd} 845p 0 955p 0 970p {vdd} 1080p {vdd} 1095p 0 1455p 0 1470p {vdd} 1705p {vdd} 1720p 0 2580p 0 2595p {vdd} 3080p {vdd} 3095p 0 3580p 0 3595p {vdd} 3705p {vdd} 3720p 0 3955p 0 3970p {vdd} 4080p {vdd} 4095p 0 4455p 0 4470p {vdd} 4705p {vdd} 4720p 0 4830p 0 4845p {vdd} 4955p {vdd} 4970p 0 5080p 0 5095p {vdd})
Ve11_b e11_b 0 pwl(0 {vdd} 205p {vdd} 220p 0 455p 0 470p {vdd} 580p {vdd} 595p 0 830p 0 845p {vdd} 955p {vdd} 970p 0 1205p 0 1220p {vdd} 1455p {vdd} 1470p 0 1705p 0 1720p {vdd} 1830p {vdd} 1845p 0 2455p 0 2470p {vdd} 2580p {vdd} 2595p 0 3080p 0 3095p {vdd} 3205p {vdd} 3220p 0 3330p 0 3345p {vdd} 3580p {vdd} 3595p 0 4080p 0 4095p {vdd} 4205p {vdd} 4220p 0)
Ve12_b e12_b 0 pwl(0 0 205p 0 220p {vdd} 330p {vdd} 345p 0 1080p 0 1095p {vdd} 1205p {vdd} 1220p 0 1830p 0 1845p {vdd} 2455p {vdd} 2470p 0 3205p 0 3220p {vdd} 3330p {vdd} 3345p 0 3705p 0 3720p {vdd} 3955p {vdd} 3970p 0 4205p 0 4220p {vdd} 4455p {vdd} 4470p 0 4705p 0 4720p {vdd} 4830p {vdd} 4845p 0 4955p 0 4970p {vdd} 5080p {vdd} 5095p 0)
Verr_a err_a 0 pwl(0 0 417.5p 0 432.5p {vdd} 542.5p {vdd} 557.5p 0 667.5p 0 682.5p {vdd} 792.5p {vdd} 807.5p 0 1167.5p 0 1182.5p {vdd} 1417.5p {vdd} 1432.5p 0 1667.5p 0 1682.5p {vdd} 1792.5p {vdd} 1807.5p 0 2167.5p 0 2182.5p {vdd} 2417.5p {vdd} 2432.5p 0 2542.5p 0 2557.5p {vdd} 2667.5p {vdd} 2682.5p 0 2917.5p 0 2932.5p {vdd} 3167.5p {vdd} 3182.5p 0 3292.5p 0 3307.5p {vdd} 3542.5p {vdd} 3557.5p 0 3792.5p 0 3807.5p {vdd} 4292.5p {vdd} 4307.5p 0 4917.5p 0 4932.5p {vdd} 5042.5p {vdd} 5057.5p 0)

* probe register data for the flip-flop's own setup and hold
Vprobe_setup probe_setup 0 pwl(0 {vdd} 196.5p {vdd} 211.5p 0 323p 0 338p {vdd} 449.5p {vdd} 464.5p 0 576p 0 591p {vdd} 702.5p {vdd} 717.5p 0 829p 0 844p {vdd} 955.5p {vdd} 970.5p 0 1082p 0 1097p {vdd} 1208.5p {vdd} 1223.5p 0 1335p 0 1350p {vdd} 1461.5p {vdd} 1476.5p 0 1588p 0 1603p {vdd} 1714.5p {vdd} 1729.5p 0 1841p 0 1856p {vdd} 1967.5p {vdd} 1982.5p 0 2094p 0 2109p {vdd} 2220.5p {vdd} 2235.5p 0 2347p 0 2362p {vdd} 2473.5p {vdd} 2488.5p 0 2600p 0 2615p {vdd} 2726.5p {vdd} 2741.5p 0 2853p 0 2868p {vdd} 2979.5p {vdd} 2994.5p 0 3106p 0 3121p {vdd} 3232.5p {vdd} 3247.5p 0 3359p 0 3374p {vdd} 3485.5p {vdd} 3500.5p 0 3612p 0 3627p {vdd} 3738.5p {vdd} 3753.5p 0 3865p 0 3880p {vdd} 3991.5p {vdd} 4006.5p 0 4118p 0 4133p {vdd} 4244.5p {vdd} 4259.5p 0 4371p 0 4386p {vdd} 4497.5p {vdd} 4512.5p 0 4624p 0 4639p {vdd} 4750.5p {vdd} 4765.5p 0 4877p 0 4892p {vdd} 5003.5p {vdd} 5018.5p 0 5130p 0 5145p {vdd})
Vprobe_hold probe_hold 0 pwl(0 {vdd} 206.5p {vdd} 221.5p 0 333p 0 348p {vdd} 459.5p {vdd} 474.5p 0 586p 0 601p {vdd} 712.5p {vdd} 727.5p 0 839p 0 854p {vdd} 965.5p {vdd} 980.5p 0 1092p 0 1107p {vdd} 1218.5p {vdd} 1233.5p 0 1345p 0 1360p {vdd} 1471.5p {vdd} 1486.5p 0 1598p 0 1613p {vdd} 1724.5p {vdd} 1739.5p 0 1851p 0 1866p {vdd} 1977.5p {vdd} 1992.5p 0 2104p 0 2119p {vdd} 2230.5p {vdd} 2245.5p 0 2357p 0 2372p {vdd} 2483.5p {vdd} 2498.5p 0 2610p 0 2625p {vdd} 2736.5p {vdd} 2751.5p 0 2863p 0 2878p {vdd} 2989.5p {vdd} 3004.5p 0 3116p 0 3131p {vdd} 3242.5p {vdd} 3257.5p 0 3369p 0 3384p {vdd} 3495.5p {vdd} 3510.5p 0 3622p 0 3637p {vdd} 3748.5p {vdd} 3763.5p 0 3875p 0 3890p {vdd} 4001.5p {vdd} 4016.5p 0 4128p 0 4143p {vdd} 4254.5p {vdd} 4269.5p 0 4381p 0 4396p {vdd} 4507.5p {vdd} 4522.5p 0 4634p 0 4649p {vdd} 4760.5p {vdd} 4775.5p 0 4887p 0 4902p {vdd} 5013.5p {vdd} 5028.5p 0 5140p 0 5155p {vdd})

* expected words of phase A, in units of vdd
Vexpect_msb0 expect_msb0 0 pwl(0 1 3067.5p 1 3082.5p 0 3567.5p 0 3582.5p 1)
Vexpect_lsb0 expect_lsb0 0 pwl(0 1 1567.5p 1 1582.5p 0 2067.5p 0 2082.5p 1 3567.5p 1 3582.5p 0 4067.5p 0 4082.5p 1)
Vexpect_err0 expect_err0 0 pwl(0 0 3067.5p 0 3082.5p 1 4067.5p 1 4082.5p 0 4567.5p 0 4582.5p 1)
Vexpect_msb1 expect_msb1 0 pwl(0 0 1067.5p 0 1082.5p 1 1567.5p 1 1582.5p 0 2067.5p 0 2082.5p 1 2567.5p 1 2582.5p 0 4067.5p 0 4082.5p 1)
Vexpect_lsb1 expect_lsb1 0 pwl(0 1 1067.5p 1 1082.5p 0 1567.5p 0 1582.5p 1 2567.5p 1 2582.5p 0 3067.5p 0 3082.5p 1)
Vexpect_err1 expect_err1 0 pwl(0 0 1067.5p 0 1082.5p 1 3067.5p 1 3082.5p 0 4567.5p 0 4582.5p 1)
Vexpect_msb2 expect_msb2 0 pwl(0 0 1067.5p 0 1082.5p 1 2067.5p 1 2082.5p 0 4067.5p 0 4082.5p 1 4567.5p 1 4582.5p 0)
Vexpect_lsb2 expect_lsb2 0 pwl(0 1 2067.5p 1 2082.5p 0 3067.5p 0 3082.5p 1 4067.5p 1 4082.5p 0 4567.5p 0 4582.5p 1)
Vexpect_err2 expect_err2 0 pwl(0 0 1567.5p 0 1582.5p 1 2067.5p 1 2082.5p 0 2567.5p 0 2582.5p 1 3067.5p 1 3082.5p 0 3567.5p 0 3582.5p 1 4567.5p 1 4582.5p 0)
Vexpect_msb3 expect_msb3 0 pwl(0 0 1567.5p 0 1582.5p 1 2067.5p 1 2082.5p 0 3067.5p 0 3082.5p 1 3567.5p 1 3582.5p 0 4067.5p 0 4082.5p 1 4567.5p 1 4582.5p 0)
Vexpect_lsb3 expect_lsb3 0 pwl(0 0 1067.5p 0 1082.5p 1 1567.5p 1 1582.5p 0 2067.5p 0 2082.5p 1 2567.5p 1 2582.5p 0 3567.5p 0 3582.5p 1)
Vexpect_err3 expect_err3 0 pwl(0 1 1067.5p 1 1082.5p 0 3067.5p 0 3082.5p 1 4567.5p 1 4582.5p 0)

* phase A and phase B decode, each select taken from the other phase
Xdecode_a q0_a q0b_a q1_a q1b_a e00_a e01_a e02_a e10_a e11_a e12_a qs_b qsb_b ckd_a ckdb_a qs_a qsb_a p0_a p1_a p2_a p0b_a p1b_a p2b_a msb_a lsb_a vdd vss decode
Xdecode_b q0_b q0b_b q1_b q1b_b e00_b e01_b e02_b e10_b e11_b e12_b qs_a qsb_a ckd_b ckdb_b qs_b qsb_b p0_b p1_b p2_b p0b_b p1b_b p2b_b msb_b lsb_b vdd vss decode

* two refsels on every select and pair net, the logic on every word bit
Cqs_a qs_a 0 2f
Cqsb_a qsb_a 0 2f
Cp0_a p0_a 0 2f
Cp1_a p1_a 0 2f
Cp2_a p2_a 0 2f
Cp0b_a p0b_a 0 2f
Cp1b_a p1b_a 0 2f
Cp2b_a p2b_a 0 2f
Cqs_b qs_b 0 2f
Cqsb_b qsb_b 0 2f
Cp0_b p0_b 0 2f
Cp1_b p1_b 0 2f
Cp2_b p2_b 0 2f
Cp0b_b p0b_b 0 2f
Cp1b_b p1b_b 0 2f
Cp2b_b p2b_b 0 2f
Cmsb_b msb_b 0 0.5f
Clsb_b lsb_b 0 0.5f
Cmsb0_a msb0_a 0 1f
Cmsb1_a msb1_a 0 1f
Cmsb2_a msb2_a 0 1f
Cmsb3_a msb3_a 0 1f
Clsb0_a lsb0_a 0 1f
Clsb1_a lsb1_a 0 1f
Clsb2_a lsb2_a 0 1f
Clsb3_a lsb3_a 0 1f
Cerr0_a err0_a 0 1f
Cerr1_a err1_a 0 1f
Cerr2_a err2_a 0 1f
Cerr3_a err3_a 0 1f

* phase A demux and a probe copy on the same clock
Xdemux_a msb_a lsb_a err_a ckd_a ckdb_a clk2g_a msb0_a msb1_a msb2_a msb3_a lsb0_a lsb1_a lsb2_a lsb3_a err0_a err1_a err2_a err3_a vdd vss demux
Xprobe probe_setup probe_hold vss ckd_a ckdb_a vss probe_msb0 probe_msb1 probe_msb2 probe_msb3 probe_lsb0 probe_lsb1 probe_lsb2 probe_lsb3 probe_err0 probe_err1 probe_err2 probe_err3 vdd vss demux

.control
echo running 41 cycles of both phases
tran 1p 5185p 0 1p
let vsupply = vecmax(v(vdd))
let half = vsupply/2
let failures = 0

* find the flip-flop's own setup and hold from the probe
echo probing the capture flip-flop
let setup_need = 1
let hold_need = 1
let setup_done = 0
let hold_done = 0
let n = 0
while n lt 40
  let when = 125p*n + 192.5p
  meas tran setup_bit find v(xprobe.msb_stage0) at=$&when
  meas tran hold_bit find v(xprobe.lsb_stage0) at=$&when
  let wanted = (n + 1) - 2*floor((n + 1)/2)
  let setup_ok = abs(setup_bit/vsupply - wanted) lt 0.5
  let hold_ok = abs(hold_bit/vsupply - (1 - wanted)) lt 0.5
  if setup_ok eq 0
    if setup_done eq 0
      let setup_need = 15 - 1.5*(n - 1)
      let setup_done = 1
    end
  end
  if hold_ok eq 1
    if hold_done eq 0
      let hold_need = -5 + 1.5*n
      let hold_done = 1
    end
  end
  let n = n + 1
end
if setup_done eq 0
  echo probe found no setup failure in its range
  let failures = failures + 1
end
if hold_done eq 0
  echo probe found no hold pass in its range
  let failures = failures + 1
end
echo flip-flop needs setup $&setup_need ps and hold $&hold_need ps from the ckd fall at the port

* find the data window of a(k) around every capture edge of phase A
echo timing a(k) at the demux input
let setup_window = 1
let hold_window = 1
let qs_latest = 0
let setup_worst = 4
let n = 4
while n lt 38
  let edge = 125p*n + 92.5p
  let next_ck = 125p*(n + 1)
  meas tran msb_before when v(msb_a)=$&half cross=LAST to=$&edge
  meas tran lsb_before when v(lsb_a)=$&half cross=LAST to=$&edge
  meas tran msb_after when v(msb_a)=$&half cross=1 from=$&edge
  meas tran lsb_after when v(lsb_a)=$&half cross=1 from=$&edge
  meas tran qs_change when v(qs_a)=$&half cross=LAST to=$&next_ck
  let setup_cycle = (edge - msb_before)*1e12
  if (edge - lsb_before)*1e12 lt setup_cycle
    let setup_cycle = (edge - lsb_before)*1e12
  end
  let hold_cycle = (msb_after - edge)*1e12
  if (lsb_after - edge)*1e12 lt hold_cycle
    let hold_cycle = (lsb_after - edge)*1e12
  end
  if n eq 4
    let setup_window = setup_cycle
    let hold_window = hold_cycle
  end
  if setup_cycle lt setup_window
    let setup_window = setup_cycle
    let setup_worst = n
  end
  if hold_cycle lt hold_window
    let hold_window = hold_cycle
  end
  let qs_cycle = (qs_change - 125p*n)*1e12
  if qs_cycle gt qs_latest
    let qs_latest = qs_cycle
  end
  let n = n + 1
end
echo a(k) latest in cycle $&setup_worst
echo a(k) settles $&setup_window ps before the ckd fall at the latest and moves $&hold_window ps after it at the earliest
echo phase A qs settles $&qs_latest ps after ck_a at the latest
let setup_margin = setup_window - setup_need
let hold_margin = hold_window - hold_need
echo capture setup margin $&setup_margin ps
echo capture hold margin $&hold_margin ps
if setup_margin lt 0
  let failures = failures + 1
end
if hold_margin lt 0
  let failures = failures + 1
end

* check the words of phase A
set checks = "$&failures"
linearize
let failures = $checks
let vsupply = vecmax(v(vdd))
let phase = time - 500p*floor((time - 575p)/500p + 1e-6) - 575p
let sample = (abs(phase - 250p) lt 0.5p) * (time gt 500p) * (time lt 5000p)
let samples = mean(sample)*length(sample)
echo checking $&samples words of phase A
let wrong = mean((abs(v(msb0_a)/vsupply - v(expect_msb0)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo msb0 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(msb1_a)/vsupply - v(expect_msb1)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo msb1 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(msb2_a)/vsupply - v(expect_msb2)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo msb2 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(msb3_a)/vsupply - v(expect_msb3)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo msb3 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(lsb0_a)/vsupply - v(expect_lsb0)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo lsb0 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(lsb1_a)/vsupply - v(expect_lsb1)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo lsb1 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(lsb2_a)/vsupply - v(expect_lsb2)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo lsb2 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(lsb3_a)/vsupply - v(expect_lsb3)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo lsb3 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(err0_a)/vsupply - v(expect_err0)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo err0 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(err1_a)/vsupply - v(expect_err1)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo err1 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(err2_a)/vsupply - v(expect_err2)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo err2 wrong in $&wrong words
end
let failures = failures + wrong
let wrong = mean((abs(v(err3_a)/vsupply - v(expect_err3)) gt 0.5)*sample)*length(sample)
if wrong gt 0
  echo err3 wrong in $&wrong words
end
let failures = failures + wrong
if failures eq 0
  echo capture timing PASS
else
  echo capture timing FAIL $&failures checks
end
.endc
.end
