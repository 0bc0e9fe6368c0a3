v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: two-stage miller ota with output clamp} 0 -400 0 0 0.5 0.5 {}
T {unit devices are repeated instead of using nf, because the kit bins on total width and then} 0 -350 0 0 0.15 0.15 {}
T {mis-scales a split finger (pfet W=6 L=1 nf=6 fails its parameter check)} 0 -335 0 0 0.15 0.15 {}
T {mirror load} 540 -220 0 0 0.35 0.35 {}
T {second stage} 1300 -220 0 0 0.35 0.35 {}
T {compensation} 2300 -220 0 0 0.35 0.35 {}
T {clamp} 0 1040 0 0 0.35 0.35 {}
T {replicas of mdrive sense the output stage leaving saturation, which happens only beyond the used swing,} 0 1075 0 0 0.15 0.15 {}
T {and the clamp then carries a multiple of their shortfall or excess so that the loop stays closed} 0 1090 0 0 0.15 0.15 {}
T {reference} 0 1150 0 0 0.25 0.25 {}
T {low side} 200 1150 0 0 0.25 0.25 {}
T {high side} 620 1150 0 0 0.25 0.25 {}
T {clamp devices} 1220 1150 0 0 0.25 0.25 {}
T {bias mirror} 0 680 0 0 0.35 0.35 {}
T {input pair} 420 680 0 0 0.35 0.35 {}
T {200 nA diode, two units} 130 395 0 0 0.15 0.15 {}
T {3 x ib, sets slew on cc} 450 380 0 0 0.15 0.15 {}
T {lvt for headroom at slow, 3.9 mV sigma} 520 340 0 0 0.15 0.15 {}
T {lvt for headroom at slow, 3.9 mV sigma} 990 320 0 0 0.15 0.15 {}
T {300 nA diode, long for matching} 540 80 0 0 0.15 0.15 {}
T {matches the diode} 930 28 0 0 0.15 0.15 {}
T {wire estimate} 1215 198 0 0 0.15 0.15 {}
T {six load units, 1.8 uA} 1430 150 0 0 0.15 0.15 {}
T {9 x ib, slews the 2.5 pf on out and the hold at 0.7 v/us} 1430 430 0 0 0.15 0.15 {}
T {wire estimate} 3915 278 0 0 0.15 0.15 {}
T {62 kOhm, above 1/gm of mdrive, lhp zero} 2460 -30 0 0 0.15 0.15 {}
T {0.4 pF, 1.5 V/us on the tail current} 2460 100 0 0 0.15 0.15 {}
T {pmos diode of the reference} 90 1328 0 0 0.15 0.15 {}
T {37 nA reference} 90 1900 0 0 0.15 0.15 {}
T {0.7 of the replica, so excess_low stays at ground} 270 1490 0 0 0.15 0.15 {}
T {copy of the replica} 180 1680 0 0 0.15 0.15 {}
T {takes the replica} 490 1672 0 0 0.15 0.15 {}
T {mdrive replica, 50 to 58 nA} 490 1328 0 0 0.15 0.15 {}
T {mdrive replica, 50 to 58 nA} 790 1328 0 0 0.15 0.15 {}
T {86 to 135 nA, 1.7 to 2.3 times the replica} 650 1900 0 0 0.15 0.15 {}
T {takes the replica beyond the reference once mdrive leaves saturation} 690 1715 0 0 0.15 0.15 {}
T {copy of the excess} 1010 1672 0 0 0.15 0.15 {}
T {pmos diode of the excess, near vdd while idle} 1010 1328 0 0 0.15 0.15 {}
T {four times the excess, OUT to sum} 1520 1200 0 0 0.15 0.15 {}
T {release, 20 nA: the gates reach vdd} 1060 1405 0 0 0.15 0.15 {}
T {as soon as the excess stops} 1060 1420 0 0 0.15 0.15 {}
T {takes the reference less the replica once msink leaves saturation} 1160 1750 0 0 0.15 0.15 {}
T {four times the excess, sum to OUT} 1520 1740 0 0 0.15 0.15 {}
T {four long units and a long diode: the mirror keeps the clamp current, and the idle units} 1520 1765 0 0 0.15 0.15 {}
T {leak a quarter as much near ground (under 3 pA at fast)} 1520 1780 0 0 0.15 0.15 {}
N -40 420 40 420 {lab=IB}
N 40 420 120 420 {lab=IB}
N 120 420 260 420 {lab=IB}
N 40 420 40 580 {lab=IB}
N 40 580 80 580 {lab=IB}
N 80 580 220 580 {lab=IB}
N 220 580 400 580 {lab=IB}
N 400 580 540 580 {lab=IB}
N 540 580 680 580 {lab=IB}
N 680 580 820 580 {lab=IB}
N 820 580 960 580 {lab=IB}
N 960 580 1100 580 {lab=IB}
N 1100 580 1380 580 {lab=IB}
N 1380 580 1520 580 {lab=IB}
N 1520 580 1660 580 {lab=IB}
N 1660 580 1800 580 {lab=IB}
N 1800 580 1940 580 {lab=IB}
N 1940 580 2080 580 {lab=IB}
N 2080 580 2220 580 {lab=IB}
N 2220 580 2360 580 {lab=IB}
N 2360 580 2500 580 {lab=IB}
N 2500 580 2640 580 {lab=IB}
N 2640 580 2780 580 {lab=IB}
N 2780 580 2920 580 {lab=IB}
N 2920 580 3060 580 {lab=IB}
N 3060 580 3200 580 {lab=IB}
N 3200 580 3340 580 {lab=IB}
N 3340 580 3480 580 {lab=IB}
N 3480 580 3620 580 {lab=IB}
N 3620 580 3760 580 {lab=IB}
N -40 1880 40 1880 {lab=IB}
N 40 1880 620 1880 {lab=IB}
N 120 470 120 420 {lab=IB}
N 80 500 80 580 {lab=IB}
N 120 500 120 530 {lab=VSS}
N 120 530 120 550 {lab=VSS}
N 260 470 260 420 {lab=IB}
N 220 500 220 580 {lab=IB}
N 260 500 260 530 {lab=VSS}
N 260 530 260 550 {lab=VSS}
N 440 470 440 400 {lab=tail}
N 400 500 400 580 {lab=IB}
N 440 500 440 530 {lab=VSS}
N 440 530 440 550 {lab=VSS}
N 580 470 580 400 {lab=tail}
N 540 500 540 580 {lab=IB}
N 580 500 580 530 {lab=VSS}
N 580 530 580 550 {lab=VSS}
N 720 470 720 400 {lab=tail}
N 680 500 680 580 {lab=IB}
N 720 500 720 530 {lab=VSS}
N 720 530 720 550 {lab=VSS}
N 860 470 860 400 {lab=tail}
N 820 500 820 580 {lab=IB}
N 860 500 860 530 {lab=VSS}
N 860 530 860 550 {lab=VSS}
N 1000 470 1000 400 {lab=tail}
N 960 500 960 580 {lab=IB}
N 1000 500 1000 530 {lab=VSS}
N 1000 530 1000 550 {lab=VSS}
N 1140 470 1140 400 {lab=tail}
N 1100 500 1100 580 {lab=IB}
N 1140 500 1140 530 {lab=VSS}
N 1140 530 1140 550 {lab=VSS}
N 440 400 580 400 {lab=tail}
N 580 400 680 400 {lab=tail}
N 680 400 720 400 {lab=tail}
N 720 400 860 400 {lab=tail}
N 860 400 920 400 {lab=tail}
N 920 400 1000 400 {lab=tail}
N 1000 400 1140 400 {lab=tail}
N 540 300 640 300 {lab=INN}
N 680 300 690 300 {lab=VSS}
N 690 300 690 340 {lab=VSS}
N 680 330 680 400 {lab=tail}
N 920 300 910 300 {lab=VSS}
N 910 300 910 340 {lab=VSS}
N 920 330 920 400 {lab=tail}
N 680 0 680 -30 {lab=VDD}
N 680 -30 680 -50 {lab=VDD}
N 720 0 760 0 {lab=mirror}
N 760 0 880 0 {lab=mirror}
N 760 0 760 60 {lab=mirror}
N 760 60 680 60 {lab=mirror}
N 680 30 680 60 {lab=mirror}
N 680 60 680 270 {lab=mirror}
N 920 0 920 -30 {lab=VDD}
N 920 -30 920 -50 {lab=VDD}
N 920 30 920 120 {lab=first}
N 920 120 920 270 {lab=first}
N 920 120 1100 120 {lab=first}
N 1100 120 1200 120 {lab=first}
N 1200 120 1300 120 {lab=first}
N 1300 120 1300 -80 {lab=first}
N 1300 -80 1350 -80 {lab=first}
N 1350 -80 1490 -80 {lab=first}
N 1490 -80 1630 -80 {lab=first}
N 1630 -80 1770 -80 {lab=first}
N 1770 -80 1910 -80 {lab=first}
N 1910 -80 2050 -80 {lab=first}
N 2050 -80 2340 -80 {lab=first}
N 0 1220 400 1220 {lab=first}
N 400 1220 690 1220 {lab=first}
N 1420 0 1420 -30 {lab=VDD}
N 1420 -30 1420 -50 {lab=VDD}
N 1380 0 1350 0 {lab=first}
N 1350 0 1350 -80 {lab=first}
N 1420 30 1420 200 {lab=OUT}
N 1560 0 1560 -30 {lab=VDD}
N 1560 -30 1560 -50 {lab=VDD}
N 1520 0 1490 0 {lab=first}
N 1490 0 1490 -80 {lab=first}
N 1560 30 1560 200 {lab=OUT}
N 1700 0 1700 -30 {lab=VDD}
N 1700 -30 1700 -50 {lab=VDD}
N 1660 0 1630 0 {lab=first}
N 1630 0 1630 -80 {lab=first}
N 1700 30 1700 200 {lab=OUT}
N 1840 0 1840 -30 {lab=VDD}
N 1840 -30 1840 -50 {lab=VDD}
N 1800 0 1770 0 {lab=first}
N 1770 0 1770 -80 {lab=first}
N 1840 30 1840 200 {lab=OUT}
N 1420 470 1420 200 {lab=OUT}
N 1380 500 1380 580 {lab=IB}
N 1420 500 1420 530 {lab=VSS}
N 1420 530 1420 550 {lab=VSS}
N 1560 470 1560 200 {lab=OUT}
N 1520 500 1520 580 {lab=IB}
N 1560 500 1560 530 {lab=VSS}
N 1560 530 1560 550 {lab=VSS}
N 1700 470 1700 200 {lab=OUT}
N 1660 500 1660 580 {lab=IB}
N 1700 500 1700 530 {lab=VSS}
N 1700 530 1700 550 {lab=VSS}
N 1840 470 1840 200 {lab=OUT}
N 1800 500 1800 580 {lab=IB}
N 1840 500 1840 530 {lab=VSS}
N 1840 530 1840 550 {lab=VSS}
N 1980 470 1980 200 {lab=OUT}
N 1940 500 1940 580 {lab=IB}
N 1980 500 1980 530 {lab=VSS}
N 1980 530 1980 550 {lab=VSS}
N 2120 470 2120 200 {lab=OUT}
N 2080 500 2080 580 {lab=IB}
N 2120 500 2120 530 {lab=VSS}
N 2120 530 2120 550 {lab=VSS}
N 2260 470 2260 200 {lab=OUT}
N 2220 500 2220 580 {lab=IB}
N 2260 500 2260 530 {lab=VSS}
N 2260 530 2260 550 {lab=VSS}
N 2400 470 2400 200 {lab=OUT}
N 2360 500 2360 580 {lab=IB}
N 2400 500 2400 530 {lab=VSS}
N 2400 530 2400 550 {lab=VSS}
N 2540 470 2540 200 {lab=OUT}
N 2500 500 2500 580 {lab=IB}
N 2540 500 2540 530 {lab=VSS}
N 2540 530 2540 550 {lab=VSS}
N 2680 470 2680 200 {lab=OUT}
N 2640 500 2640 580 {lab=IB}
N 2680 500 2680 530 {lab=VSS}
N 2680 530 2680 550 {lab=VSS}
N 2820 470 2820 200 {lab=OUT}
N 2780 500 2780 580 {lab=IB}
N 2820 500 2820 530 {lab=VSS}
N 2820 530 2820 550 {lab=VSS}
N 2960 470 2960 200 {lab=OUT}
N 2920 500 2920 580 {lab=IB}
N 2960 500 2960 530 {lab=VSS}
N 2960 530 2960 550 {lab=VSS}
N 1420 200 1560 200 {lab=OUT}
N 1560 200 1700 200 {lab=OUT}
N 1700 200 1840 200 {lab=OUT}
N 1840 200 1980 200 {lab=OUT}
N 1980 200 2060 200 {lab=OUT}
N 2060 200 2120 200 {lab=OUT}
N 2120 200 2260 200 {lab=OUT}
N 2260 200 2340 200 {lab=OUT}
N 2340 200 2400 200 {lab=OUT}
N 2400 200 2540 200 {lab=OUT}
N 2540 200 2680 200 {lab=OUT}
N 2680 200 2820 200 {lab=OUT}
N 2820 200 2960 200 {lab=OUT}
N 2960 200 3100 200 {lab=OUT}
N 3100 200 3240 200 {lab=OUT}
N 3240 200 3380 200 {lab=OUT}
N 3380 200 3520 200 {lab=OUT}
N 3520 200 3660 200 {lab=OUT}
N 3660 200 3800 200 {lab=OUT}
N 3800 200 3900 200 {lab=OUT}
N 3900 200 4000 200 {lab=OUT}
N 2340 -80 2340 -50 {lab=first}
N 2340 10 2340 70 {lab=zero}
N 2340 130 2340 200 {lab=OUT}
N 80 1300 80 1270 {lab=VDD}
N 80 1270 80 1250 {lab=VDD}
N 40 1300 40 1360 {lab=clamp_bias}
N 40 1360 80 1360 {lab=clamp_bias}
N 80 1330 80 1360 {lab=clamp_bias}
N 80 1360 80 1450 {lab=clamp_bias}
N 80 1450 80 1770 {lab=clamp_bias}
N 80 1450 220 1450 {lab=clamp_bias}
N 220 1450 220 1300 {lab=clamp_bias}
N 40 1800 40 1880 {lab=IB}
N 80 1800 80 1830 {lab=VSS}
N 80 1830 80 1850 {lab=VSS}
N 260 1300 260 1270 {lab=VDD}
N 260 1270 260 1250 {lab=VDD}
N 260 1330 260 1420 {lab=excess_low}
N 260 1420 260 1570 {lab=excess_low}
N 260 1420 320 1420 {lab=excess_low}
N 260 1600 260 1630 {lab=VSS}
N 260 1630 260 1650 {lab=VSS}
N 300 1600 360 1600 {lab=replica_low}
N 360 1600 440 1600 {lab=replica_low}
N 360 1600 360 1540 {lab=replica_low}
N 360 1540 480 1540 {lab=replica_low}
N 480 1600 480 1630 {lab=VSS}
N 480 1630 480 1650 {lab=VSS}
N 480 1300 480 1270 {lab=VDD}
N 480 1270 480 1250 {lab=VDD}
N 440 1300 400 1300 {lab=first}
N 400 1300 400 1220 {lab=first}
N 480 1330 480 1540 {lab=replica_low}
N 480 1540 480 1570 {lab=replica_low}
N 780 1300 780 1270 {lab=VDD}
N 780 1270 780 1250 {lab=VDD}
N 740 1300 690 1300 {lab=first}
N 690 1300 690 1220 {lab=first}
N 780 1330 780 1450 {lab=replica_high}
N 780 1450 780 1540 {lab=replica_high}
N 780 1540 780 1570 {lab=replica_high}
N 620 1800 620 1880 {lab=IB}
N 660 1800 660 1830 {lab=VSS}
N 660 1830 660 1850 {lab=VSS}
N 660 1770 660 1450 {lab=replica_high}
N 660 1450 780 1450 {lab=replica_high}
N 780 1600 780 1630 {lab=VSS}
N 780 1630 780 1650 {lab=VSS}
N 820 1600 880 1600 {lab=replica_high}
N 880 1600 960 1600 {lab=replica_high}
N 880 1600 880 1540 {lab=replica_high}
N 880 1540 780 1540 {lab=replica_high}
N 1000 1600 1000 1630 {lab=VSS}
N 1000 1630 1000 1650 {lab=VSS}
N 1000 1300 1000 1270 {lab=VDD}
N 1000 1270 1000 1250 {lab=VDD}
N 960 1300 960 1360 {lab=excess_high}
N 960 1360 1000 1360 {lab=excess_high}
N 1000 1330 1000 1360 {lab=excess_high}
N 1000 1360 1000 1390 {lab=excess_high}
N 1000 1390 1000 1570 {lab=excess_high}
N 1000 1390 1360 1390 {lab=excess_high}
N 1360 1390 1480 1390 {lab=excess_high}
N 1480 1390 1660 1390 {lab=excess_high}
N 1660 1390 1840 1390 {lab=excess_high}
N 1840 1390 2020 1390 {lab=excess_high}
N 1480 1300 1480 1390 {lab=excess_high}
N 1520 1270 1520 1240 {lab=OUT}
N 1520 1330 1520 1450 {lab=INN}
N 1520 1300 1530 1300 {lab=VDD}
N 1530 1300 1530 1340 {lab=VDD}
N 1660 1300 1660 1390 {lab=excess_high}
N 1700 1270 1700 1240 {lab=OUT}
N 1700 1330 1700 1450 {lab=INN}
N 1700 1300 1710 1300 {lab=VDD}
N 1710 1300 1710 1340 {lab=VDD}
N 1840 1300 1840 1390 {lab=excess_high}
N 1880 1270 1880 1240 {lab=OUT}
N 1880 1330 1880 1450 {lab=INN}
N 1880 1300 1890 1300 {lab=VDD}
N 1890 1300 1890 1340 {lab=VDD}
N 2020 1300 2020 1390 {lab=excess_high}
N 2060 1270 2060 1240 {lab=OUT}
N 2060 1330 2060 1450 {lab=INN}
N 2060 1300 2070 1300 {lab=VDD}
N 2070 1300 2070 1340 {lab=VDD}
N 1520 1240 1700 1240 {lab=OUT}
N 1700 1240 1880 1240 {lab=OUT}
N 1880 1240 2060 1240 {lab=OUT}
N 2060 1240 2880 1240 {lab=OUT}
N 2880 1240 2880 1720 {lab=OUT}
N 1300 1600 1260 1600 {lab=excess_low}
N 1260 1600 1260 1510 {lab=excess_low}
N 1340 1570 1340 1510 {lab=excess_low}
N 1340 1600 1340 1630 {lab=VSS}
N 1340 1630 1340 1650 {lab=VSS}
N 1200 1510 1260 1510 {lab=excess_low}
N 1260 1510 1340 1510 {lab=excess_low}
N 1340 1510 1440 1510 {lab=excess_low}
N 1440 1510 1620 1510 {lab=excess_low}
N 1620 1510 1800 1510 {lab=excess_low}
N 1800 1510 1980 1510 {lab=excess_low}
N 1440 1450 1520 1450 {lab=INN}
N 1520 1450 1700 1450 {lab=INN}
N 1700 1450 1880 1450 {lab=INN}
N 1880 1450 2060 1450 {lab=INN}
N 1480 1600 1440 1600 {lab=excess_low}
N 1440 1600 1440 1510 {lab=excess_low}
N 1520 1570 1520 1450 {lab=INN}
N 1520 1630 1520 1720 {lab=OUT}
N 1520 1600 1530 1600 {lab=VSS}
N 1530 1600 1530 1640 {lab=VSS}
N 1660 1600 1620 1600 {lab=excess_low}
N 1620 1600 1620 1510 {lab=excess_low}
N 1700 1570 1700 1450 {lab=INN}
N 1700 1630 1700 1720 {lab=OUT}
N 1700 1600 1710 1600 {lab=VSS}
N 1710 1600 1710 1640 {lab=VSS}
N 1840 1600 1800 1600 {lab=excess_low}
N 1800 1600 1800 1510 {lab=excess_low}
N 1880 1570 1880 1450 {lab=INN}
N 1880 1630 1880 1720 {lab=OUT}
N 1880 1600 1890 1600 {lab=VSS}
N 1890 1600 1890 1640 {lab=VSS}
N 2020 1600 1980 1600 {lab=excess_low}
N 1980 1600 1980 1510 {lab=excess_low}
N 2060 1570 2060 1450 {lab=INN}
N 2060 1630 2060 1720 {lab=OUT}
N 2060 1600 2070 1600 {lab=VSS}
N 2070 1600 2070 1640 {lab=VSS}
N 1520 1720 1700 1720 {lab=OUT}
N 1700 1720 1880 1720 {lab=OUT}
N 1880 1720 2060 1720 {lab=OUT}
N 1940 0 1910 0 {lab=first}
N 1910 0 1910 -80 {lab=first}
N 1980 0 1980 -30 {lab=VDD}
N 1980 -30 1980 -50 {lab=VDD}
N 1980 30 1980 200 {lab=OUT}
N 2080 0 2050 0 {lab=first}
N 2050 0 2050 -80 {lab=first}
N 2120 0 2120 -30 {lab=VDD}
N 2120 -30 2120 -50 {lab=VDD}
N 2120 30 2120 200 {lab=OUT}
N 3100 470 3100 200 {lab=OUT}
N 3060 500 3060 580 {lab=IB}
N 3100 500 3100 530 {lab=VSS}
N 3100 530 3100 550 {lab=VSS}
N 3240 470 3240 200 {lab=OUT}
N 3200 500 3200 580 {lab=IB}
N 3240 500 3240 530 {lab=VSS}
N 3240 530 3240 550 {lab=VSS}
N 3380 470 3380 200 {lab=OUT}
N 3340 500 3340 580 {lab=IB}
N 3380 500 3380 530 {lab=VSS}
N 3380 530 3380 550 {lab=VSS}
N 3520 470 3520 200 {lab=OUT}
N 3480 500 3480 580 {lab=IB}
N 3520 500 3520 530 {lab=VSS}
N 3520 530 3520 550 {lab=VSS}
N 3660 470 3660 200 {lab=OUT}
N 3620 500 3620 580 {lab=IB}
N 3660 500 3660 530 {lab=VSS}
N 3660 530 3660 550 {lab=VSS}
N 3800 470 3800 200 {lab=OUT}
N 3760 500 3760 580 {lab=IB}
N 3800 500 3800 530 {lab=VSS}
N 3800 530 3800 550 {lab=VSS}
N 2060 1720 2880 1720 {lab=OUT}
N 1360 1330 1360 1390 {lab=excess_high}
N 1360 1300 1360 1270 {lab=VDD}
N 1360 1270 1360 1250 {lab=VDD}
N 1320 1300 1290 1300 {lab=clamp_bias}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MB0 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 500 0 0 {name=MB1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 500 0 0 {name=MTAIL0 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 500 0 0 {name=MTAIL1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MTAIL2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 500 0 0 {name=MTAIL3 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=MTAIL4 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 500 0 0 {name=MTAIL5 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MSINK0 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 500 0 0 {name=MSINK1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 500 0 0 {name=MSINK2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 500 0 0 {name=MSINK3 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 500 0 0 {name=MSINK4 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MSINK5 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 500 0 0 {name=MSINK6 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 500 0 0 {name=MSINK7 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 500 0 0 {name=MSINK8 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 500 0 0 {name=MSINK9 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=MSINK10 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 500 0 0 {name=MSINK11 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 500 0 0 {name=MSINK12 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 500 0 0 {name=MSINK13 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 500 0 0 {name=MSINK14 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=MSINK15 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3640 500 0 0 {name=MSINK16 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3780 500 0 0 {name=MSINK17 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 300 0 0 {name=MINN W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 300 0 1 {name=MINP W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 1 {name=MLOADA W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MLOADB W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MDRIVE0 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 0 0 0 {name=MDRIVE1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MDRIVE2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MDRIVE3 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=MDRIVE4 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MDRIVE5 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -20 0 0 {name=RZ W=0.35 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 100 0 0 {name=CC model=cap_mim_m3_1 W=13.99 L=13.99 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 1800 0 0 {name=MCB0 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 60 1300 0 0 {name=MCB1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 1300 0 0 {name=MREPLOW W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 1600 0 0 {name=MDIODELOW W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 1600 0 1 {name=MCOPYLOW W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 1300 0 0 {name=MREFLOW W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1600 0 0 {name=MEXCESSLOW W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MCLAMPLOW0 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=MCLAMPLOW1 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1600 0 0 {name=MCLAMPLOW2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1600 0 0 {name=MCLAMPLOW3 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 1300 0 0 {name=MREPHIGH W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 1800 0 0 {name=MREFHIGH W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 1 {name=MEXCESSHIGH W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 1600 0 0 {name=MCOPYHIGH W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 1300 0 0 {name=MDIODEHIGH W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MCLAMPHIGH0 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=MCLAMPHIGH1 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1300 0 0 {name=MCLAMPHIGH2 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1300 0 0 {name=MCLAMPHIGH3 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1300 0 0 {name=MRELEASEHIGH W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 3900 230 0 0 {name=CW1 value=3f m=1}
C {capa.sym} 1200 150 0 0 {name=CW2 value=2f m=1}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=INP}
C {ipin.sym} -40 420 0 0 {name=p4 lab=IB}
C {ipin.sym} 540 300 0 0 {name=p5 lab=INN}
C {opin.sym} 4000 200 0 0 {name=p6 lab=OUT}
C {lab_pin.sym} -40 1880 0 0 {name=l63 lab=IB}
C {lab_pin.sym} 120 550 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} 260 550 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 440 550 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 580 550 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} 720 550 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 860 550 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} 1000 550 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 1140 550 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 690 340 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 960 300 2 0 {name=l10 lab=INP}
C {lab_pin.sym} 910 340 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 680 -50 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 920 -50 2 0 {name=l13 lab=VDD}
C {lab_wire.sym} 1100 120 0 0 {name=l14 sig_type=std_logic lab=first}
C {lab_pin.sym} 1200 180 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 0 1220 0 0 {name=l16 lab=first}
C {lab_pin.sym} 1420 -50 2 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1560 -50 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1700 -50 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1840 -50 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1420 550 2 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1560 550 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1700 550 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1840 550 2 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1980 550 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 2120 550 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2260 550 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2400 550 2 0 {name=l28 lab=VSS}
C {lab_pin.sym} 2540 550 2 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2680 550 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2820 550 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2960 550 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} 3900 260 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} 2320 -20 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 80 1250 2 0 {name=l35 lab=VDD}
C {lab_pin.sym} 80 1850 2 0 {name=l36 lab=VSS}
C {lab_pin.sym} 260 1250 2 0 {name=l37 lab=VDD}
C {lab_pin.sym} 320 1420 2 0 {name=l38 lab=excess_low}
C {lab_pin.sym} 260 1650 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 480 1650 2 0 {name=l40 lab=VSS}
C {lab_pin.sym} 480 1250 2 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 1250 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 660 1850 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 780 1650 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1000 1650 2 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1000 1250 2 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1530 1340 2 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1710 1340 2 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1890 1340 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2070 1340 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 2880 1240 2 0 {name=l51 lab=OUT}
C {lab_pin.sym} 1340 1650 2 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1200 1510 0 0 {name=l53 lab=excess_low}
C {lab_pin.sym} 1360 1250 2 0 {name=l1008 lab=VDD}
C {lab_pin.sym} 1290 1300 0 0 {name=l1009 lab=clamp_bias}
C {lab_wire.sym} 150 1450 0 0 {name=l1010 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} 1440 1450 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 1530 1640 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1710 1640 2 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1890 1640 2 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2070 1640 2 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1980 -50 2 0 {name=l1000 lab=VDD}
C {lab_pin.sym} 2120 -50 2 0 {name=l1001 lab=VDD}
C {lab_pin.sym} 3100 550 2 0 {name=l1002 lab=VSS}
C {lab_pin.sym} 3240 550 2 0 {name=l1003 lab=VSS}
C {lab_pin.sym} 3380 550 2 0 {name=l1004 lab=VSS}
C {lab_pin.sym} 3520 550 2 0 {name=l1005 lab=VSS}
C {lab_pin.sym} 3660 550 2 0 {name=l1006 lab=VSS}
C {lab_pin.sym} 3800 550 2 0 {name=l1007 lab=VSS}
