decode truth table and latch hold
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/decode.spice

* supplies and clock
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vckd ckd 0 pulse(0 {vdd} 30p 10p 10p 120p 300p)
Vckdb ckdb 0 pulse({vdd} 0 30p 10p 10p 120p 300p)

* candidate bits, enables and select
Vs s 0 pwl(0 0 180p 0 190p {vdd} 300p {vdd} 310p 0 480p 0 490p {vdd} 600p {vdd} 610p 0 780p 0 790p {vdd} 900p {vdd} 910p 0 1080p 0 1090p {vdd} 1200p {vdd} 1210p 0 1380p 0 1390p {vdd} 1500p {vdd} 1510p 0 1680p 0 1690p {vdd} 1800p {vdd} 1810p 0 1980p 0 1990p {vdd} 2100p {vdd} 2110p 0 2280p 0 2290p {vdd} 2400p {vdd} 2410p 0 2580p 0 2590p {vdd} 2700p {vdd} 2710p 0 2880p 0 2890p {vdd} 3000p {vdd} 3010p 0 3180p 0 3190p {vdd} 3300p {vdd} 3310p 0 3480p 0 3490p {vdd} 3600p {vdd} 3610p 0 3780p 0 3790p {vdd} 3900p {vdd} 3910p 0 4080p 0 4090p {vdd} 4200p {vdd} 4210p 0 4380p 0 4390p {vdd} 4500p {vdd} 4510p 0 4680p 0 4690p {vdd} 4800p {vdd} 4810p 0 4980p 0 4990p {vdd} 5100p {vdd} 5110p 0 5280p 0 5290p {vdd} 5400p {vdd} 5410p 0 5580p 0 5590p {vdd} 5700p {vdd} 5710p 0 5880p 0 5890p {vdd} 6000p {vdd} 6010p 0 6180p 0 6190p {vdd} 6300p {vdd} 6310p 0 6480p 0 6490p {vdd} 6600p {vdd} 6610p 0 6780p 0 6790p {vdd} 6900p {vdd} 6910p 0 7080p 0 7090p {vdd} 7200p {vdd} 7210p 0 7380p 0 7390p {vdd} 7500p {vdd} 7510p 0 7680p 0 7690p {vdd} 7800p {vdd} 7810p 0 7980p 0 7990p {vdd} 8100p {vdd} 8110p 0 8280p 0 8290p {vdd} 8400p {vdd} 8410p 0 8580p 0 8590p {vdd} 8700p {vdd} 8710p 0 8880p 0 8890p {vdd} 9000p {vdd} 9010p 0 9180p 0 9190p {vdd} 9300p {vdd} 9310p 0 9480p 0 9490p {vdd} 9600p {vdd} 9610p 0 9780p 0 9790p {vdd} 9900p {vdd} 9910p 0 10080p 0 10090p {vdd} 10200p {vdd} 10210p 0 10380p 0 10390p {vdd} 10500p {vdd} 10510p 0 10680p 0 10690p {vdd} 10980p {vdd} 10990p 0 11100p 0 11110p {vdd} 11280p {vdd} 11290p 0 11400p 0 11410p {vdd} 11580p {vdd} 11590p 0 11700p 0 11710p {vdd} 11880p {vdd} 11890p 0 12000p 0 12010p {vdd} 12180p {vdd} 12190p 0 12300p 0 12310p {vdd} 12480p {vdd} 12490p 0 12600p 0 12610p {vdd} 12780p {vdd} 12790p 0 12900p 0 12910p {vdd} 13080p {vdd} 13090p 0 13200p 0 13210p {vdd} 13380p {vdd} 13390p 0 13500p 0 13510p {vdd} 13680p {vdd} 13690p 0 13800p 0 13810p {vdd} 13980p {vdd} 13990p 0 14100p 0 14110p {vdd} 14280p {vdd} 14290p 0 14400p 0 14410p {vdd} 14580p {vdd} 14590p 0 14700p 0 14710p {vdd} 14880p {vdd} 14890p 0 15000p 0 15010p {vdd} 15180p {vdd} 15190p 0 15300p 0 15310p {vdd} 15480p {vdd} 15490p 0 15600p 0 15610p {vdd} 15780p {vdd} 15790p 0 15900p 0 15910p {vdd} 16080p {vdd} 16090p 0 16200p 0 16210p {vdd} 16380p {vdd} 16390p 0 16500p 0 16510p {vdd} 16680p {vdd} 16690p 0 16800p 0 16810p {vdd} 16980p {vdd} 16990p 0 17100p 0 17110p {vdd} 17280p {vdd} 17290p 0 17400p 0 17410p {vdd} 17580p {vdd} 17590p 0 17700p 0 17710p {vdd} 17880p {vdd} 17890p 0 18000p 0 18010p {vdd} 18180p {vdd} 18190p 0 18300p 0 18310p {vdd} 18480p {vdd} 18490p 0 18600p 0 18610p {vdd} 18780p {vdd} 18790p 0 18900p 0 18910p {vdd} 19080p {vdd} 19090p 0 19200p 0 19210p {vdd} 19380p {vdd} 19390p 0 19500p 0 19510p {vdd} 19680p {vdd} 19690p 0 19800p 0 19810p {vdd} 19980p {vdd} 19990p 0 20100p 0 20110p {vdd} 20280p {vdd} 20290p 0 20400p 0 20410p {vdd} 20580p {vdd} 20590p 0 20700p 0 20710p {vdd} 20880p {vdd} 20890p 0 21000p 0 21010p {vdd} 21180p {vdd} 21190p 0 21300p 0 21310p {vdd} 21480p {vdd} 21490p 0)
Vsb sb 0 pwl(0 {vdd} 180p {vdd} 190p 0 300p 0 310p {vdd} 480p {vdd} 490p 0 600p 0 610p {vdd} 780p {vdd} 790p 0 900p 0 910p {vdd} 1080p {vdd} 1090p 0 1200p 0 1210p {vdd} 1380p {vdd} 1390p 0 1500p 0 1510p {vdd} 1680p {vdd} 1690p 0 1800p 0 1810p {vdd} 1980p {vdd} 1990p 0 2100p 0 2110p {vdd} 2280p {vdd} 2290p 0 2400p 0 2410p {vdd} 2580p {vdd} 2590p 0 2700p 0 2710p {vdd} 2880p {vdd} 2890p 0 3000p 0 3010p {vdd} 3180p {vdd} 3190p 0 3300p 0 3310p {vdd} 3480p {vdd} 3490p 0 3600p 0 3610p {vdd} 3780p {vdd} 3790p 0 3900p 0 3910p {vdd} 4080p {vdd} 4090p 0 4200p 0 4210p {vdd} 4380p {vdd} 4390p 0 4500p 0 4510p {vdd} 4680p {vdd} 4690p 0 4800p 0 4810p {vdd} 4980p {vdd} 4990p 0 5100p 0 5110p {vdd} 5280p {vdd} 5290p 0 5400p 0 5410p {vdd} 5580p {vdd} 5590p 0 5700p 0 5710p {vdd} 5880p {vdd} 5890p 0 6000p 0 6010p {vdd} 6180p {vdd} 6190p 0 6300p 0 6310p {vdd} 6480p {vdd} 6490p 0 6600p 0 6610p {vdd} 6780p {vdd} 6790p 0 6900p 0 6910p {vdd} 7080p {vdd} 7090p 0 7200p 0 7210p {vdd} 7380p {vdd} 7390p 0 7500p 0 7510p {vdd} 7680p {vdd} 7690p 0 7800p 0 7810p {vdd} 7980p {vdd} 7990p 0 8100p 0 8110p {vdd} 8280p {vdd} 8290p 0 8400p 0 8410p {vdd} 8580p {vdd} 8590p 0 8700p 0 8710p {vdd} 8880p {vdd} 8890p 0 9000p 0 9010p {vdd} 9180p {vdd} 9190p 0 9300p 0 9310p {vdd} 9480p {vdd} 9490p 0 9600p 0 9610p {vdd} 9780p {vdd} 9790p 0 9900p 0 9910p {vdd} 10080p {vdd} 10090p 0 10200p 0 10210p {vdd} 10380p {vdd} 10390p 0 10500p 0 10510p {vdd} 10680p {vdd} 10690p 0 10980p 0 10990p {vdd} 11100p {vdd} 11110p 0 11280p 0 11290p {vdd} 11400p {vdd} 11410p 0 11580p 0 11590p {vdd} 11700p {vdd} 11710p 0 11880p 0 11890p {vdd} 12000p {vdd} 12010p 0 12180p 0 12190p {vdd} 12300p {vdd} 12310p 0 12480p 0 12490p {vdd} 12600p {vdd} 12610p 0 12780p 0 12790p {vdd} 12900p {vdd} 12910p 0 13080p 0 13090p {vdd} 13200p {vdd} 13210p 0 13380p 0 13390p {vdd} 13500p {vdd} 13510p 0 13680p 0 13690p {vdd} 13800p {vdd} 13810p 0 13980p 0 13990p {vdd} 14100p {vdd} 14110p 0 14280p 0 14290p {vdd} 14400p {vdd} 14410p 0 14580p 0 14590p {vdd} 14700p {vdd} 14710p 0 14880p 0 14890p {vdd} 15000p {vdd} 15010p 0 15180p 0 15190p {vdd} 15300p {vdd} 15310p 0 15480p 0 15490p {vdd} 15600p {vdd} 15610p 0 15780p 0 15790p {vdd} 15900p {vdd} 15910p 0 16080p 0 16090p {vdd} 16200p {vdd} 16210p 0 16380p 0 16390p {vdd} 16500p {vdd} 16510p 0 16680p 0 16690p {vdd} 16800p {vdd} 16810p 0 16980p 0 16990p {vdd} 17100p {vdd} 17110p 0 17280p 0 17290p {vdd} 17400p {vdd} 17410p 0 17580p 0 17590p {vdd} 17700p {vdd} 17710p 0 17880p 0 17890p {vdd} 18000p {vdd} 18010p 0 18180p 0 18190p {vdd} 18300p {vdd} 18310p 0 18480p 0 18490p {vdd} 18600p {vdd} 18610p 0 18780p 0 18790p {vdd} 18900p {vdd} 18910p 0 19080p 0 19090p {vdd} 19200p {vdd} 19210p 0 19380p 0 19390p {vdd} 19500p {vdd} 19510p 0 19680p 0 19690p {vdd} 19800p {vdd} 19810p 0 19980p 0 19990p {vdd} 20100p {vdd} 20110p 0 20280p 0 20290p {vdd} 20400p {vdd} 20410p 0 20580p 0 20590p {vdd} 20700p {vdd} 20710p 0 20880p 0 20890p {vdd} 21000p {vdd} 21010p 0 21180p 0 21190p {vdd} 21300p {vdd} 21310p 0 21480p 0 21490p {vdd})
Vq0 q0 0 pwl(0 0 180p 0 190p {vdd} 300p {vdd} 310p 0 480p 0 490p {vdd} 600p {vdd} 610p 0 780p 0 790p {vdd} 900p {vdd} 910p 0 1080p 0 1090p {vdd} 1200p {vdd} 1210p 0 1380p 0 1390p {vdd} 1500p {vdd} 1510p 0 1680p 0 1690p {vdd} 1800p {vdd} 1810p 0 1980p 0 1990p {vdd} 2100p {vdd} 2110p 0 2280p 0 2290p {vdd} 2400p {vdd} 2410p 0 2580p 0 2590p {vdd} 2700p {vdd} 2710p 0 2880p 0 2890p {vdd} 3000p {vdd} 3010p 0 3180p 0 3190p {vdd} 3300p {vdd} 3310p 0 3480p 0 3490p {vdd} 3600p {vdd} 3610p 0 3780p 0 3790p {vdd} 3900p {vdd} 3910p 0 4080p 0 4090p {vdd} 4200p {vdd} 4210p 0 4380p 0 4390p {vdd} 4500p {vdd} 4510p 0 4680p 0 4690p {vdd} 4800p {vdd} 4810p 0 4980p 0 4990p {vdd} 5100p {vdd} 5110p 0 5280p 0 5290p {vdd} 5580p {vdd} 5590p 0 5700p 0 5710p {vdd} 5880p {vdd} 5890p 0 6000p 0 6010p {vdd} 6180p {vdd} 6190p 0 6300p 0 6310p {vdd} 6480p {vdd} 6490p 0 6600p 0 6610p {vdd} 6780p {vdd} 6790p 0 6900p 0 6910p {vdd} 7080p {vdd} 7090p 0 7200p 0 7210p {vdd} 7380p {vdd} 7390p 0 7500p 0 7510p {vdd} 7680p {vdd} 7690p 0 7800p 0 7810p {vdd} 7980p {vdd} 7990p 0 8100p 0 8110p {vdd} 8280p {vdd} 8290p 0 8400p 0 8410p {vdd} 8580p {vdd} 8590p 0 8700p 0 8710p {vdd} 8880p {vdd} 8890p 0 9000p 0 9010p {vdd} 9180p {vdd} 9190p 0 9300p 0 9310p {vdd} 9480p {vdd} 9490p 0 9600p 0 9610p {vdd} 9780p {vdd} 9790p 0 9900p 0 9910p {vdd} 10080p {vdd} 10090p 0 10200p 0 10210p {vdd} 10380p {vdd} 10390p 0 10500p 0 10510p {vdd} 10680p {vdd} 10690p 0 10980p 0 10990p {vdd} 11100p {vdd} 11110p 0 11280p 0 11290p {vdd} 11400p {vdd} 11410p 0 11580p 0 11590p {vdd} 11700p {vdd} 11710p 0 11880p 0 11890p {vdd} 12000p {vdd} 12010p 0 12180p 0 12190p {vdd} 12300p {vdd} 12310p 0 12480p 0 12490p {vdd} 12600p {vdd} 12610p 0 12780p 0 12790p {vdd} 12900p {vdd} 12910p 0 13080p 0 13090p {vdd} 13200p {vdd} 13210p 0 13380p 0 13390p {vdd} 13500p {vdd} 13510p 0 16200p 0 16210p {vdd} 19080p {vdd} 19090p 0 19200p 0 19210p {vdd} 19380p {vdd} 19390p 0 19500p 0 19510p {vdd} 19680p {vdd} 19690p 0 19800p 0 19810p {vdd} 19980p {vdd} 19990p 0 20100p 0 20110p {vdd} 20280p {vdd} 20290p 0 20400p 0 20410p {vdd} 20580p {vdd} 20590p 0 20700p 0 20710p {vdd} 20880p {vdd} 20890p 0 21000p 0 21010p {vdd} 21180p {vdd} 21190p 0 21300p 0 21310p {vdd} 21480p {vdd} 21490p 0)
Vq0b q0b 0 pwl(0 {vdd} 180p {vdd} 190p 0 300p 0 310p {vdd} 480p {vdd} 490p 0 600p 0 610p {vdd} 780p {vdd} 790p 0 900p 0 910p {vdd} 1080p {vdd} 1090p 0 1200p 0 1210p {vdd} 1380p {vdd} 1390p 0 1500p 0 1510p {vdd} 1680p {vdd} 1690p 0 1800p 0 1810p {vdd} 1980p {vdd} 1990p 0 2100p 0 2110p {vdd} 2280p {vdd} 2290p 0 2400p 0 2410p {vdd} 2580p {vdd} 2590p 0 2700p 0 2710p {vdd} 2880p {vdd} 2890p 0 3000p 0 3010p {vdd} 3180p {vdd} 3190p 0 3300p 0 3310p {vdd} 3480p {vdd} 3490p 0 3600p 0 3610p {vdd} 3780p {vdd} 3790p 0 3900p 0 3910p {vdd} 4080p {vdd} 4090p 0 4200p 0 4210p {vdd} 4380p {vdd} 4390p 0 4500p 0 4510p {vdd} 4680p {vdd} 4690p 0 4800p 0 4810p {vdd} 4980p {vdd} 4990p 0 5100p 0 5110p {vdd} 5280p {vdd} 5290p 0 5580p 0 5590p {vdd} 5700p {vdd} 5710p 0 5880p 0 5890p {vdd} 6000p {vdd} 6010p 0 6180p 0 6190p {vdd} 6300p {vdd} 6310p 0 6480p 0 6490p {vdd} 6600p {vdd} 6610p 0 6780p 0 6790p {vdd} 6900p {vdd} 6910p 0 7080p 0 7090p {vdd} 7200p {vdd} 7210p 0 7380p 0 7390p {vdd} 7500p {vdd} 7510p 0 7680p 0 7690p {vdd} 7800p {vdd} 7810p 0 7980p 0 7990p {vdd} 8100p {vdd} 8110p 0 8280p 0 8290p {vdd} 8400p {vdd} 8410p 0 8580p 0 8590p {vdd} 8700p {vdd} 8710p 0 8880p 0 8890p {vdd} 9000p {vdd} 9010p 0 9180p 0 9190p {vdd} 9300p {vdd} 9310p 0 9480p 0 9490p {vdd} 9600p {vdd} 9610p 0 9780p 0 9790p {vdd} 9900p {vdd} 9910p 0 10080p 0 10090p {vdd} 10200p {vdd} 10210p 0 10380p 0 10390p {vdd} 10500p {vdd} 10510p 0 10680p 0 10690p {vdd} 10980p {vdd} 10990p 0 11100p 0 11110p {vdd} 11280p {vdd} 11290p 0 11400p 0 11410p {vdd} 11580p {vdd} 11590p 0 11700p 0 11710p {vdd} 11880p {vdd} 11890p 0 12000p 0 12010p {vdd} 12180p {vdd} 12190p 0 12300p 0 12310p {vdd} 12480p {vdd} 12490p 0 12600p 0 12610p {vdd} 12780p {vdd} 12790p 0 12900p 0 12910p {vdd} 13080p {vdd} 13090p 0 13200p 0 13210p {vdd} 13380p {vdd} 13390p 0 13500p 0 13510p {vdd} 16200p {vdd} 16210p 0 19080p 0 19090p {vdd} 19200p {vdd} 19210p 0 19380p 0 19390p {vdd} 19500p {vdd} 19510p 0 19680p 0 19690p {vdd} 19800p {vdd} 19810p 0 19980p 0 19990p {vdd} 20100p {vdd} 20110p 0 20280p 0 20290p {vdd} 20400p {vdd} 20410p 0 20580p 0 20590p {vdd} 20700p {vdd} 20710p 0 20880p 0 20890p {vdd} 21000p {vdd} 21010p 0 21180p 0 21190p {vdd} 21300p {vdd} 21310p 0 21480p 0 21490p {vdd})
Vq1 q1 0 pwl(0 0 180p 0 190p {vdd} 300p {vdd} 310p 0 480p 0 490p {vdd} 600p {vdd} 610p 0 780p 0 790p {vdd} 900p {vdd} 910p 0 1080p 0 1090p {vdd} 1200p {vdd} 1210p 0 1380p 0 1390p {vdd} 1500p {vdd} 1510p 0 1680p 0 1690p {vdd} 1800p {vdd} 1810p 0 1980p 0 1990p {vdd} 2100p {vdd} 2110p 0 2280p 0 2290p {vdd} 2400p {vdd} 2410p 0 2580p 0 2590p {vdd} 5400p {vdd} 5410p 0 8100p 0 8110p {vdd} 8280p {vdd} 8290p 0 8400p 0 8410p {vdd} 8580p {vdd} 8590p 0 8700p 0 8710p {vdd} 8880p {vdd} 8890p 0 9000p 0 9010p {vdd} 9180p {vdd} 9190p 0 9300p 0 9310p {vdd} 9480p {vdd} 9490p 0 9600p 0 9610p {vdd} 9780p {vdd} 9790p 0 9900p 0 9910p {vdd} 10080p {vdd} 10090p 0 10200p 0 10210p {vdd} 10380p {vdd} 10390p 0 10500p 0 10510p {vdd} 10680p {vdd} 10690p 0 10980p 0 10990p {vdd} 11100p {vdd} 11110p 0 11280p 0 11290p {vdd} 11400p {vdd} 11410p 0 11580p 0 11590p {vdd} 11700p {vdd} 11710p 0 11880p 0 11890p {vdd} 12000p {vdd} 12010p 0 12180p 0 12190p {vdd} 12300p {vdd} 12310p 0 12480p 0 12490p {vdd} 12600p {vdd} 12610p 0 12780p 0 12790p {vdd} 12900p {vdd} 12910p 0 13080p 0 13090p {vdd} 13200p {vdd} 13210p 0 13380p 0 13390p {vdd} 13680p {vdd} 13690p 0 13800p 0 13810p {vdd} 13980p {vdd} 13990p 0 14100p 0 14110p {vdd} 14280p {vdd} 14290p 0 14400p 0 14410p {vdd} 14580p {vdd} 14590p 0 14700p 0 14710p {vdd} 14880p {vdd} 14890p 0 15000p 0 15010p {vdd} 15180p {vdd} 15190p 0 15300p 0 15310p {vdd} 15480p {vdd} 15490p 0 15600p 0 15610p {vdd} 15780p {vdd} 15790p 0 15900p 0 15910p {vdd} 16080p {vdd} 16090p 0 16380p 0 16390p {vdd} 16500p {vdd} 16510p 0 16680p 0 16690p {vdd} 16800p {vdd} 16810p 0 16980p 0 16990p {vdd} 17100p {vdd} 17110p 0 17280p 0 17290p {vdd} 17400p {vdd} 17410p 0 17580p 0 17590p {vdd} 17700p {vdd} 17710p 0 17880p 0 17890p {vdd} 18000p {vdd} 18010p 0 18180p 0 18190p {vdd} 18300p {vdd} 18310p 0 18480p 0 18490p {vdd} 18600p {vdd} 18610p 0 18780p 0 18790p {vdd} 19080p {vdd} 19090p 0 19200p 0 19210p {vdd} 19380p {vdd} 19390p 0 19500p 0 19510p {vdd} 19680p {vdd} 19690p 0 19800p 0 19810p {vdd} 19980p {vdd} 19990p 0 20100p 0 20110p {vdd} 20280p {vdd} 20290p 0 20400p 0 20410p {vdd} 20580p {vdd} 20590p 0 20700p 0 20710p {vdd} 20880p {vdd} 20890p 0 21000p 0 21010p {vdd} 21180p {vdd} 21190p 0 21300p 0 21310p {vdd} 21480p {vdd} 21490p 0)
Vq1b q1b 0 pwl(0 {vdd} 180p {vdd} 190p 0 300p 0 310p {vdd} 480p {vdd} 490p 0 600p 0 610p {vdd} 780p {vdd} 790p 0 900p 0 910p {vdd} 1080p {vdd} 1090p 0 1200p 0 1210p {vdd} 1380p {vdd} 1390p 0 1500p 0 1510p {vdd} 1680p {vdd} 1690p 0 1800p 0 1810p {vdd} 1980p {vdd} 1990p 0 2100p 0 2110p {vdd} 2280p {vdd} 2290p 0 2400p 0 2410p {vdd} 2580p {vdd} 2590p 0 5400p 0 5410p {vdd} 8100p {vdd} 8110p 0 8280p 0 8290p {vdd} 8400p {vdd} 8410p 0 8580p 0 8590p {vdd} 8700p {vdd} 8710p 0 8880p 0 8890p {vdd} 9000p {vdd} 9010p 0 9180p 0 9190p {vdd} 9300p {vdd} 9310p 0 9480p 0 9490p {vdd} 9600p {vdd} 9610p 0 9780p 0 9790p {vdd} 9900p {vdd} 9910p 0 10080p 0 10090p {vdd} 10200p {vdd} 10210p 0 10380p 0 10390p {vdd} 10500p {vdd} 10510p 0 10680p 0 10690p {vdd} 10980p {vdd} 10990p 0 11100p 0 11110p {vdd} 11280p {vdd} 11290p 0 11400p 0 11410p {vdd} 11580p {vdd} 11590p 0 11700p 0 11710p {vdd} 11880p {vdd} 11890p 0 12000p 0 12010p {vdd} 12180p {vdd} 12190p 0 12300p 0 12310p {vdd} 12480p {vdd} 12490p 0 12600p 0 12610p {vdd} 12780p {vdd} 12790p 0 12900p 0 12910p {vdd} 13080p {vdd} 13090p 0 13200p 0 13210p {vdd} 13380p {vdd} 13390p 0 13680p 0 13690p {vdd} 13800p {vdd} 13810p 0 13980p 0 13990p {vdd} 14100p {vdd} 14110p 0 14280p 0 14290p {vdd} 14400p {vdd} 14410p 0 14580p 0 14590p {vdd} 14700p {vdd} 14710p 0 14880p 0 14890p {vdd} 15000p {vdd} 15010p 0 15180p 0 15190p {vdd} 15300p {vdd} 15310p 0 15480p 0 15490p {vdd} 15600p {vdd} 15610p 0 15780p 0 15790p {vdd} 15900p {vdd} 15910p 0 16080p 0 16090p {vdd} 16380p {vdd} 16390p 0 16500p 0 16510p {vdd} 16680p {vdd} 16690p 0 16800p 0 16810p {vdd} 16980p {vdd} 16990p 0 17100p 0 17110p {vdd} 17280p {vdd} 17290p 0 17400p 0 17410p {vdd} 17580p {vdd} 17590p 0 17700p 0 17710p {vdd} 17880p {vdd} 17890p 0 18000p 0 18010p {vdd} 18180p {vdd} 18190p 0 18300p 0 18310p {vdd} 18480p {vdd} 18490p 0 18600p 0 18610p {vdd} 18780p {vdd} 18790p 0 19080p 0 19090p {vdd} 19200p {vdd} 19210p 0 19380p 0 19390p {vdd} 19500p {vdd} 19510p 0 19680p 0 19690p {vdd} 19800p {vdd} 19810p 0 19980p 0 19990p {vdd} 20100p {vdd} 20110p 0 20280p 0 20290p {vdd} 20400p {vdd} 20410p 0 20580p 0 20590p {vdd} 20700p {vdd} 20710p 0 20880p 0 20890p {vdd} 21000p {vdd} 21010p 0 21180p 0 21190p {vdd} 21300p {vdd} 21310p 0 21480p 0 21490p {vdd})
Ve00 e00 0 pwl(0 {vdd} 180p {vdd} 190p 0 300p 0 310p {vdd} 480p {vdd} 490p 0 600p 0 610p {vdd} 780p {vdd} 790p 0 1980p 0 1990p {vdd} 2100p {vdd} 2110p 0 2280p 0 2290p {vdd} 2400p {vdd} 2410p 0 2580p 0 2590p {vdd} 2880p {vdd} 2890p 0 3000p 0 3010p {vdd} 3180p {vdd} 3190p 0 3300p 0 3310p {vdd} 3480p {vdd} 3490p 0 4680p 0 4690p {vdd} 4800p {vdd} 4810p 0 4980p 0 4990p {vdd} 5100p {vdd} 5110p 0 5280p 0 5290p {vdd} 5580p {vdd} 5590p 0 5700p 0 5710p {vdd} 5880p {vdd} 5890p 0 6000p 0 6010p {vdd} 6180p {vdd} 6190p 0 7380p 0 7390p {vdd} 7500p {vdd} 7510p 0 7680p 0 7690p {vdd} 7800p {vdd} 7810p 0 7980p 0 7990p {vdd} 8280p {vdd} 8290p 0 8400p 0 8410p {vdd} 8580p {vdd} 8590p 0 8700p 0 8710p {vdd} 8880p {vdd} 8890p 0 10080p 0 10090p {vdd} 10200p {vdd} 10210p 0 10380p 0 10390p {vdd} 10500p {vdd} 10510p 0 10680p 0 10690p {vdd} 10980p {vdd} 10990p 0 11100p 0 11110p {vdd} 11280p {vdd} 11290p 0 11400p 0 11410p {vdd} 11700p {vdd} 11710p 0 12480p 0 12490p {vdd} 12600p {vdd} 12610p 0 13380p 0 13390p {vdd} 13680p {vdd} 13690p 0 13800p 0 13810p {vdd} 13980p {vdd} 13990p 0 14100p 0 14110p {vdd} 14400p {vdd} 14410p 0 15180p 0 15190p {vdd} 15300p {vdd} 15310p 0 16080p 0 16090p {vdd} 16380p {vdd} 16390p 0 16500p 0 16510p {vdd} 16680p {vdd} 16690p 0 16800p 0 16810p {vdd} 17100p {vdd} 17110p 0 17880p 0 17890p {vdd} 18000p {vdd} 18010p 0 18780p 0 18790p {vdd} 19080p {vdd} 19090p 0 19200p 0 19210p {vdd} 19380p {vdd} 19390p 0 19500p 0 19510p {vdd} 19800p {vdd} 19810p 0 20580p 0 20590p {vdd} 20700p {vdd} 20710p 0 21480p 0 21490p {vdd})
Ve01 e01 0 pwl(0 0 180p 0 190p {vdd} 300p {vdd} 310p 0 480p 0 490p {vdd} 600p {vdd} 610p 0 780p 0 790p {vdd} 1080p {vdd} 1090p 0 1200p 0 1210p {vdd} 1380p {vdd} 1390p 0 1500p 0 1510p {vdd} 1680p {vdd} 1690p 0 2880p 0 2890p {vdd} 3000p {vdd} 3010p 0 3180p 0 3190p {vdd} 3300p {vdd} 3310p 0 3480p 0 3490p {vdd} 3780p {vdd} 3790p 0 3900p 0 3910p {vdd} 4080p {vdd} 4090p 0 4200p 0 4210p {vdd} 4380p {vdd} 4390p 0 5580p 0 5590p {vdd} 5700p {vdd} 5710p 0 5880p 0 5890p {vdd} 6000p {vdd} 6010p 0 6180p 0 6190p {vdd} 6480p {vdd} 6490p 0 6600p 0 6610p {vdd} 6780p {vdd} 6790p 0 6900p 0 6910p {vdd} 7080p {vdd} 7090p 0 8280p 0 8290p {vdd} 8400p {vdd} 8410p 0 8580p 0 8590p {vdd} 8700p {vdd} 8710p 0 8880p 0 8890p {vdd} 9180p {vdd} 9190p 0 9300p 0 9310p {vdd} 9480p {vdd} 9490p 0 9600p 0 9610p {vdd} 9780p {vdd} 9790p 0 10980p 0 10990p {vdd} 11100p {vdd} 11110p 0 11700p 0 11710p {vdd} 12180p {vdd} 12190p 0 12300p 0 12310p {vdd} 12480p {vdd} 12490p 0 12780p 0 12790p {vdd} 12900p {vdd} 12910p 0 13680p 0 13690p {vdd} 13800p {vdd} 13810p 0 14400p 0 14410p {vdd} 14880p {vdd} 14890p 0 15000p 0 15010p {vdd} 15180p {vdd} 15190p 0 15480p 0 15490p {vdd} 15600p {vdd} 15610p 0 16380p 0 16390p {vdd} 16500p {vdd} 16510p 0 17100p 0 17110p {vdd} 17580p {vdd} 17590p 0 17700p 0 17710p {vdd} 17880p {vdd} 17890p 0 18180p 0 18190p {vdd} 18300p {vdd} 18310p 0 19080p 0 19090p {vdd} 19200p {vdd} 19210p 0 19800p 0 19810p {vdd} 20280p {vdd} 20290p 0 20400p 0 20410p {vdd} 20580p {vdd} 20590p 0 20880p 0 20890p {vdd} 21000p {vdd} 21010p 0)
Ve02 e02 0 pwl(0 0 1080p 0 1090p {vdd} 1200p {vdd} 1210p 0 1380p 0 1390p {vdd} 1500p {vdd} 1510p 0 1680p 0 1690p {vdd} 1980p {vdd} 1990p 0 2100p 0 2110p {vdd} 2280p {vdd} 2290p 0 2400p 0 2410p {vdd} 2580p {vdd} 2590p 0 3780p 0 3790p {vdd} 3900p {vdd} 3910p 0 4080p 0 4090p {vdd} 4200p {vdd} 4210p 0 4380p 0 4390p {vdd} 4680p {vdd} 4690p 0 4800p 0 4810p {vdd} 4980p {vdd} 4990p 0 5100p 0 5110p {vdd} 5280p {vdd} 5290p 0 6480p 0 6490p {vdd} 6600p {vdd} 6610p 0 6780p 0 6790p {vdd} 6900p {vdd} 6910p 0 7080p 0 7090p {vdd} 7380p {vdd} 7390p 0 7500p 0 7510p {vdd} 7680p {vdd} 7690p 0 7800p 0 7810p {vdd} 7980p {vdd} 7990p 0 9180p 0 9190p {vdd} 9300p {vdd} 9310p 0 9480p 0 9490p {vdd} 9600p {vdd} 9610p 0 9780p 0 9790p {vdd} 10080p {vdd} 10090p 0 10200p 0 10210p {vdd} 10380p {vdd} 10390p 0 10500p 0 10510p {vdd} 10680p {vdd} 10690p 0 11280p 0 11290p {vdd} 11400p {vdd} 11410p 0 12180p 0 12190p {vdd} 12300p {vdd} 12310p 0 12600p 0 12610p {vdd} 12780p {vdd} 12790p 0 12900p 0 12910p {vdd} 13380p {vdd} 13390p 0 13980p 0 13990p {vdd} 14100p {vdd} 14110p 0 14880p 0 14890p {vdd} 15000p {vdd} 15010p 0 15300p 0 15310p {vdd} 15480p {vdd} 15490p 0 15600p 0 15610p {vdd} 16080p {vdd} 16090p 0 16680p 0 16690p {vdd} 16800p {vdd} 16810p 0 17580p 0 17590p {vdd} 17700p {vdd} 17710p 0 18000p 0 18010p {vdd} 18180p {vdd} 18190p 0 18300p 0 18310p {vdd} 18780p {vdd} 18790p 0 19380p 0 19390p {vdd} 19500p {vdd} 19510p 0 20280p 0 20290p {vdd} 20400p {vdd} 20410p 0 20700p 0 20710p {vdd} 20880p {vdd} 20890p 0 21000p 0 21010p {vdd} 21480p {vdd} 21490p 0)
Ve10 e10 0 pwl(0 {vdd} 180p {vdd} 190p 0 900p 0 910p {vdd} 1080p {vdd} 1090p 0 1800p 0 1810p {vdd} 2100p {vdd} 2110p 0 2280p 0 2290p {vdd} 2400p {vdd} 2410p 0 2580p 0 2590p {vdd} 2880p {vdd} 2890p 0 3600p 0 3610p {vdd} 3780p {vdd} 3790p 0 4500p 0 4510p {vdd} 4800p {vdd} 4810p 0 4980p 0 4990p {vdd} 5100p {vdd} 5110p 0 5280p 0 5290p {vdd} 5580p {vdd} 5590p 0 6300p 0 6310p {vdd} 6480p {vdd} 6490p 0 7200p 0 7210p {vdd} 7500p {vdd} 7510p 0 7680p 0 7690p {vdd} 7800p {vdd} 7810p 0 7980p 0 7990p {vdd} 8280p {vdd} 8290p 0 9000p 0 9010p {vdd} 9180p {vdd} 9190p 0 9900p 0 9910p {vdd} 10200p {vdd} 10210p 0 10380p 0 10390p {vdd} 10500p {vdd} 10510p 0 10680p 0 10690p {vdd} 10980p {vdd} 10990p 0 11580p 0 11590p {vdd} 11880p {vdd} 11890p 0 12480p 0 12490p {vdd} 12780p {vdd} 12790p 0 13380p 0 13390p {vdd} 13680p {vdd} 13690p 0 14280p 0 14290p {vdd} 14580p {vdd} 14590p 0 15180p 0 15190p {vdd} 15480p {vdd} 15490p 0 16080p 0 16090p {vdd} 16380p {vdd} 16390p 0 16980p 0 16990p {vdd} 17280p {vdd} 17290p 0 17880p 0 17890p {vdd} 18180p {vdd} 18190p 0 18780p 0 18790p {vdd} 19080p {vdd} 19090p 0 19680p 0 19690p {vdd} 19980p {vdd} 19990p 0 20580p 0 20590p {vdd} 20880p {vdd} 20890p 0 21480p 0 21490p {vdd})
Ve11 e11 0 pwl(0 0 180p 0 190p {vdd} 600p {vdd} 610p 0 780p 0 790p {vdd} 900p {vdd} 910p 0 1200p 0 1210p {vdd} 1380p {vdd} 1390p 0 2100p 0 2110p {vdd} 2280p {vdd} 2290p 0 2880p 0 2890p {vdd} 3300p {vdd} 3310p 0 3480p 0 3490p {vdd} 3600p {vdd} 3610p 0 3900p 0 3910p {vdd} 4080p {vdd} 4090p 0 4800p 0 4810p {vdd} 4980p {vdd} 4990p 0 5580p 0 5590p {vdd} 6000p {vdd} 6010p 0 6180p 0 6190p {vdd} 6300p {vdd} 6310p 0 6600p 0 6610p {vdd} 6780p {vdd} 6790p 0 7500p 0 7510p {vdd} 7680p {vdd} 7690p 0 8280p 0 8290p {vdd} 8700p {vdd} 8710p 0 8880p 0 8890p {vdd} 9000p {vdd} 9010p 0 9300p 0 9310p {vdd} 9480p {vdd} 9490p 0 10200p 0 10210p {vdd} 10380p {vdd} 10390p 0 10980p 0 10990p {vdd} 11280p {vdd} 11290p 0 11880p 0 11890p {vdd} 12180p {vdd} 12190p 0 12780p 0 12790p {vdd} 13080p {vdd} 13090p 0 13680p 0 13690p {vdd} 13980p {vdd} 13990p 0 14580p 0 14590p {vdd} 14880p {vdd} 14890p 0 15480p 0 15490p {vdd} 15780p {vdd} 15790p 0 16380p 0 16390p {vdd} 16680p {vdd} 16690p 0 17280p 0 17290p {vdd} 17580p {vdd} 17590p 0 18180p 0 18190p {vdd} 18480p {vdd} 18490p 0 19080p 0 19090p {vdd} 19380p {vdd} 19390p 0 19980p 0 19990p {vdd} 20280p {vdd} 20290p 0 20880p 0 20890p {vdd} 21180p {vdd} 21190p 0)
Ve12 e12 0 pwl(0 0 600p 0 610p {vdd} 780p {vdd} 790p 0 1080p 0 1090p {vdd} 1200p {vdd} 1210p 0 1380p 0 1390p {vdd} 1800p {vdd} 1810p 0 2400p 0 2410p {vdd} 2580p {vdd} 2590p 0 3300p 0 3310p {vdd} 3480p {vdd} 3490p 0 3780p 0 3790p {vdd} 3900p {vdd} 3910p 0 4080p 0 4090p {vdd} 4500p {vdd} 4510p 0 5100p 0 5110p {vdd} 5280p {vdd} 5290p 0 6000p 0 6010p {vdd} 6180p {vdd} 6190p 0 6480p 0 6490p {vdd} 6600p {vdd} 6610p 0 6780p 0 6790p {vdd} 7200p {vdd} 7210p 0 7800p 0 7810p {vdd} 7980p {vdd} 7990p 0 8700p 0 8710p {vdd} 8880p {vdd} 8890p 0 9180p 0 9190p {vdd} 9300p {vdd} 9310p 0 9480p 0 9490p {vdd} 9900p {vdd} 9910p 0 10500p 0 10510p {vdd} 10680p {vdd} 10690p 0 11280p 0 11290p {vdd} 11580p {vdd} 11590p 0 12180p 0 12190p {vdd} 12480p {vdd} 12490p 0 13080p 0 13090p {vdd} 13380p {vdd} 13390p 0 13980p 0 13990p {vdd} 14280p {vdd} 14290p 0 14880p 0 14890p {vdd} 15180p {vdd} 15190p 0 15780p 0 15790p {vdd} 16080p {vdd} 16090p 0 16680p 0 16690p {vdd} 16980p {vdd} 16990p 0 17580p 0 17590p {vdd} 17880p {vdd} 17890p 0 18480p 0 18490p {vdd} 18780p {vdd} 18790p 0 19380p 0 19390p {vdd} 19680p {vdd} 19690p 0 20280p 0 20290p {vdd} 20580p {vdd} 20590p 0 21180p 0 21190p {vdd} 21480p {vdd} 21490p 0)

* expected outputs, in units of vdd
Vexpect_qs expect_qs 0 pwl(0 0 5400p 0 5410p 1 10800p 1 10810p 0 13500p 0 13510p 1 16200p 1 16210p 0 18900p 0 18910p 1)
Vexpect_qsb expect_qsb 0 pwl(0 1 5400p 1 5410p 0 10800p 0 10810p 1 13500p 1 13510p 0 16200p 0 16210p 1 18900p 1 18910p 0)
Vexpect_p0 expect_p0 0 pwl(0 1 900p 1 910p 0 2700p 0 2710p 1 3600p 1 3610p 0 5400p 0 5410p 1 6300p 1 6310p 0 8100p 0 8110p 1 9000p 1 9010p 0 10800p 0 10810p 1 11100p 1 11110p 0 11700p 0 11710p 1 12000p 1 12010p 0 12600p 0 12610p 1 12900p 1 12910p 0 13500p 0 13510p 1 13800p 1 13810p 0 14400p 0 14410p 1 14700p 1 14710p 0 15300p 0 15310p 1 15600p 1 15610p 0 16200p 0 16210p 1 16500p 1 16510p 0 17100p 0 17110p 1 17400p 1 17410p 0 18000p 0 18010p 1 18300p 1 18310p 0 18900p 0 18910p 1 19200p 1 19210p 0 19800p 0 19810p 1 20100p 1 20110p 0 20700p 0 20710p 1 21000p 1 21010p 0)
Vexpect_p1 expect_p1 0 pwl(0 0 900p 0 910p 1 1800p 1 1810p 0 3600p 0 3610p 1 4500p 1 4510p 0 6300p 0 6310p 1 7200p 1 7210p 0 9000p 0 9010p 1 9900p 1 9910p 0 11100p 0 11110p 1 11400p 1 11410p 0 12000p 0 12010p 1 12300p 1 12310p 0 12900p 0 12910p 1 13200p 1 13210p 0 13800p 0 13810p 1 14100p 1 14110p 0 14700p 0 14710p 1 15000p 1 15010p 0 15600p 0 15610p 1 15900p 1 15910p 0 16500p 0 16510p 1 16800p 1 16810p 0 17400p 0 17410p 1 17700p 1 17710p 0 18300p 0 18310p 1 18600p 1 18610p 0 19200p 0 19210p 1 19500p 1 19510p 0 20100p 0 20110p 1 20400p 1 20410p 0 21000p 0 21010p 1 21300p 1 21310p 0)
Vexpect_p2 expect_p2 0 pwl(0 0 1800p 0 1810p 1 2700p 1 2710p 0 4500p 0 4510p 1 5400p 1 5410p 0 7200p 0 7210p 1 8100p 1 8110p 0 9900p 0 9910p 1 10800p 1 10810p 0 11400p 0 11410p 1 11700p 1 11710p 0 12300p 0 12310p 1 12600p 1 12610p 0 13200p 0 13210p 1 13500p 1 13510p 0 14100p 0 14110p 1 14400p 1 14410p 0 15000p 0 15010p 1 15300p 1 15310p 0 15900p 0 15910p 1 16200p 1 16210p 0 16800p 0 16810p 1 17100p 1 17110p 0 17700p 0 17710p 1 18000p 1 18010p 0 18600p 0 18610p 1 18900p 1 18910p 0 19500p 0 19510p 1 19800p 1 19810p 0 20400p 0 20410p 1 20700p 1 20710p 0 21300p 0 21310p 1)
Vexpect_p0b expect_p0b 0 pwl(0 0 900p 0 910p 1 2700p 1 2710p 0 3600p 0 3610p 1 5400p 1 5410p 0 6300p 0 6310p 1 8100p 1 8110p 0 9000p 0 9010p 1 10800p 1 10810p 0 11100p 0 11110p 1 11700p 1 11710p 0 12000p 0 12010p 1 12600p 1 12610p 0 12900p 0 12910p 1 13500p 1 13510p 0 13800p 0 13810p 1 14400p 1 14410p 0 14700p 0 14710p 1 15300p 1 15310p 0 15600p 0 15610p 1 16200p 1 16210p 0 16500p 0 16510p 1 17100p 1 17110p 0 17400p 0 17410p 1 18000p 1 18010p 0 18300p 0 18310p 1 18900p 1 18910p 0 19200p 0 19210p 1 19800p 1 19810p 0 20100p 0 20110p 1 20700p 1 20710p 0 21000p 0 21010p 1)
Vexpect_p1b expect_p1b 0 pwl(0 1 900p 1 910p 0 1800p 0 1810p 1 3600p 1 3610p 0 4500p 0 4510p 1 6300p 1 6310p 0 7200p 0 7210p 1 9000p 1 9010p 0 9900p 0 9910p 1 11100p 1 11110p 0 11400p 0 11410p 1 12000p 1 12010p 0 12300p 0 12310p 1 12900p 1 12910p 0 13200p 0 13210p 1 13800p 1 13810p 0 14100p 0 14110p 1 14700p 1 14710p 0 15000p 0 15010p 1 15600p 1 15610p 0 15900p 0 15910p 1 16500p 1 16510p 0 16800p 0 16810p 1 17400p 1 17410p 0 17700p 0 17710p 1 18300p 1 18310p 0 18600p 0 18610p 1 19200p 1 19210p 0 19500p 0 19510p 1 20100p 1 20110p 0 20400p 0 20410p 1 21000p 1 21010p 0 21300p 0 21310p 1)
Vexpect_p2b expect_p2b 0 pwl(0 1 1800p 1 1810p 0 2700p 0 2710p 1 4500p 1 4510p 0 5400p 0 5410p 1 7200p 1 7210p 0 8100p 0 8110p 1 9900p 1 9910p 0 10800p 0 10810p 1 11400p 1 11410p 0 11700p 0 11710p 1 12300p 1 12310p 0 12600p 0 12610p 1 13200p 1 13210p 0 13500p 0 13510p 1 14100p 1 14110p 0 14400p 0 14410p 1 15000p 1 15010p 0 15300p 0 15310p 1 15900p 1 15910p 0 16200p 0 16210p 1 16800p 1 16810p 0 17100p 0 17110p 1 17700p 1 17710p 0 18000p 0 18010p 1 18600p 1 18610p 0 18900p 0 18910p 1 19500p 1 19510p 0 19800p 0 19810p 1 20400p 1 20410p 0 20700p 0 20710p 1 21300p 1 21310p 0)
Vexpect_msb expect_msb 0 pwl(0 0 1800p 0 1810p 1 2700p 1 2710p 0 4500p 0 4510p 1 5400p 1 5410p 0 6300p 0 6310p 1 8100p 1 8110p 0 9000p 0 9010p 1 10800p 1 10810p 0 11400p 0 11410p 1 11700p 1 11710p 0 12300p 0 12310p 1 12600p 1 12610p 0 13200p 0 13210p 1 13500p 1 13510p 0 13800p 0 13810p 1 14400p 1 14410p 0 14700p 0 14710p 1 15300p 1 15310p 0 15600p 0 15610p 1 16200p 1 16210p 0 16800p 0 16810p 1 17100p 1 17110p 0 17700p 0 17710p 1 18000p 1 18010p 0 18600p 0 18610p 1 18900p 1 18910p 0 19200p 0 19210p 1 19800p 1 19810p 0 20100p 0 20110p 1 20700p 1 20710p 0 21000p 0 21010p 1)
Vexpect_lsb expect_lsb 0 pwl(0 0 900p 0 910p 1 2700p 1 2710p 0 3600p 0 3610p 1 7200p 1 7210p 0 8100p 0 8110p 1 9900p 1 9910p 0 11100p 0 11110p 1 11700p 1 11710p 0 12000p 0 12010p 1 12600p 1 12610p 0 12900p 0 12910p 1 14100p 1 14110p 0 14400p 0 14410p 1 15000p 1 15010p 0 15300p 0 15310p 1 15900p 1 15910p 0 16500p 0 16510p 1 17100p 1 17110p 0 17400p 0 17410p 1 18000p 1 18010p 0 18300p 0 18310p 1 19500p 1 19510p 0 19800p 0 19810p 1 20400p 1 20410p 0 20700p 0 20710p 1 21300p 1 21310p 0)

* cell and loads
Xdecode q0 q0b q1 q1b e00 e01 e02 e10 e11 e12 s sb ckd ckdb qs qsb p0 p1 p2 p0b p1b p2b msb lsb vdd vss decode
Cqs qs 0 2.5f
Cqsb qsb 0 2.5f
Cp0 p0 0 2f
Cp1 p1 0 2f
Cp2 p2 0 2f
Cp0b p0b 0 2f
Cp1b p1b 0 2f
Cp2b p2b 0 2f
Cmsb msb 0 0.5f
Clsb lsb 0 0.5f

.control
echo checking 72 input combinations open and then held
tran 10p 21600p 0 1p
linearize
let vsupply = v(vdd)[0]
let phase = time - 300p*floor(time/300p + 1e-6)
let open = abs(phase - 150p) lt 1p
let held = abs(phase - 290p) lt 1p
let open_count = mean(open)*length(open)
let held_count = mean(held)*length(held)
echo sampled $&open_count combinations open and $&held_count held
let failures = 0
let wrong = abs(v(qs)/vsupply - v(expect_qs)) gt 0.5
let worst = vecmax(abs(v(qs)/vsupply - v(expect_qs))*(open + held))
let open_wrong = mean(wrong*open)*length(open)
let held_wrong = mean(wrong*held)*length(held)
echo qs wrong open $&open_wrong held $&held_wrong worst level error $&worst of vdd
let failures = failures + open_wrong + held_wrong
let wrong = abs(v(qsb)/vsupply - v(expect_qsb)) gt 0.5
let worst = vecmax(abs(v(qsb)/vsupply - v(expect_qsb))*(open + held))
let open_wrong = mean(wrong*open)*length(open)
let held_wrong = mean(wrong*held)*length(held)
echo qsb wrong open $&open_wrong held $&held_wrong worst level error $&worst of vdd
let failures = failures + open_wrong + held_wrong
let wrong = abs(v(p0)/vsupply - v(expect_p0)) gt 0.5
let worst = vecmax(abs(v(p0)/vsupply - v(expect_p0))*(open + held))
let open_wrong = mean(wrong*open)*length(open)
let held_wrong = mean(wrong*held)*length(held)
echo p0 wrong open $&open_wrong held $&held_wrong worst level error $&worst of vdd
let failures = failures + open_wrong + held_wrong
let wrong = abs(v(p1)/vsupply - v(expect_p1)) gt 0.5
let worst = vecmax(abs(v(p1)/vsupply - v(expect_p1))*(open + held))
let open_wrong = mean(wrong*open)*length(open)
let held_wrong = mean(wrong*held)*length(held)
echo p1 wrong open $&open_wrong held $&held_wrong worst level error $&worst of vdd
let failures = failures + open_wrong + held_wrong
let wrong = abs(v(p2)/vsupply - v(expect_p2)) gt 0.5
let worst = vecmax(abs(v(p2)/vsupply - v(expect_p2))*(open + held))
let open_wrong = mean(wrong*open)*length(open)
let held_wrong = mean(wrong*held)*length(held)
echo p2 wrong open $&open_wrong held $&held_wrong worst level error $&worst of vdd
let failures = failures + open_wrong + held_wrong
let wrong = abs(v(p0b)/vsupply - v(expect_p0b)) gt 0.5
let worst = vecmax(abs(v(p0b)/vsupply - v(expect_p0b))*(open + held))
let open_wrong = mean(wrong*open)*length(open)
let held_wrong = mean(wrong*held)*length(held)
echo p0b wrong open $&open_wrong held $&held_wrong worst level error $&worst of vdd
let failures = failures + open_wrong + held_wrong
let wrong = abs(v(p1b)/vsupply - v(expect_p1b)) gt 0.5
let worst = vecmax(abs(v(p1b)/vsupply - v(expect_p1b))*(open + held))
let open_wrong = mean(wrong*open)*length(open)
let held_wrong = mean(wrong*held)*length(held)
echo p1b wrong open $&open_wrong held $&held_wrong worst level error $&worst of vdd
let failures = failures + open_wrong + held_wrong
let wrong = abs(v(p2b)/vsupply - v(expect_p2b)) gt 0.5
let worst = vecmax(abs(v(p2b)/vsupply - v(expect_p2b))*(open + held))
let open_wrong = mean(wrong*open)*length(open)
let held_wrong = mean(wrong*held)*length(held)
echo p2b wrong open $&open_wrong held $&held_wrong worst level error $&worst of vdd
let failures = failures + open_wrong + held_wrong
let wrong = abs(v(msb)/vsupply - v(expect_msb)) gt 0.5
let worst = vecmax(abs(v(msb)/vsupply - v(expect_msb))*(open + held))
let open_wrong = mean(wrong*open)*length(open)
let held_wrong = mean(wrong*held)*length(held)
echo msb wrong open $&open_wrong held $&held_wrong worst level error $&worst of vdd
let failures = failures + open_wrong + held_wrong
let wrong = abs(v(lsb)/vsupply - v(expect_lsb)) gt 0.5
let worst = vecmax(abs(v(lsb)/vsupply - v(expect_lsb))*(open + held))
let open_wrong = mean(wrong*open)*length(open)
let held_wrong = mean(wrong*held)*length(held)
echo lsb wrong open $&open_wrong held $&held_wrong worst level error $&worst of vdd
let failures = failures + open_wrong + held_wrong
if failures eq 0
  echo truth table PASS for 72 combinations
else
  echo truth table FAIL, $&failures wrong samples
end
.endc
.end
