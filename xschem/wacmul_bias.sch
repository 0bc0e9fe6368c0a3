v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with start-up and restart, output mirrors, flat dac reference and vref buffer} 0 -360 0 0 0.5 0.5 {}
T {restart discharge} 0 -220 0 0 0.35 0.35 {}
T {m6 and m7 both carry loop current, so a stopped loop leaves x} 0 -185 0 0 0.15 0.15 {}
T {floating and a high x keeps the kick off. m25 drains x from a copy} 0 -170 0 0 0.15 0.15 {}
T {of the divider current, which flows without the loop, and m24 holds it off} 0 -155 0 0 0.15 0.15 {}
T {start-up} 480 -220 0 0 0.35 0.35 {}
T {four units and a smaller c1 cut the overshoot,} 480 -185 0 0 0.15 0.15 {}
T {which lasted until x turned m5 off} 480 -170 0 0 0.15 0.15 {}
T {beta multiplier} 1360 -220 0 0 0.35 0.35 {}
T {ratios are whole units repeated, because nf moves a device into another model bin} 1360 -185 0 0 0.15 0.15 {}
T {output mirrors} 3260 -220 0 0 0.35 0.35 {}
T {vgs over a resistor, ctat} 0 1180 0 0 0.35 0.35 {}
T {dac reference} 1180 1180 0 0 0.35 0.35 {}
T {vref divider} 1740 1180 0 0 0.35 0.35 {}
T {lvt, because a standard pair at vdd/2 carried 0.1 nA at slow and} 1740 1215 0 0 0.15 0.15 {}
T {left vref a 50 us time constant; two in series per half keep fast near 0.1 uA} 1740 1230 0 0 0.15 0.15 {}
T {vref buffer} 2120 1180 0 0 0.35 0.35 {}
T {copy of the upper divider half, flows without the loop,} 150 40 0 0 0.15 0.15 {}
T {11 nA at slow, 45 nA at typical, 107 nA at fast} 150 55 0 0 0.15 0.15 {}
T {w/l of m1, lvt to hold stop down at ff with high resistors} 0 385 0 0 0.15 0.15 {}
T {discharge of x, lvt so that stop trips it early} 290 328 0 0 0.15 0.15 {}
T {four units, raise x soon after the loop runs} 500 80 0 0 0.15 0.15 {}
T {weak kick into ng while x is low} 1130 28 0 0 0.15 0.15 {}
T {100 fF, holds x low through the supply ramp} 775 335 0 0 0.15 0.15 {}
T {pull-down of x, about 1 nA, w = 0.42 stalls ss at uic} 880 385 0 0 0.15 0.15 {}
T {wire estimate} 1215 378 0 0 0.15 0.15 {}
T {four units, lvt for headroom at slow} 1440 80 0 0 0.15 0.15 {}
T {weak inversion at 100 nA} 1430 372 0 0 0.15 0.15 {}
T {loop diode, four units} 1990 115 0 0 0.15 0.15 {}
T {wire estimate} 3075 178 0 0 0.15 0.15 {}
T {k = 8 copies of m1} 1960 420 0 0 0.15 0.15 {}
T {n ut ln(8) over r sets ib} 2820 470 0 0 0.15 0.15 {}
T {eight units, twice the loop} 3340 75 0 0 0.15 0.15 {}
T {eight units, twice the loop} 4460 115 0 0 0.15 0.15 {}
T {ptat bias of m11} 40 1440 0 0 0.15 0.15 {}
T {vgs source, deep weak inversion} -20 1780 0 0 0.15 0.15 {}
T {follower closes the vgs loop} 380 1610 0 0 0.15 0.15 {}
T {ctat diode, four units} 520 1475 0 0 0.15 0.15 {}
T {vgs over r, ctat} 230 1870 0 0 0.15 0.15 {}
T {ctat share} 1270 1428 0 0 0.15 0.15 {}
T {ptat share, 1.24 units} 1410 1428 0 0 0.15 0.15 {}
T {upper half, well on vdd, 11 to 107 nA} 1880 1445 0 0 0.15 0.15 {}
T {lower half, same pair with its well on vdiv, so vdiv = vdd/2} 1880 1660 0 0 0.15 0.15 {}
T {mirror load} 2140 1440 0 0 0.15 0.15 {}
T {mirror load} 2470 1428 0 0 0.15 0.15 {}
T {input pair, weak inversion} 2100 1772 0 0 0.15 0.15 {}
T {input pair, weak inversion} 2550 1720 0 0 0.15 0.15 {}
T {200 nA tail for a low output resistance} 2240 2000 0 0 0.15 0.15 {}
T {5 pF against comparator kickback} 2650 1660 0 0 0.15 0.15 {}
T {wire estimate} 2850 1660 0 0 0.15 0.15 {}
N 500 -80 640 -80 {lab=pg}
N 640 -80 780 -80 {lab=pg}
N 780 -80 920 -80 {lab=pg}
N 920 -80 1200 -80 {lab=pg}
N 1200 -80 1380 -80 {lab=pg}
N 1380 -80 1520 -80 {lab=pg}
N 1520 -80 1660 -80 {lab=pg}
N 1660 -80 1800 -80 {lab=pg}
N 1800 -80 1940 -80 {lab=pg}
N 1940 -80 2080 -80 {lab=pg}
N 2080 -80 2220 -80 {lab=pg}
N 2220 -80 2360 -80 {lab=pg}
N 2360 -80 3280 -80 {lab=pg}
N 3280 -80 3420 -80 {lab=pg}
N 3420 -80 3560 -80 {lab=pg}
N 3560 -80 3700 -80 {lab=pg}
N 3700 -80 3840 -80 {lab=pg}
N 3840 -80 3980 -80 {lab=pg}
N 3980 -80 4120 -80 {lab=pg}
N 4120 -80 4260 -80 {lab=pg}
N 4260 -80 4400 -80 {lab=pg}
N 4400 -80 4540 -80 {lab=pg}
N 4540 -80 4680 -80 {lab=pg}
N 4680 -80 4820 -80 {lab=pg}
N 4820 -80 4960 -80 {lab=pg}
N 4960 -80 5100 -80 {lab=pg}
N 5100 -80 5240 -80 {lab=pg}
N 5240 -80 5380 -80 {lab=pg}
N 60 1320 200 1320 {lab=pg}
N 200 1320 1360 1320 {lab=pg}
N 80 0 80 -30 {lab=VDD}
N 80 -30 80 -50 {lab=VDD}
N 80 30 80 70 {lab=rs_mid}
N 80 100 140 100 {lab=VDD}
N 80 130 80 200 {lab=stop}
N 80 200 80 270 {lab=stop}
N 80 200 240 200 {lab=stop}
N 240 200 240 300 {lab=stop}
N 80 300 80 330 {lab=VSS}
N 80 330 80 350 {lab=VSS}
N 280 300 280 330 {lab=VSS}
N 280 330 280 350 {lab=VSS}
N 280 270 280 60 {lab=x}
N 280 60 400 60 {lab=x}
N 400 60 540 60 {lab=x}
N 540 60 680 60 {lab=x}
N 680 60 760 60 {lab=x}
N 760 60 820 60 {lab=x}
N 820 60 960 60 {lab=x}
N 960 60 1020 60 {lab=x}
N 1020 60 1080 60 {lab=x}
N 540 0 540 -30 {lab=VDD}
N 540 -30 540 -50 {lab=VDD}
N 500 0 500 -80 {lab=pg}
N 540 30 540 60 {lab=x}
N 680 0 680 -30 {lab=VDD}
N 680 -30 680 -50 {lab=VDD}
N 640 0 640 -80 {lab=pg}
N 680 30 680 60 {lab=x}
N 820 0 820 -30 {lab=VDD}
N 820 -30 820 -50 {lab=VDD}
N 780 0 780 -80 {lab=pg}
N 820 30 820 60 {lab=x}
N 960 0 960 -30 {lab=VDD}
N 960 -30 960 -50 {lab=VDD}
N 920 0 920 -80 {lab=pg}
N 960 30 960 60 {lab=x}
N 1120 0 1120 -30 {lab=VDD}
N 1120 -30 1120 -50 {lab=VDD}
N 1080 0 1080 60 {lab=x}
N 1120 30 1120 300 {lab=ng}
N 760 270 760 60 {lab=x}
N 760 330 760 350 {lab=VSS}
N 1020 270 1020 60 {lab=x}
N 1020 300 1020 330 {lab=VSS}
N 1020 330 1020 350 {lab=VSS}
N 1060 300 1120 300 {lab=ng}
N 1120 300 1200 300 {lab=ng}
N 1200 300 1300 300 {lab=ng}
N 1300 300 1380 300 {lab=ng}
N 1420 0 1420 -30 {lab=VDD}
N 1420 -30 1420 -50 {lab=VDD}
N 1380 0 1380 -80 {lab=pg}
N 1420 30 1420 60 {lab=ng}
N 1560 0 1560 -30 {lab=VDD}
N 1560 -30 1560 -50 {lab=VDD}
N 1520 0 1520 -80 {lab=pg}
N 1560 30 1560 60 {lab=ng}
N 1700 0 1700 -30 {lab=VDD}
N 1700 -30 1700 -50 {lab=VDD}
N 1660 0 1660 -80 {lab=pg}
N 1700 30 1700 60 {lab=ng}
N 1840 0 1840 -30 {lab=VDD}
N 1840 -30 1840 -50 {lab=VDD}
N 1800 0 1800 -80 {lab=pg}
N 1840 30 1840 60 {lab=ng}
N 1420 60 1560 60 {lab=ng}
N 1560 60 1700 60 {lab=ng}
N 1700 60 1840 60 {lab=ng}
N 1420 60 1420 220 {lab=ng}
N 1420 220 1420 270 {lab=ng}
N 1380 300 1380 220 {lab=ng}
N 1380 220 1420 220 {lab=ng}
N 1420 300 1420 330 {lab=VSS}
N 1420 330 1420 350 {lab=VSS}
N 1980 0 1980 -30 {lab=VDD}
N 1980 -30 1980 -50 {lab=VDD}
N 1940 0 1940 -80 {lab=pg}
N 1940 0 1940 100 {lab=pg}
N 1940 100 1980 100 {lab=pg}
N 1980 30 1980 100 {lab=pg}
N 2120 0 2120 -30 {lab=VDD}
N 2120 -30 2120 -50 {lab=VDD}
N 2080 0 2080 -80 {lab=pg}
N 2120 30 2120 100 {lab=pg}
N 2260 0 2260 -30 {lab=VDD}
N 2260 -30 2260 -50 {lab=VDD}
N 2220 0 2220 -80 {lab=pg}
N 2260 30 2260 100 {lab=pg}
N 2400 0 2400 -30 {lab=VDD}
N 2400 -30 2400 -50 {lab=VDD}
N 2360 0 2360 -80 {lab=pg}
N 2400 30 2400 100 {lab=pg}
N 1980 100 2120 100 {lab=pg}
N 2120 100 2260 100 {lab=pg}
N 2260 100 2400 100 {lab=pg}
N 2400 100 2540 100 {lab=pg}
N 2540 100 2680 100 {lab=pg}
N 2680 100 2820 100 {lab=pg}
N 2820 100 2960 100 {lab=pg}
N 2960 100 3060 100 {lab=pg}
N 1420 220 1940 220 {lab=ng}
N 1940 220 2080 220 {lab=ng}
N 2080 220 2220 220 {lab=ng}
N 2220 220 2360 220 {lab=ng}
N 2360 220 2500 220 {lab=ng}
N 2500 220 2640 220 {lab=ng}
N 2640 220 2780 220 {lab=ng}
N 2780 220 2920 220 {lab=ng}
N 1940 300 1940 220 {lab=ng}
N 1980 270 1980 100 {lab=pg}
N 1980 330 1980 400 {lab=rs}
N 1980 300 1990 300 {lab=VSS}
N 1990 300 1990 340 {lab=VSS}
N 2080 300 2080 220 {lab=ng}
N 2120 270 2120 100 {lab=pg}
N 2120 330 2120 400 {lab=rs}
N 2120 300 2130 300 {lab=VSS}
N 2130 300 2130 340 {lab=VSS}
N 2220 300 2220 220 {lab=ng}
N 2260 270 2260 100 {lab=pg}
N 2260 330 2260 400 {lab=rs}
N 2260 300 2270 300 {lab=VSS}
N 2270 300 2270 340 {lab=VSS}
N 2360 300 2360 220 {lab=ng}
N 2400 270 2400 100 {lab=pg}
N 2400 330 2400 400 {lab=rs}
N 2400 300 2410 300 {lab=VSS}
N 2410 300 2410 340 {lab=VSS}
N 2500 300 2500 220 {lab=ng}
N 2540 270 2540 100 {lab=pg}
N 2540 330 2540 400 {lab=rs}
N 2540 300 2550 300 {lab=VSS}
N 2550 300 2550 340 {lab=VSS}
N 2640 300 2640 220 {lab=ng}
N 2680 270 2680 100 {lab=pg}
N 2680 330 2680 400 {lab=rs}
N 2680 300 2690 300 {lab=VSS}
N 2690 300 2690 340 {lab=VSS}
N 2780 300 2780 220 {lab=ng}
N 2820 270 2820 100 {lab=pg}
N 2820 330 2820 400 {lab=rs}
N 2820 300 2830 300 {lab=VSS}
N 2830 300 2830 340 {lab=VSS}
N 2920 300 2920 220 {lab=ng}
N 2960 270 2960 100 {lab=pg}
N 2960 330 2960 400 {lab=rs}
N 2960 300 2970 300 {lab=VSS}
N 2970 300 2970 340 {lab=VSS}
N 1980 400 2120 400 {lab=rs}
N 2120 400 2260 400 {lab=rs}
N 2260 400 2400 400 {lab=rs}
N 2400 400 2540 400 {lab=rs}
N 2540 400 2680 400 {lab=rs}
N 2680 400 2820 400 {lab=rs}
N 2820 400 2960 400 {lab=rs}
N 2960 400 2960 440 {lab=rs}
N 2960 500 2960 520 {lab=r1}
N 2960 580 2960 600 {lab=r2}
N 2960 660 2960 680 {lab=r3}
N 2960 740 2960 760 {lab=r4}
N 2960 760 3120 760 {lab=r4}
N 3120 760 3120 740 {lab=r4}
N 2940 470 2940 550 {lab=VSS}
N 2940 550 2940 630 {lab=VSS}
N 2940 630 2940 710 {lab=VSS}
N 2940 710 2940 790 {lab=VSS}
N 3120 680 3120 660 {lab=r5}
N 3120 600 3120 580 {lab=r6}
N 3120 520 3120 500 {lab=r7}
N 3120 440 3120 420 {lab=VSS}
N 3100 710 3100 630 {lab=VSS}
N 3100 630 3100 550 {lab=VSS}
N 3100 550 3100 470 {lab=VSS}
N 3100 470 3100 420 {lab=VSS}
N 3100 420 3120 420 {lab=VSS}
N 3320 0 3320 -30 {lab=VDD}
N 3320 -30 3320 -50 {lab=VDD}
N 3280 0 3280 -80 {lab=pg}
N 3320 30 3320 60 {lab=IB_CORE}
N 3460 0 3460 -30 {lab=VDD}
N 3460 -30 3460 -50 {lab=VDD}
N 3420 0 3420 -80 {lab=pg}
N 3460 30 3460 60 {lab=IB_CORE}
N 3600 0 3600 -30 {lab=VDD}
N 3600 -30 3600 -50 {lab=VDD}
N 3560 0 3560 -80 {lab=pg}
N 3600 30 3600 60 {lab=IB_CORE}
N 3740 0 3740 -30 {lab=VDD}
N 3740 -30 3740 -50 {lab=VDD}
N 3700 0 3700 -80 {lab=pg}
N 3740 30 3740 60 {lab=IB_CORE}
N 3880 0 3880 -30 {lab=VDD}
N 3880 -30 3880 -50 {lab=VDD}
N 3840 0 3840 -80 {lab=pg}
N 3880 30 3880 60 {lab=IB_CORE}
N 4020 0 4020 -30 {lab=VDD}
N 4020 -30 4020 -50 {lab=VDD}
N 3980 0 3980 -80 {lab=pg}
N 4020 30 4020 60 {lab=IB_CORE}
N 4160 0 4160 -30 {lab=VDD}
N 4160 -30 4160 -50 {lab=VDD}
N 4120 0 4120 -80 {lab=pg}
N 4160 30 4160 60 {lab=IB_CORE}
N 4300 0 4300 -30 {lab=VDD}
N 4300 -30 4300 -50 {lab=VDD}
N 4260 0 4260 -80 {lab=pg}
N 4300 30 4300 60 {lab=IB_CORE}
N 3320 60 3460 60 {lab=IB_CORE}
N 3460 60 3600 60 {lab=IB_CORE}
N 3600 60 3740 60 {lab=IB_CORE}
N 3740 60 3880 60 {lab=IB_CORE}
N 3880 60 4020 60 {lab=IB_CORE}
N 4020 60 4160 60 {lab=IB_CORE}
N 4160 60 4300 60 {lab=IB_CORE}
N 4300 60 4300 160 {lab=IB_CORE}
N 4300 160 5560 160 {lab=IB_CORE}
N 4440 0 4440 -30 {lab=VDD}
N 4440 -30 4440 -50 {lab=VDD}
N 4400 0 4400 -80 {lab=pg}
N 4440 30 4440 100 {lab=IB_OTA}
N 4580 0 4580 -30 {lab=VDD}
N 4580 -30 4580 -50 {lab=VDD}
N 4540 0 4540 -80 {lab=pg}
N 4580 30 4580 100 {lab=IB_OTA}
N 4720 0 4720 -30 {lab=VDD}
N 4720 -30 4720 -50 {lab=VDD}
N 4680 0 4680 -80 {lab=pg}
N 4720 30 4720 100 {lab=IB_OTA}
N 4860 0 4860 -30 {lab=VDD}
N 4860 -30 4860 -50 {lab=VDD}
N 4820 0 4820 -80 {lab=pg}
N 4860 30 4860 100 {lab=IB_OTA}
N 5000 0 5000 -30 {lab=VDD}
N 5000 -30 5000 -50 {lab=VDD}
N 4960 0 4960 -80 {lab=pg}
N 5000 30 5000 100 {lab=IB_OTA}
N 5140 0 5140 -30 {lab=VDD}
N 5140 -30 5140 -50 {lab=VDD}
N 5100 0 5100 -80 {lab=pg}
N 5140 30 5140 100 {lab=IB_OTA}
N 5280 0 5280 -30 {lab=VDD}
N 5280 -30 5280 -50 {lab=VDD}
N 5240 0 5240 -80 {lab=pg}
N 5280 30 5280 100 {lab=IB_OTA}
N 5420 0 5420 -30 {lab=VDD}
N 5420 -30 5420 -50 {lab=VDD}
N 5380 0 5380 -80 {lab=pg}
N 5420 30 5420 100 {lab=IB_OTA}
N 4440 100 4580 100 {lab=IB_OTA}
N 4580 100 4720 100 {lab=IB_OTA}
N 4720 100 4860 100 {lab=IB_OTA}
N 4860 100 5000 100 {lab=IB_OTA}
N 5000 100 5140 100 {lab=IB_OTA}
N 5140 100 5280 100 {lab=IB_OTA}
N 5280 100 5420 100 {lab=IB_OTA}
N 5420 100 5560 100 {lab=IB_OTA}
N 120 1400 120 1370 {lab=VDD}
N 120 1370 120 1350 {lab=VDD}
N 160 1400 200 1400 {lab=pg}
N 200 1400 200 1320 {lab=pg}
N 120 1430 120 1550 {lab=cd}
N 120 1550 120 1670 {lab=cd}
N 120 1550 320 1550 {lab=cd}
N 120 1700 120 1730 {lab=VSS}
N 120 1730 120 1750 {lab=VSS}
N 360 1550 370 1550 {lab=VSS}
N 370 1550 370 1590 {lab=VSS}
N 360 1520 360 1460 {lab=pc}
N 360 1460 480 1460 {lab=pc}
N 360 1580 360 1700 {lab=cg}
N 360 1700 160 1700 {lab=cg}
N 360 1700 360 1830 {lab=cg}
N 520 1400 520 1370 {lab=VDD}
N 520 1370 520 1350 {lab=VDD}
N 480 1400 480 1460 {lab=pc}
N 520 1430 520 1460 {lab=pc}
N 660 1400 660 1370 {lab=VDD}
N 660 1370 660 1350 {lab=VDD}
N 620 1400 620 1460 {lab=pc}
N 660 1430 660 1460 {lab=pc}
N 800 1400 800 1370 {lab=VDD}
N 800 1370 800 1350 {lab=VDD}
N 760 1400 760 1460 {lab=pc}
N 800 1430 800 1460 {lab=pc}
N 940 1400 940 1370 {lab=VDD}
N 940 1370 940 1350 {lab=VDD}
N 900 1400 900 1460 {lab=pc}
N 940 1430 940 1460 {lab=pc}
N 480 1460 520 1460 {lab=pc}
N 520 1460 620 1460 {lab=pc}
N 620 1460 660 1460 {lab=pc}
N 660 1460 760 1460 {lab=pc}
N 760 1460 800 1460 {lab=pc}
N 800 1460 900 1460 {lab=pc}
N 900 1460 940 1460 {lab=pc}
N 940 1460 1220 1460 {lab=pc}
N 360 1890 360 1910 {lab=c1}
N 360 1970 360 1990 {lab=c2}
N 360 2050 360 2070 {lab=c3}
N 360 2130 360 2150 {lab=c4}
N 360 2210 360 2230 {lab=c5}
N 360 2290 360 2310 {lab=c6}
N 360 2370 360 2390 {lab=c7}
N 360 2390 520 2390 {lab=c7}
N 520 2390 520 2370 {lab=c7}
N 340 1860 340 1940 {lab=VSS}
N 340 1940 340 2020 {lab=VSS}
N 340 2020 340 2100 {lab=VSS}
N 340 2100 340 2180 {lab=VSS}
N 340 2180 340 2260 {lab=VSS}
N 340 2260 340 2340 {lab=VSS}
N 340 2340 340 2410 {lab=VSS}
N 520 2310 520 2290 {lab=c8}
N 520 2230 520 2210 {lab=c9}
N 520 2150 520 2130 {lab=c10}
N 520 2070 520 2050 {lab=c11}
N 520 1990 520 1970 {lab=c12}
N 520 1910 520 1890 {lab=c13}
N 520 1830 520 1810 {lab=c14}
N 520 1810 680 1810 {lab=c14}
N 680 1810 680 1830 {lab=c14}
N 500 2340 500 2260 {lab=VSS}
N 500 2260 500 2180 {lab=VSS}
N 500 2180 500 2100 {lab=VSS}
N 500 2100 500 2020 {lab=VSS}
N 500 2020 500 1940 {lab=VSS}
N 500 1940 500 1860 {lab=VSS}
N 500 1860 500 1790 {lab=VSS}
N 680 1890 680 1910 {lab=c15}
N 680 1970 680 1990 {lab=c16}
N 680 2050 680 2070 {lab=c17}
N 680 2130 680 2150 {lab=c18}
N 680 2210 680 2230 {lab=c19}
N 680 2290 680 2310 {lab=c20}
N 680 2370 680 2390 {lab=c21}
N 680 2390 840 2390 {lab=c21}
N 840 2390 840 2370 {lab=c21}
N 660 1860 660 1940 {lab=VSS}
N 660 1940 660 2020 {lab=VSS}
N 660 2020 660 2100 {lab=VSS}
N 660 2100 660 2180 {lab=VSS}
N 660 2180 660 2260 {lab=VSS}
N 660 2260 660 2340 {lab=VSS}
N 660 2340 660 2410 {lab=VSS}
N 840 2310 840 2290 {lab=c22}
N 840 2230 840 2210 {lab=c23}
N 840 2150 840 2130 {lab=c24}
N 840 2070 840 2050 {lab=c25}
N 840 1990 840 1970 {lab=c26}
N 840 1910 840 1890 {lab=c27}
N 840 1830 840 1810 {lab=c28}
N 840 1810 1000 1810 {lab=c28}
N 1000 1810 1000 1830 {lab=c28}
N 820 2340 820 2260 {lab=VSS}
N 820 2260 820 2180 {lab=VSS}
N 820 2180 820 2100 {lab=VSS}
N 820 2100 820 2020 {lab=VSS}
N 820 2020 820 1940 {lab=VSS}
N 820 1940 820 1860 {lab=VSS}
N 820 1860 820 1790 {lab=VSS}
N 1000 1890 1000 1910 {lab=c29}
N 1000 1970 1000 1990 {lab=c30}
N 1000 2050 1000 2070 {lab=c31}
N 1000 2130 1000 2150 {lab=c32}
N 1000 2210 1000 2230 {lab=c33}
N 1000 2290 1000 2410 {lab=VSS}
N 980 1860 980 1940 {lab=VSS}
N 980 1940 980 2020 {lab=VSS}
N 980 2020 980 2100 {lab=VSS}
N 980 2100 980 2180 {lab=VSS}
N 980 2180 980 2260 {lab=VSS}
N 980 2260 980 2410 {lab=VSS}
N 980 2410 1000 2410 {lab=VSS}
N 1260 1400 1260 1370 {lab=VDD}
N 1260 1370 1260 1350 {lab=VDD}
N 1220 1460 1220 1400 {lab=pc}
N 1260 1430 1260 1500 {lab=IB_DAC}
N 1400 1400 1400 1370 {lab=VDD}
N 1400 1370 1400 1350 {lab=VDD}
N 1360 1400 1360 1320 {lab=pg}
N 1400 1430 1400 1500 {lab=IB_DAC}
N 1260 1500 1400 1500 {lab=IB_DAC}
N 1400 1500 1540 1500 {lab=IB_DAC}
N 1820 1400 1820 1370 {lab=VDD}
N 1820 1370 1820 1350 {lab=VDD}
N 1820 1430 1820 1470 {lab=div_upper}
N 1820 1500 1860 1500 {lab=VDD}
N 1780 1400 1780 1560 {lab=vdiv}
N 1780 1560 1820 1560 {lab=vdiv}
N 1820 1530 1820 1560 {lab=vdiv}
N 1820 1560 1820 1590 {lab=vdiv}
N 1820 1620 1820 1590 {lab=vdiv}
N 1820 1650 1820 1670 {lab=div_lower}
N 1820 1700 1860 1700 {lab=vdiv}
N 1860 1700 1860 1590 {lab=vdiv}
N 1860 1590 1820 1590 {lab=vdiv}
N 1780 1620 1780 1760 {lab=VSS}
N 1780 1760 1820 1760 {lab=VSS}
N 1820 1730 1820 1760 {lab=VSS}
N 1820 1760 1820 1780 {lab=VSS}
N 1820 1560 1940 1560 {lab=vdiv}
N 1940 1560 2140 1560 {lab=vdiv}
N 2140 1560 2140 1700 {lab=vdiv}
N 2140 1700 2180 1700 {lab=vdiv}
N 2220 1400 2220 1370 {lab=VDD}
N 2220 1370 2220 1350 {lab=VDD}
N 2260 1400 2300 1400 {lab=bd}
N 2300 1400 2420 1400 {lab=bd}
N 2300 1400 2300 1460 {lab=bd}
N 2300 1460 2220 1460 {lab=bd}
N 2220 1430 2220 1460 {lab=bd}
N 2220 1460 2220 1670 {lab=bd}
N 2460 1400 2460 1370 {lab=VDD}
N 2460 1370 2460 1350 {lab=VDD}
N 2460 1430 2460 1550 {lab=VREF}
N 2460 1550 2460 1670 {lab=VREF}
N 2220 1700 2230 1700 {lab=VSS}
N 2230 1700 2230 1740 {lab=VSS}
N 2220 1730 2220 1800 {lab=tail}
N 2460 1700 2450 1700 {lab=VSS}
N 2450 1700 2450 1740 {lab=VSS}
N 2460 1730 2460 1800 {lab=tail}
N 2500 1700 2540 1700 {lab=VREF}
N 2540 1700 2540 1550 {lab=VREF}
N 2460 1550 2540 1550 {lab=VREF}
N 2540 1550 2640 1550 {lab=VREF}
N 2640 1550 2840 1550 {lab=VREF}
N 2840 1550 2960 1550 {lab=VREF}
N 2220 1800 2320 1800 {lab=tail}
N 2320 1800 2460 1800 {lab=tail}
N 2320 1870 2320 1800 {lab=tail}
N 2280 1900 2280 1980 {lab=ng}
N 2320 1900 2320 1930 {lab=VSS}
N 2320 1930 2320 1950 {lab=VSS}
N 2460 1870 2460 1800 {lab=tail}
N 2420 1900 2420 1980 {lab=ng}
N 2460 1900 2460 1930 {lab=VSS}
N 2460 1930 2460 1950 {lab=VSS}
N 2240 1980 2280 1980 {lab=ng}
N 2280 1980 2420 1980 {lab=ng}
N 2640 1610 2640 1640 {lab=VSS}
N 2840 1610 2840 1640 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M1 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 300 0 0 {name=M2_1 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M2_2 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=M2_3 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 300 0 0 {name=M2_4 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 300 0 0 {name=M2_5 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 300 0 0 {name=M2_6 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M2_7 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 300 0 0 {name=M2_8 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M3_1 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 0 0 0 {name=M3_2 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=M3_3 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=M3_4 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 0 0 0 {name=M4_1 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M4_2 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=M4_3 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 0 0 0 {name=M4_4 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2960 470 0 0 {name=R1 W=0.35 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2960 550 0 0 {name=R2 W=0.35 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2960 630 0 0 {name=R3 W=0.35 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2960 710 0 0 {name=R4 W=0.35 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 710 2 1 {name=R5 W=0.35 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 630 2 1 {name=R6 W=0.35 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 550 2 1 {name=R7 W=0.35 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 470 2 1 {name=R8 W=0.35 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M5 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M6_1 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=M6_2 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M6_3 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 0 0 0 {name=M6_4 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 1 {name=M7 W=0.6 L=20 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 300 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 0 0 0 {name=M23_1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 100 0 0 {name=M23_2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 300 0 0 {name=M24 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 300 0 0 {name=M25 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=M8_1 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3440 0 0 0 {name=M8_2 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 0 0 0 {name=M8_3 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 0 0 0 {name=M8_4 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 0 0 0 {name=M8_5 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=M8_6 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4140 0 0 0 {name=M8_7 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4280 0 0 0 {name=M8_8 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4420 0 0 0 {name=M9_1 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4560 0 0 0 {name=M9_2 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 0 0 0 {name=M9_3 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4840 0 0 0 {name=M9_4 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4980 0 0 0 {name=M9_5 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5120 0 0 0 {name=M9_6 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5260 0 0 0 {name=M9_7 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 0 0 0 {name=M9_8 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 1400 0 1 {name=M10_1 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 1700 0 1 {name=M11 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 1550 0 0 {name=M12 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1400 0 0 {name=M13_1 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1400 0 0 {name=M13_2 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1400 0 0 {name=M13_3 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1400 0 0 {name=M13_4 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1860 0 0 {name=R9 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1940 0 0 {name=R10 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2020 0 0 {name=R11 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2100 0 0 {name=R12 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2180 0 0 {name=R13 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2260 0 0 {name=R14 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2340 0 0 {name=R15 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2340 2 1 {name=R16 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2260 2 1 {name=R17 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2180 2 1 {name=R18 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2100 2 1 {name=R19 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2020 2 1 {name=R20 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1940 2 1 {name=R21 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1860 2 1 {name=R22 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 1860 0 0 {name=R23 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 1940 0 0 {name=R24 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 2020 0 0 {name=R25 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 2100 0 0 {name=R26 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 2180 0 0 {name=R27 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 2260 0 0 {name=R28 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 2340 0 0 {name=R29 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2340 2 1 {name=R30 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2260 2 1 {name=R31 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2180 2 1 {name=R32 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2100 2 1 {name=R33 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2020 2 1 {name=R34 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1940 2 1 {name=R35 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1860 2 1 {name=R36 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1860 0 0 {name=R37 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1940 0 0 {name=R38 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2020 0 0 {name=R39 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2100 0 0 {name=R40 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2180 0 0 {name=R41 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2260 0 0 {name=R42 W=0.35 L=91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1400 0 0 {name=M14 W=1.86 L=12 nf=1 mult=1 ad=0.5394 as=0.5394 pd=4.3 ps=4.3 nrd=0.1559 nrs=0.1559 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1400 0 0 {name=M15_1 W=1.5 L=12 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1400 0 0 {name=M16_1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=M16_2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1620 0 0 {name=M17_1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1700 0 0 {name=M17_2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1900 0 0 {name=M18_1 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1900 0 0 {name=M18_2 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1700 0 0 {name=M19 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1700 0 1 {name=M20 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1400 0 1 {name=M21 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1400 0 0 {name=M22 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 1580 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {capa.sym} 2840 1580 0 0 {name=C3 value=5f m=1}
C {capa.sym} 3060 130 0 0 {name=C4 value=5f m=1}
C {capa.sym} 1200 330 0 0 {name=C5 value=3f m=1}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=VSS}
C {opin.sym} 5560 160 0 0 {name=p3 lab=IB_CORE}
C {opin.sym} 5560 100 0 0 {name=p4 lab=IB_OTA}
C {opin.sym} 1540 1500 0 0 {name=p5 lab=IB_DAC}
C {opin.sym} 2960 1550 0 0 {name=p6 lab=VREF}
C {lab_wire.sym} 1200 -80 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} 60 1320 0 0 {name=l79 lab=pg}
C {lab_pin.sym} 80 -50 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vdiv}
C {lab_pin.sym} 40 100 0 0 {name=l81 lab=vdiv}
C {lab_pin.sym} 140 100 2 0 {name=l82 lab=VDD}
C {lab_pin.sym} 40 300 0 0 {name=l4 lab=ng}
C {lab_pin.sym} 80 350 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 280 350 2 0 {name=l6 lab=VSS}
C {lab_wire.sym} 400 60 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 540 -50 2 0 {name=l8 lab=VDD}
C {lab_pin.sym} 680 -50 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 -50 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 960 -50 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1120 -50 2 0 {name=l12 lab=VDD}
C {lab_pin.sym} 760 350 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1020 350 2 0 {name=l14 lab=VSS}
C {lab_wire.sym} 1300 300 0 0 {name=l15 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1200 360 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1420 -50 2 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1560 -50 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1700 -50 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1840 -50 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1420 350 2 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1980 -50 2 0 {name=l22 lab=VDD}
C {lab_pin.sym} 2120 -50 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 2260 -50 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 2400 -50 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 3060 160 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1990 340 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2130 340 2 0 {name=l28 lab=VSS}
C {lab_pin.sym} 2270 340 2 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2410 340 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2550 340 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2690 340 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} 2830 340 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} 2970 340 2 0 {name=l34 lab=VSS}
C {lab_pin.sym} 2940 790 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 3120 420 2 0 {name=l36 lab=VSS}
C {lab_pin.sym} 3320 -50 2 0 {name=l37 lab=VDD}
C {lab_pin.sym} 3460 -50 2 0 {name=l38 lab=VDD}
C {lab_pin.sym} 3600 -50 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 3740 -50 2 0 {name=l40 lab=VDD}
C {lab_pin.sym} 3880 -50 2 0 {name=l41 lab=VDD}
C {lab_pin.sym} 4020 -50 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 4160 -50 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 4300 -50 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 4440 -50 2 0 {name=l45 lab=VDD}
C {lab_pin.sym} 4580 -50 2 0 {name=l46 lab=VDD}
C {lab_pin.sym} 4720 -50 2 0 {name=l47 lab=VDD}
C {lab_pin.sym} 4860 -50 2 0 {name=l48 lab=VDD}
C {lab_pin.sym} 5000 -50 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 5140 -50 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 5280 -50 2 0 {name=l51 lab=VDD}
C {lab_pin.sym} 5420 -50 2 0 {name=l52 lab=VDD}
C {lab_pin.sym} 120 1350 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 120 1750 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 370 1590 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 520 1350 2 0 {name=l56 lab=VDD}
C {lab_pin.sym} 660 1350 2 0 {name=l57 lab=VDD}
C {lab_pin.sym} 800 1350 2 0 {name=l58 lab=VDD}
C {lab_pin.sym} 940 1350 2 0 {name=l59 lab=VDD}
C {lab_pin.sym} 340 2410 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 500 1790 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 660 2410 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 820 1790 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1000 2410 2 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1260 1350 2 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1400 1350 2 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1820 1350 2 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1820 1780 2 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1860 1500 2 0 {name=l83 lab=VDD}
C {lab_wire.sym} 1940 1560 0 0 {name=l69 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 2220 1350 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 2460 1350 2 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2230 1740 2 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2450 1740 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2320 1950 2 0 {name=l74 lab=VSS}
C {lab_pin.sym} 2460 1950 2 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2240 1980 0 0 {name=l76 lab=ng}
C {lab_pin.sym} 2640 1640 2 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2840 1640 2 0 {name=l78 lab=VSS}
