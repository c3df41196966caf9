v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 120 -20 120 3880 {}
L 4 120 3880 -120 3880 {}
L 4 -120 3880 -120 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 7 0 -40 0 -20 {}
T {VDD} -10 -15 0 0 0.2 0.2 {}
B 5 -2.5 3897.5 2.5 3902.5 {name=VSS dir=inout}
L 7 0 3880 0 3900 {}
T {VSS} -10 3860 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=IREF dir=inout}
L 7 -140 20 -120 20 {}
T {IREF} -115 15 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ITHR dir=inout}
L 7 -140 60 -120 60 {}
T {ITHR} -115 55 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=IREF0 dir=inout}
L 7 120 0 140 0 {}
T {IREF0} 115 -5 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=IREF1 dir=inout}
L 7 120 20 140 20 {}
T {IREF1} 115 15 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=IREF2 dir=inout}
L 7 120 40 140 40 {}
T {IREF2} 115 35 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=IREF3 dir=inout}
L 7 120 60 140 60 {}
T {IREF3} 115 55 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=IREF4 dir=inout}
L 7 120 80 140 80 {}
T {IREF4} 115 75 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=IREF5 dir=inout}
L 7 120 100 140 100 {}
T {IREF5} 115 95 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=IREF6 dir=inout}
L 7 120 120 140 120 {}
T {IREF6} 115 115 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=IREF7 dir=inout}
L 7 120 140 140 140 {}
T {IREF7} 115 135 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=IREF8 dir=inout}
L 7 120 160 140 160 {}
T {IREF8} 115 155 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=IREF9 dir=inout}
L 7 120 180 140 180 {}
T {IREF9} 115 175 0 1 0.2 0.2 {}
B 5 137.5 197.5 142.5 202.5 {name=IREF10 dir=inout}
L 7 120 200 140 200 {}
T {IREF10} 115 195 0 1 0.2 0.2 {}
B 5 137.5 217.5 142.5 222.5 {name=IREF11 dir=inout}
L 7 120 220 140 220 {}
T {IREF11} 115 215 0 1 0.2 0.2 {}
B 5 137.5 237.5 142.5 242.5 {name=IREF12 dir=inout}
L 7 120 240 140 240 {}
T {IREF12} 115 235 0 1 0.2 0.2 {}
B 5 137.5 257.5 142.5 262.5 {name=IREF13 dir=inout}
L 7 120 260 140 260 {}
T {IREF13} 115 255 0 1 0.2 0.2 {}
B 5 137.5 277.5 142.5 282.5 {name=IREF14 dir=inout}
L 7 120 280 140 280 {}
T {IREF14} 115 275 0 1 0.2 0.2 {}
B 5 137.5 297.5 142.5 302.5 {name=IREF15 dir=inout}
L 7 120 300 140 300 {}
T {IREF15} 115 295 0 1 0.2 0.2 {}
B 5 137.5 317.5 142.5 322.5 {name=IREF16 dir=inout}
L 7 120 320 140 320 {}
T {IREF16} 115 315 0 1 0.2 0.2 {}
B 5 137.5 337.5 142.5 342.5 {name=IREF17 dir=inout}
L 7 120 340 140 340 {}
T {IREF17} 115 335 0 1 0.2 0.2 {}
B 5 137.5 357.5 142.5 362.5 {name=IREF18 dir=inout}
L 7 120 360 140 360 {}
T {IREF18} 115 355 0 1 0.2 0.2 {}
B 5 137.5 377.5 142.5 382.5 {name=IREF19 dir=inout}
L 7 120 380 140 380 {}
T {IREF19} 115 375 0 1 0.2 0.2 {}
B 5 137.5 397.5 142.5 402.5 {name=IREF20 dir=inout}
L 7 120 400 140 400 {}
T {IREF20} 115 395 0 1 0.2 0.2 {}
B 5 137.5 417.5 142.5 422.5 {name=IREF21 dir=inout}
L 7 120 420 140 420 {}
T {IREF21} 115 415 0 1 0.2 0.2 {}
B 5 137.5 437.5 142.5 442.5 {name=IREF22 dir=inout}
L 7 120 440 140 440 {}
T {IREF22} 115 435 0 1 0.2 0.2 {}
B 5 137.5 457.5 142.5 462.5 {name=IREF23 dir=inout}
L 7 120 460 140 460 {}
T {IREF23} 115 455 0 1 0.2 0.2 {}
B 5 137.5 477.5 142.5 482.5 {name=IREF24 dir=inout}
L 7 120 480 140 480 {}
T {IREF24} 115 475 0 1 0.2 0.2 {}
B 5 137.5 497.5 142.5 502.5 {name=IREF25 dir=inout}
L 7 120 500 140 500 {}
T {IREF25} 115 495 0 1 0.2 0.2 {}
B 5 137.5 517.5 142.5 522.5 {name=IREF26 dir=inout}
L 7 120 520 140 520 {}
T {IREF26} 115 515 0 1 0.2 0.2 {}
B 5 137.5 537.5 142.5 542.5 {name=IREF27 dir=inout}
L 7 120 540 140 540 {}
T {IREF27} 115 535 0 1 0.2 0.2 {}
B 5 137.5 557.5 142.5 562.5 {name=IREF28 dir=inout}
L 7 120 560 140 560 {}
T {IREF28} 115 555 0 1 0.2 0.2 {}
B 5 137.5 577.5 142.5 582.5 {name=IREF29 dir=inout}
L 7 120 580 140 580 {}
T {IREF29} 115 575 0 1 0.2 0.2 {}
B 5 137.5 597.5 142.5 602.5 {name=IREF30 dir=inout}
L 7 120 600 140 600 {}
T {IREF30} 115 595 0 1 0.2 0.2 {}
B 5 137.5 617.5 142.5 622.5 {name=IREF31 dir=inout}
L 7 120 620 140 620 {}
T {IREF31} 115 615 0 1 0.2 0.2 {}
B 5 137.5 637.5 142.5 642.5 {name=IREF32 dir=inout}
L 7 120 640 140 640 {}
T {IREF32} 115 635 0 1 0.2 0.2 {}
B 5 137.5 657.5 142.5 662.5 {name=IREF33 dir=inout}
L 7 120 660 140 660 {}
T {IREF33} 115 655 0 1 0.2 0.2 {}
B 5 137.5 677.5 142.5 682.5 {name=IREF34 dir=inout}
L 7 120 680 140 680 {}
T {IREF34} 115 675 0 1 0.2 0.2 {}
B 5 137.5 697.5 142.5 702.5 {name=IREF35 dir=inout}
L 7 120 700 140 700 {}
T {IREF35} 115 695 0 1 0.2 0.2 {}
B 5 137.5 717.5 142.5 722.5 {name=IREF36 dir=inout}
L 7 120 720 140 720 {}
T {IREF36} 115 715 0 1 0.2 0.2 {}
B 5 137.5 737.5 142.5 742.5 {name=IREF37 dir=inout}
L 7 120 740 140 740 {}
T {IREF37} 115 735 0 1 0.2 0.2 {}
B 5 137.5 757.5 142.5 762.5 {name=IREF38 dir=inout}
L 7 120 760 140 760 {}
T {IREF38} 115 755 0 1 0.2 0.2 {}
B 5 137.5 777.5 142.5 782.5 {name=IREF39 dir=inout}
L 7 120 780 140 780 {}
T {IREF39} 115 775 0 1 0.2 0.2 {}
B 5 137.5 797.5 142.5 802.5 {name=IREF40 dir=inout}
L 7 120 800 140 800 {}
T {IREF40} 115 795 0 1 0.2 0.2 {}
B 5 137.5 817.5 142.5 822.5 {name=IREF41 dir=inout}
L 7 120 820 140 820 {}
T {IREF41} 115 815 0 1 0.2 0.2 {}
B 5 137.5 837.5 142.5 842.5 {name=IREF42 dir=inout}
L 7 120 840 140 840 {}
T {IREF42} 115 835 0 1 0.2 0.2 {}
B 5 137.5 857.5 142.5 862.5 {name=IREF43 dir=inout}
L 7 120 860 140 860 {}
T {IREF43} 115 855 0 1 0.2 0.2 {}
B 5 137.5 877.5 142.5 882.5 {name=IREF44 dir=inout}
L 7 120 880 140 880 {}
T {IREF44} 115 875 0 1 0.2 0.2 {}
B 5 137.5 897.5 142.5 902.5 {name=IREF45 dir=inout}
L 7 120 900 140 900 {}
T {IREF45} 115 895 0 1 0.2 0.2 {}
B 5 137.5 917.5 142.5 922.5 {name=IREF46 dir=inout}
L 7 120 920 140 920 {}
T {IREF46} 115 915 0 1 0.2 0.2 {}
B 5 137.5 937.5 142.5 942.5 {name=IREF47 dir=inout}
L 7 120 940 140 940 {}
T {IREF47} 115 935 0 1 0.2 0.2 {}
B 5 137.5 957.5 142.5 962.5 {name=IREF48 dir=inout}
L 7 120 960 140 960 {}
T {IREF48} 115 955 0 1 0.2 0.2 {}
B 5 137.5 977.5 142.5 982.5 {name=IREF49 dir=inout}
L 7 120 980 140 980 {}
T {IREF49} 115 975 0 1 0.2 0.2 {}
B 5 137.5 997.5 142.5 1002.5 {name=IREF50 dir=inout}
L 7 120 1000 140 1000 {}
T {IREF50} 115 995 0 1 0.2 0.2 {}
B 5 137.5 1017.5 142.5 1022.5 {name=IREF51 dir=inout}
L 7 120 1020 140 1020 {}
T {IREF51} 115 1015 0 1 0.2 0.2 {}
B 5 137.5 1037.5 142.5 1042.5 {name=IREF52 dir=inout}
L 7 120 1040 140 1040 {}
T {IREF52} 115 1035 0 1 0.2 0.2 {}
B 5 137.5 1057.5 142.5 1062.5 {name=IREF53 dir=inout}
L 7 120 1060 140 1060 {}
T {IREF53} 115 1055 0 1 0.2 0.2 {}
B 5 137.5 1077.5 142.5 1082.5 {name=IREF54 dir=inout}
L 7 120 1080 140 1080 {}
T {IREF54} 115 1075 0 1 0.2 0.2 {}
B 5 137.5 1097.5 142.5 1102.5 {name=IREF55 dir=inout}
L 7 120 1100 140 1100 {}
T {IREF55} 115 1095 0 1 0.2 0.2 {}
B 5 137.5 1117.5 142.5 1122.5 {name=IREF56 dir=inout}
L 7 120 1120 140 1120 {}
T {IREF56} 115 1115 0 1 0.2 0.2 {}
B 5 137.5 1137.5 142.5 1142.5 {name=IREF57 dir=inout}
L 7 120 1140 140 1140 {}
T {IREF57} 115 1135 0 1 0.2 0.2 {}
B 5 137.5 1157.5 142.5 1162.5 {name=IREF58 dir=inout}
L 7 120 1160 140 1160 {}
T {IREF58} 115 1155 0 1 0.2 0.2 {}
B 5 137.5 1177.5 142.5 1182.5 {name=IREF59 dir=inout}
L 7 120 1180 140 1180 {}
T {IREF59} 115 1175 0 1 0.2 0.2 {}
B 5 137.5 1197.5 142.5 1202.5 {name=IREF60 dir=inout}
L 7 120 1200 140 1200 {}
T {IREF60} 115 1195 0 1 0.2 0.2 {}
B 5 137.5 1217.5 142.5 1222.5 {name=IREF61 dir=inout}
L 7 120 1220 140 1220 {}
T {IREF61} 115 1215 0 1 0.2 0.2 {}
B 5 137.5 1237.5 142.5 1242.5 {name=IREF62 dir=inout}
L 7 120 1240 140 1240 {}
T {IREF62} 115 1235 0 1 0.2 0.2 {}
B 5 137.5 1257.5 142.5 1262.5 {name=IREF63 dir=inout}
L 7 120 1260 140 1260 {}
T {IREF63} 115 1255 0 1 0.2 0.2 {}
B 5 137.5 1277.5 142.5 1282.5 {name=ITHR0 dir=inout}
L 7 120 1280 140 1280 {}
T {ITHR0} 115 1275 0 1 0.2 0.2 {}
B 5 137.5 1297.5 142.5 1302.5 {name=ITHR1 dir=inout}
L 7 120 1300 140 1300 {}
T {ITHR1} 115 1295 0 1 0.2 0.2 {}
B 5 137.5 1317.5 142.5 1322.5 {name=ITHR2 dir=inout}
L 7 120 1320 140 1320 {}
T {ITHR2} 115 1315 0 1 0.2 0.2 {}
B 5 137.5 1337.5 142.5 1342.5 {name=ITHR3 dir=inout}
L 7 120 1340 140 1340 {}
T {ITHR3} 115 1335 0 1 0.2 0.2 {}
B 5 137.5 1357.5 142.5 1362.5 {name=ITHR4 dir=inout}
L 7 120 1360 140 1360 {}
T {ITHR4} 115 1355 0 1 0.2 0.2 {}
B 5 137.5 1377.5 142.5 1382.5 {name=ITHR5 dir=inout}
L 7 120 1380 140 1380 {}
T {ITHR5} 115 1375 0 1 0.2 0.2 {}
B 5 137.5 1397.5 142.5 1402.5 {name=ITHR6 dir=inout}
L 7 120 1400 140 1400 {}
T {ITHR6} 115 1395 0 1 0.2 0.2 {}
B 5 137.5 1417.5 142.5 1422.5 {name=ITHR7 dir=inout}
L 7 120 1420 140 1420 {}
T {ITHR7} 115 1415 0 1 0.2 0.2 {}
B 5 137.5 1437.5 142.5 1442.5 {name=ITHR8 dir=inout}
L 7 120 1440 140 1440 {}
T {ITHR8} 115 1435 0 1 0.2 0.2 {}
B 5 137.5 1457.5 142.5 1462.5 {name=ITHR9 dir=inout}
L 7 120 1460 140 1460 {}
T {ITHR9} 115 1455 0 1 0.2 0.2 {}
B 5 137.5 1477.5 142.5 1482.5 {name=ITHR10 dir=inout}
L 7 120 1480 140 1480 {}
T {ITHR10} 115 1475 0 1 0.2 0.2 {}
B 5 137.5 1497.5 142.5 1502.5 {name=ITHR11 dir=inout}
L 7 120 1500 140 1500 {}
T {ITHR11} 115 1495 0 1 0.2 0.2 {}
B 5 137.5 1517.5 142.5 1522.5 {name=ITHR12 dir=inout}
L 7 120 1520 140 1520 {}
T {ITHR12} 115 1515 0 1 0.2 0.2 {}
B 5 137.5 1537.5 142.5 1542.5 {name=ITHR13 dir=inout}
L 7 120 1540 140 1540 {}
T {ITHR13} 115 1535 0 1 0.2 0.2 {}
B 5 137.5 1557.5 142.5 1562.5 {name=ITHR14 dir=inout}
L 7 120 1560 140 1560 {}
T {ITHR14} 115 1555 0 1 0.2 0.2 {}
B 5 137.5 1577.5 142.5 1582.5 {name=ITHR15 dir=inout}
L 7 120 1580 140 1580 {}
T {ITHR15} 115 1575 0 1 0.2 0.2 {}
B 5 137.5 1597.5 142.5 1602.5 {name=ITHR16 dir=inout}
L 7 120 1600 140 1600 {}
T {ITHR16} 115 1595 0 1 0.2 0.2 {}
B 5 137.5 1617.5 142.5 1622.5 {name=ITHR17 dir=inout}
L 7 120 1620 140 1620 {}
T {ITHR17} 115 1615 0 1 0.2 0.2 {}
B 5 137.5 1637.5 142.5 1642.5 {name=ITHR18 dir=inout}
L 7 120 1640 140 1640 {}
T {ITHR18} 115 1635 0 1 0.2 0.2 {}
B 5 137.5 1657.5 142.5 1662.5 {name=ITHR19 dir=inout}
L 7 120 1660 140 1660 {}
T {ITHR19} 115 1655 0 1 0.2 0.2 {}
B 5 137.5 1677.5 142.5 1682.5 {name=ITHR20 dir=inout}
L 7 120 1680 140 1680 {}
T {ITHR20} 115 1675 0 1 0.2 0.2 {}
B 5 137.5 1697.5 142.5 1702.5 {name=ITHR21 dir=inout}
L 7 120 1700 140 1700 {}
T {ITHR21} 115 1695 0 1 0.2 0.2 {}
B 5 137.5 1717.5 142.5 1722.5 {name=ITHR22 dir=inout}
L 7 120 1720 140 1720 {}
T {ITHR22} 115 1715 0 1 0.2 0.2 {}
B 5 137.5 1737.5 142.5 1742.5 {name=ITHR23 dir=inout}
L 7 120 1740 140 1740 {}
T {ITHR23} 115 1735 0 1 0.2 0.2 {}
B 5 137.5 1757.5 142.5 1762.5 {name=ITHR24 dir=inout}
L 7 120 1760 140 1760 {}
T {ITHR24} 115 1755 0 1 0.2 0.2 {}
B 5 137.5 1777.5 142.5 1782.5 {name=ITHR25 dir=inout}
L 7 120 1780 140 1780 {}
T {ITHR25} 115 1775 0 1 0.2 0.2 {}
B 5 137.5 1797.5 142.5 1802.5 {name=ITHR26 dir=inout}
L 7 120 1800 140 1800 {}
T {ITHR26} 115 1795 0 1 0.2 0.2 {}
B 5 137.5 1817.5 142.5 1822.5 {name=ITHR27 dir=inout}
L 7 120 1820 140 1820 {}
T {ITHR27} 115 1815 0 1 0.2 0.2 {}
B 5 137.5 1837.5 142.5 1842.5 {name=ITHR28 dir=inout}
L 7 120 1840 140 1840 {}
T {ITHR28} 115 1835 0 1 0.2 0.2 {}
B 5 137.5 1857.5 142.5 1862.5 {name=ITHR29 dir=inout}
L 7 120 1860 140 1860 {}
T {ITHR29} 115 1855 0 1 0.2 0.2 {}
B 5 137.5 1877.5 142.5 1882.5 {name=ITHR30 dir=inout}
L 7 120 1880 140 1880 {}
T {ITHR30} 115 1875 0 1 0.2 0.2 {}
B 5 137.5 1897.5 142.5 1902.5 {name=ITHR31 dir=inout}
L 7 120 1900 140 1900 {}
T {ITHR31} 115 1895 0 1 0.2 0.2 {}
B 5 137.5 1917.5 142.5 1922.5 {name=ITHR32 dir=inout}
L 7 120 1920 140 1920 {}
T {ITHR32} 115 1915 0 1 0.2 0.2 {}
B 5 137.5 1937.5 142.5 1942.5 {name=ITHR33 dir=inout}
L 7 120 1940 140 1940 {}
T {ITHR33} 115 1935 0 1 0.2 0.2 {}
B 5 137.5 1957.5 142.5 1962.5 {name=ITHR34 dir=inout}
L 7 120 1960 140 1960 {}
T {ITHR34} 115 1955 0 1 0.2 0.2 {}
B 5 137.5 1977.5 142.5 1982.5 {name=ITHR35 dir=inout}
L 7 120 1980 140 1980 {}
T {ITHR35} 115 1975 0 1 0.2 0.2 {}
B 5 137.5 1997.5 142.5 2002.5 {name=ITHR36 dir=inout}
L 7 120 2000 140 2000 {}
T {ITHR36} 115 1995 0 1 0.2 0.2 {}
B 5 137.5 2017.5 142.5 2022.5 {name=ITHR37 dir=inout}
L 7 120 2020 140 2020 {}
T {ITHR37} 115 2015 0 1 0.2 0.2 {}
B 5 137.5 2037.5 142.5 2042.5 {name=ITHR38 dir=inout}
L 7 120 2040 140 2040 {}
T {ITHR38} 115 2035 0 1 0.2 0.2 {}
B 5 137.5 2057.5 142.5 2062.5 {name=ITHR39 dir=inout}
L 7 120 2060 140 2060 {}
T {ITHR39} 115 2055 0 1 0.2 0.2 {}
B 5 137.5 2077.5 142.5 2082.5 {name=ITHR40 dir=inout}
L 7 120 2080 140 2080 {}
T {ITHR40} 115 2075 0 1 0.2 0.2 {}
B 5 137.5 2097.5 142.5 2102.5 {name=ITHR41 dir=inout}
L 7 120 2100 140 2100 {}
T {ITHR41} 115 2095 0 1 0.2 0.2 {}
B 5 137.5 2117.5 142.5 2122.5 {name=ITHR42 dir=inout}
L 7 120 2120 140 2120 {}
T {ITHR42} 115 2115 0 1 0.2 0.2 {}
B 5 137.5 2137.5 142.5 2142.5 {name=ITHR43 dir=inout}
L 7 120 2140 140 2140 {}
T {ITHR43} 115 2135 0 1 0.2 0.2 {}
B 5 137.5 2157.5 142.5 2162.5 {name=ITHR44 dir=inout}
L 7 120 2160 140 2160 {}
T {ITHR44} 115 2155 0 1 0.2 0.2 {}
B 5 137.5 2177.5 142.5 2182.5 {name=ITHR45 dir=inout}
L 7 120 2180 140 2180 {}
T {ITHR45} 115 2175 0 1 0.2 0.2 {}
B 5 137.5 2197.5 142.5 2202.5 {name=ITHR46 dir=inout}
L 7 120 2200 140 2200 {}
T {ITHR46} 115 2195 0 1 0.2 0.2 {}
B 5 137.5 2217.5 142.5 2222.5 {name=ITHR47 dir=inout}
L 7 120 2220 140 2220 {}
T {ITHR47} 115 2215 0 1 0.2 0.2 {}
B 5 137.5 2237.5 142.5 2242.5 {name=ITHR48 dir=inout}
L 7 120 2240 140 2240 {}
T {ITHR48} 115 2235 0 1 0.2 0.2 {}
B 5 137.5 2257.5 142.5 2262.5 {name=ITHR49 dir=inout}
L 7 120 2260 140 2260 {}
T {ITHR49} 115 2255 0 1 0.2 0.2 {}
B 5 137.5 2277.5 142.5 2282.5 {name=ITHR50 dir=inout}
L 7 120 2280 140 2280 {}
T {ITHR50} 115 2275 0 1 0.2 0.2 {}
B 5 137.5 2297.5 142.5 2302.5 {name=ITHR51 dir=inout}
L 7 120 2300 140 2300 {}
T {ITHR51} 115 2295 0 1 0.2 0.2 {}
B 5 137.5 2317.5 142.5 2322.5 {name=ITHR52 dir=inout}
L 7 120 2320 140 2320 {}
T {ITHR52} 115 2315 0 1 0.2 0.2 {}
B 5 137.5 2337.5 142.5 2342.5 {name=ITHR53 dir=inout}
L 7 120 2340 140 2340 {}
T {ITHR53} 115 2335 0 1 0.2 0.2 {}
B 5 137.5 2357.5 142.5 2362.5 {name=ITHR54 dir=inout}
L 7 120 2360 140 2360 {}
T {ITHR54} 115 2355 0 1 0.2 0.2 {}
B 5 137.5 2377.5 142.5 2382.5 {name=ITHR55 dir=inout}
L 7 120 2380 140 2380 {}
T {ITHR55} 115 2375 0 1 0.2 0.2 {}
B 5 137.5 2397.5 142.5 2402.5 {name=ITHR56 dir=inout}
L 7 120 2400 140 2400 {}
T {ITHR56} 115 2395 0 1 0.2 0.2 {}
B 5 137.5 2417.5 142.5 2422.5 {name=ITHR57 dir=inout}
L 7 120 2420 140 2420 {}
T {ITHR57} 115 2415 0 1 0.2 0.2 {}
B 5 137.5 2437.5 142.5 2442.5 {name=ITHR58 dir=inout}
L 7 120 2440 140 2440 {}
T {ITHR58} 115 2435 0 1 0.2 0.2 {}
B 5 137.5 2457.5 142.5 2462.5 {name=ITHR59 dir=inout}
L 7 120 2460 140 2460 {}
T {ITHR59} 115 2455 0 1 0.2 0.2 {}
B 5 137.5 2477.5 142.5 2482.5 {name=ITHR60 dir=inout}
L 7 120 2480 140 2480 {}
T {ITHR60} 115 2475 0 1 0.2 0.2 {}
B 5 137.5 2497.5 142.5 2502.5 {name=ITHR61 dir=inout}
L 7 120 2500 140 2500 {}
T {ITHR61} 115 2495 0 1 0.2 0.2 {}
B 5 137.5 2517.5 142.5 2522.5 {name=ITHR62 dir=inout}
L 7 120 2520 140 2520 {}
T {ITHR62} 115 2515 0 1 0.2 0.2 {}
B 5 137.5 2537.5 142.5 2542.5 {name=ITHR63 dir=inout}
L 7 120 2540 140 2540 {}
T {ITHR63} 115 2535 0 1 0.2 0.2 {}
B 5 137.5 2557.5 142.5 2562.5 {name=IBIAS0 dir=inout}
L 7 120 2560 140 2560 {}
T {IBIAS0} 115 2555 0 1 0.2 0.2 {}
B 5 137.5 2577.5 142.5 2582.5 {name=IBIAS1 dir=inout}
L 7 120 2580 140 2580 {}
T {IBIAS1} 115 2575 0 1 0.2 0.2 {}
B 5 137.5 2597.5 142.5 2602.5 {name=IBIAS2 dir=inout}
L 7 120 2600 140 2600 {}
T {IBIAS2} 115 2595 0 1 0.2 0.2 {}
B 5 137.5 2617.5 142.5 2622.5 {name=IBIAS3 dir=inout}
L 7 120 2620 140 2620 {}
T {IBIAS3} 115 2615 0 1 0.2 0.2 {}
B 5 137.5 2637.5 142.5 2642.5 {name=IBIAS4 dir=inout}
L 7 120 2640 140 2640 {}
T {IBIAS4} 115 2635 0 1 0.2 0.2 {}
B 5 137.5 2657.5 142.5 2662.5 {name=IBIAS5 dir=inout}
L 7 120 2660 140 2660 {}
T {IBIAS5} 115 2655 0 1 0.2 0.2 {}
B 5 137.5 2677.5 142.5 2682.5 {name=IBIAS6 dir=inout}
L 7 120 2680 140 2680 {}
T {IBIAS6} 115 2675 0 1 0.2 0.2 {}
B 5 137.5 2697.5 142.5 2702.5 {name=IBIAS7 dir=inout}
L 7 120 2700 140 2700 {}
T {IBIAS7} 115 2695 0 1 0.2 0.2 {}
B 5 137.5 2717.5 142.5 2722.5 {name=IBIAS8 dir=inout}
L 7 120 2720 140 2720 {}
T {IBIAS8} 115 2715 0 1 0.2 0.2 {}
B 5 137.5 2737.5 142.5 2742.5 {name=IBIAS9 dir=inout}
L 7 120 2740 140 2740 {}
T {IBIAS9} 115 2735 0 1 0.2 0.2 {}
B 5 137.5 2757.5 142.5 2762.5 {name=IBIAS10 dir=inout}
L 7 120 2760 140 2760 {}
T {IBIAS10} 115 2755 0 1 0.2 0.2 {}
B 5 137.5 2777.5 142.5 2782.5 {name=IBIAS11 dir=inout}
L 7 120 2780 140 2780 {}
T {IBIAS11} 115 2775 0 1 0.2 0.2 {}
B 5 137.5 2797.5 142.5 2802.5 {name=IBIAS12 dir=inout}
L 7 120 2800 140 2800 {}
T {IBIAS12} 115 2795 0 1 0.2 0.2 {}
B 5 137.5 2817.5 142.5 2822.5 {name=IBIAS13 dir=inout}
L 7 120 2820 140 2820 {}
T {IBIAS13} 115 2815 0 1 0.2 0.2 {}
B 5 137.5 2837.5 142.5 2842.5 {name=IBIAS14 dir=inout}
L 7 120 2840 140 2840 {}
T {IBIAS14} 115 2835 0 1 0.2 0.2 {}
B 5 137.5 2857.5 142.5 2862.5 {name=IBIAS15 dir=inout}
L 7 120 2860 140 2860 {}
T {IBIAS15} 115 2855 0 1 0.2 0.2 {}
B 5 137.5 2877.5 142.5 2882.5 {name=IBIAS16 dir=inout}
L 7 120 2880 140 2880 {}
T {IBIAS16} 115 2875 0 1 0.2 0.2 {}
B 5 137.5 2897.5 142.5 2902.5 {name=IBIAS17 dir=inout}
L 7 120 2900 140 2900 {}
T {IBIAS17} 115 2895 0 1 0.2 0.2 {}
B 5 137.5 2917.5 142.5 2922.5 {name=IBIAS18 dir=inout}
L 7 120 2920 140 2920 {}
T {IBIAS18} 115 2915 0 1 0.2 0.2 {}
B 5 137.5 2937.5 142.5 2942.5 {name=IBIAS19 dir=inout}
L 7 120 2940 140 2940 {}
T {IBIAS19} 115 2935 0 1 0.2 0.2 {}
B 5 137.5 2957.5 142.5 2962.5 {name=IBIAS20 dir=inout}
L 7 120 2960 140 2960 {}
T {IBIAS20} 115 2955 0 1 0.2 0.2 {}
B 5 137.5 2977.5 142.5 2982.5 {name=IBIAS21 dir=inout}
L 7 120 2980 140 2980 {}
T {IBIAS21} 115 2975 0 1 0.2 0.2 {}
B 5 137.5 2997.5 142.5 3002.5 {name=IBIAS22 dir=inout}
L 7 120 3000 140 3000 {}
T {IBIAS22} 115 2995 0 1 0.2 0.2 {}
B 5 137.5 3017.5 142.5 3022.5 {name=IBIAS23 dir=inout}
L 7 120 3020 140 3020 {}
T {IBIAS23} 115 3015 0 1 0.2 0.2 {}
B 5 137.5 3037.5 142.5 3042.5 {name=IBIAS24 dir=inout}
L 7 120 3040 140 3040 {}
T {IBIAS24} 115 3035 0 1 0.2 0.2 {}
B 5 137.5 3057.5 142.5 3062.5 {name=IBIAS25 dir=inout}
L 7 120 3060 140 3060 {}
T {IBIAS25} 115 3055 0 1 0.2 0.2 {}
B 5 137.5 3077.5 142.5 3082.5 {name=IBIAS26 dir=inout}
L 7 120 3080 140 3080 {}
T {IBIAS26} 115 3075 0 1 0.2 0.2 {}
B 5 137.5 3097.5 142.5 3102.5 {name=IBIAS27 dir=inout}
L 7 120 3100 140 3100 {}
T {IBIAS27} 115 3095 0 1 0.2 0.2 {}
B 5 137.5 3117.5 142.5 3122.5 {name=IBIAS28 dir=inout}
L 7 120 3120 140 3120 {}
T {IBIAS28} 115 3115 0 1 0.2 0.2 {}
B 5 137.5 3137.5 142.5 3142.5 {name=IBIAS29 dir=inout}
L 7 120 3140 140 3140 {}
T {IBIAS29} 115 3135 0 1 0.2 0.2 {}
B 5 137.5 3157.5 142.5 3162.5 {name=IBIAS30 dir=inout}
L 7 120 3160 140 3160 {}
T {IBIAS30} 115 3155 0 1 0.2 0.2 {}
B 5 137.5 3177.5 142.5 3182.5 {name=IBIAS31 dir=inout}
L 7 120 3180 140 3180 {}
T {IBIAS31} 115 3175 0 1 0.2 0.2 {}
B 5 137.5 3197.5 142.5 3202.5 {name=IBIAS32 dir=inout}
L 7 120 3200 140 3200 {}
T {IBIAS32} 115 3195 0 1 0.2 0.2 {}
B 5 137.5 3217.5 142.5 3222.5 {name=IBIAS33 dir=inout}
L 7 120 3220 140 3220 {}
T {IBIAS33} 115 3215 0 1 0.2 0.2 {}
B 5 137.5 3237.5 142.5 3242.5 {name=IBIAS34 dir=inout}
L 7 120 3240 140 3240 {}
T {IBIAS34} 115 3235 0 1 0.2 0.2 {}
B 5 137.5 3257.5 142.5 3262.5 {name=IBIAS35 dir=inout}
L 7 120 3260 140 3260 {}
T {IBIAS35} 115 3255 0 1 0.2 0.2 {}
B 5 137.5 3277.5 142.5 3282.5 {name=IBIAS36 dir=inout}
L 7 120 3280 140 3280 {}
T {IBIAS36} 115 3275 0 1 0.2 0.2 {}
B 5 137.5 3297.5 142.5 3302.5 {name=IBIAS37 dir=inout}
L 7 120 3300 140 3300 {}
T {IBIAS37} 115 3295 0 1 0.2 0.2 {}
B 5 137.5 3317.5 142.5 3322.5 {name=IBIAS38 dir=inout}
L 7 120 3320 140 3320 {}
T {IBIAS38} 115 3315 0 1 0.2 0.2 {}
B 5 137.5 3337.5 142.5 3342.5 {name=IBIAS39 dir=inout}
L 7 120 3340 140 3340 {}
T {IBIAS39} 115 3335 0 1 0.2 0.2 {}
B 5 137.5 3357.5 142.5 3362.5 {name=IBIAS40 dir=inout}
L 7 120 3360 140 3360 {}
T {IBIAS40} 115 3355 0 1 0.2 0.2 {}
B 5 137.5 3377.5 142.5 3382.5 {name=IBIAS41 dir=inout}
L 7 120 3380 140 3380 {}
T {IBIAS41} 115 3375 0 1 0.2 0.2 {}
B 5 137.5 3397.5 142.5 3402.5 {name=IBIAS42 dir=inout}
L 7 120 3400 140 3400 {}
T {IBIAS42} 115 3395 0 1 0.2 0.2 {}
B 5 137.5 3417.5 142.5 3422.5 {name=IBIAS43 dir=inout}
L 7 120 3420 140 3420 {}
T {IBIAS43} 115 3415 0 1 0.2 0.2 {}
B 5 137.5 3437.5 142.5 3442.5 {name=IBIAS44 dir=inout}
L 7 120 3440 140 3440 {}
T {IBIAS44} 115 3435 0 1 0.2 0.2 {}
B 5 137.5 3457.5 142.5 3462.5 {name=IBIAS45 dir=inout}
L 7 120 3460 140 3460 {}
T {IBIAS45} 115 3455 0 1 0.2 0.2 {}
B 5 137.5 3477.5 142.5 3482.5 {name=IBIAS46 dir=inout}
L 7 120 3480 140 3480 {}
T {IBIAS46} 115 3475 0 1 0.2 0.2 {}
B 5 137.5 3497.5 142.5 3502.5 {name=IBIAS47 dir=inout}
L 7 120 3500 140 3500 {}
T {IBIAS47} 115 3495 0 1 0.2 0.2 {}
B 5 137.5 3517.5 142.5 3522.5 {name=IBIAS48 dir=inout}
L 7 120 3520 140 3520 {}
T {IBIAS48} 115 3515 0 1 0.2 0.2 {}
B 5 137.5 3537.5 142.5 3542.5 {name=IBIAS49 dir=inout}
L 7 120 3540 140 3540 {}
T {IBIAS49} 115 3535 0 1 0.2 0.2 {}
B 5 137.5 3557.5 142.5 3562.5 {name=IBIAS50 dir=inout}
L 7 120 3560 140 3560 {}
T {IBIAS50} 115 3555 0 1 0.2 0.2 {}
B 5 137.5 3577.5 142.5 3582.5 {name=IBIAS51 dir=inout}
L 7 120 3580 140 3580 {}
T {IBIAS51} 115 3575 0 1 0.2 0.2 {}
B 5 137.5 3597.5 142.5 3602.5 {name=IBIAS52 dir=inout}
L 7 120 3600 140 3600 {}
T {IBIAS52} 115 3595 0 1 0.2 0.2 {}
B 5 137.5 3617.5 142.5 3622.5 {name=IBIAS53 dir=inout}
L 7 120 3620 140 3620 {}
T {IBIAS53} 115 3615 0 1 0.2 0.2 {}
B 5 137.5 3637.5 142.5 3642.5 {name=IBIAS54 dir=inout}
L 7 120 3640 140 3640 {}
T {IBIAS54} 115 3635 0 1 0.2 0.2 {}
B 5 137.5 3657.5 142.5 3662.5 {name=IBIAS55 dir=inout}
L 7 120 3660 140 3660 {}
T {IBIAS55} 115 3655 0 1 0.2 0.2 {}
B 5 137.5 3677.5 142.5 3682.5 {name=IBIAS56 dir=inout}
L 7 120 3680 140 3680 {}
T {IBIAS56} 115 3675 0 1 0.2 0.2 {}
B 5 137.5 3697.5 142.5 3702.5 {name=IBIAS57 dir=inout}
L 7 120 3700 140 3700 {}
T {IBIAS57} 115 3695 0 1 0.2 0.2 {}
B 5 137.5 3717.5 142.5 3722.5 {name=IBIAS58 dir=inout}
L 7 120 3720 140 3720 {}
T {IBIAS58} 115 3715 0 1 0.2 0.2 {}
B 5 137.5 3737.5 142.5 3742.5 {name=IBIAS59 dir=inout}
L 7 120 3740 140 3740 {}
T {IBIAS59} 115 3735 0 1 0.2 0.2 {}
B 5 137.5 3757.5 142.5 3762.5 {name=IBIAS60 dir=inout}
L 7 120 3760 140 3760 {}
T {IBIAS60} 115 3755 0 1 0.2 0.2 {}
B 5 137.5 3777.5 142.5 3782.5 {name=IBIAS61 dir=inout}
L 7 120 3780 140 3780 {}
T {IBIAS61} 115 3775 0 1 0.2 0.2 {}
B 5 137.5 3797.5 142.5 3802.5 {name=IBIAS62 dir=inout}
L 7 120 3800 140 3800 {}
T {IBIAS62} 115 3795 0 1 0.2 0.2 {}
B 5 137.5 3817.5 142.5 3822.5 {name=IBIAS63 dir=inout}
L 7 120 3820 140 3820 {}
T {IBIAS63} 115 3815 0 1 0.2 0.2 {}
T {@symname} -100 200 0 0 0.3 0.3 {}
T {@name} 60 -45 0 0 0.2 0.2 {}
