* Time points through the comparator's clock edges (benches/conversions.py edges)
vedges edge_points 0 pwl(0 0
+ 500p 0 1000p 0 1500p 0 2000p 0 20000p 0 20500p 0 21000p 0 40000p 0 40500p 0 41000p 0 41500p 0 42000p 0
+ 60000p 0 60500p 0 61000p 0 80000p 0 80500p 0 81000p 0 81500p 0 82000p 0 100000p 0 100500p 0 101000p 0 120000p 0
+ 120500p 0 121000p 0 121500p 0 122000p 0 140000p 0 140500p 0 141000p 0 160000p 0 160500p 0 161000p 0 161500p 0 162000p 0
+ 180000p 0 180500p 0 181000p 0 200000p 0 200500p 0 201000p 0 201500p 0 202000p 0 220000p 0 220500p 0 221000p 0 240000p 0
+ 240500p 0 241000p 0 241500p 0 242000p 0 260000p 0 260500p 0 261000p 0 280000p 0 280500p 0 281000p 0 281500p 0 282000p 0
+ 300000p 0 300500p 0 301000p 0 320000p 0 320500p 0 321000p 0 321500p 0 322000p 0 340000p 0 340500p 0 341000p 0 360000p 0
+ 360500p 0 361000p 0 361500p 0 362000p 0 380000p 0 380500p 0 381000p 0 400000p 0 400500p 0 401000p 0 401500p 0 402000p 0
+ 420000p 0 420500p 0 421000p 0 440000p 0 440500p 0 441000p 0 441500p 0 442000p 0 460000p 0 460500p 0 461000p 0 480000p 0
+ 480500p 0 481000p 0 481500p 0 482000p 0 500000p 0 500500p 0 501000p 0 520000p 0 520500p 0 521000p 0 521500p 0 522000p 0
+ 540000p 0 540500p 0 541000p 0 560000p 0 560500p 0 561000p 0 561500p 0 562000p 0 580000p 0 580500p 0 581000p 0 600000p 0
+ 600500p 0 601000p 0 601500p 0 602000p 0 620000p 0 620500p 0 621000p 0 640000p 0 640500p 0 641000p 0 641500p 0 642000p 0
+ 660000p 0 660500p 0 661000p 0 680000p 0 680500p 0 681000p 0 681500p 0 682000p 0 700000p 0 700500p 0 701000p 0 720000p 0
+ 720500p 0 721000p 0 721500p 0 722000p 0 740000p 0 740500p 0 741000p 0 760000p 0 760500p 0 761000p 0 761500p 0 762000p 0
+ 780000p 0 780500p 0 781000p 0 800000p 0 800500p 0 801000p 0 801500p 0 802000p 0 820000p 0 820500p 0 821000p 0 840000p 0
+ 840500p 0 841000p 0 841500p 0 842000p 0 860000p 0 860500p 0 861000p 0 880000p 0 880500p 0 881000p 0 881500p 0 882000p 0
+ 900000p 0 900500p 0 901000p 0 920000p 0 920500p 0 921000p 0 921500p 0 922000p 0 940000p 0 940500p 0 941000p 0 960000p 0
+ 960500p 0 961000p 0 961500p 0 962000p 0 980000p 0 980500p 0 981000p 0 1000000p 0 1000500p 0 1001000p 0 1001500p 0 1002000p 0
+ 1020000p 0 1020500p 0 1021000p 0 1040000p 0 1040500p 0 1041000p 0 1041500p 0 1042000p 0 1060000p 0 1060500p 0 1061000p 0 1080000p 0
+ 1080500p 0 1081000p 0 1081500p 0 1082000p 0 1100000p 0 1100500p 0 1101000p 0 1120000p 0 1120500p 0 1121000p 0 1121500p 0 1122000p 0
+ 1140000p 0 1140500p 0 1141000p 0 1160000p 0 1160500p 0 1161000p 0 1161500p 0 1162000p 0 1180000p 0 1180500p 0 1181000p 0 1200000p 0
+ 1200500p 0 1201000p 0 1201500p 0 1202000p 0 1220000p 0 1220500p 0 1221000p 0 1240000p 0 1240500p 0 1241000p 0 1241500p 0 1242000p 0
+ 1260000p 0 1260500p 0 1261000p 0 1280000p 0 1280500p 0 1281000p 0 1281500p 0 1282000p 0 1300000p 0 1300500p 0 1301000p 0 1320000p 0
+ 1320500p 0 1321000p 0 1321500p 0 1322000p 0 1340000p 0 1340500p 0 1341000p 0 1360000p 0 1360500p 0 1361000p 0 1361500p 0 1362000p 0
+ 1380000p 0 1380500p 0 1381000p 0 1400000p 0 1400500p 0 1401000p 0 1401500p 0 1402000p 0 1420000p 0 1420500p 0 1421000p 0 1440000p 0
+ 1440500p 0 1441000p 0 1441500p 0 1442000p 0 1460000p 0 1460500p 0 1461000p 0 1480000p 0 1480500p 0 1481000p 0 1481500p 0 1482000p 0
+ 1500000p 0 1500500p 0 1501000p 0 1520000p 0 1520500p 0 1521000p 0 1521500p 0 1522000p 0 1540000p 0 1540500p 0 1541000p 0 1560000p 0
+ 1560500p 0 1561000p 0 1561500p 0 1562000p 0 1580000p 0 1580500p 0 1581000p 0 1600000p 0 1600500p 0 1601000p 0 1601500p 0 1602000p 0
+ 1620000p 0 1620500p 0 1621000p 0 1640000p 0 1640500p 0 1641000p 0 1641500p 0 1642000p 0 1660000p 0 1660500p 0 1661000p 0 1680000p 0
+ 1680500p 0 1681000p 0 1681500p 0 1682000p 0 1700000p 0 1700500p 0 1701000p 0 1720000p 0 1720500p 0 1721000p 0 1721500p 0 1722000p 0
+ 1740000p 0 1740500p 0 1741000p 0 1760000p 0 1760500p 0 1761000p 0 1761500p 0 1762000p 0 1780000p 0 1780500p 0 1781000p 0 1800000p 0
+ 1800500p 0 1801000p 0 1801500p 0 1802000p 0 1820000p 0 1820500p 0 1821000p 0 1840000p 0 1840500p 0 1841000p 0 1841500p 0 1842000p 0
+ 1860000p 0 1860500p 0 1861000p 0 1880000p 0 1880500p 0 1881000p 0 1881500p 0 1882000p 0 1900000p 0 1900500p 0 1901000p 0 1920000p 0
+ 1920500p 0 1921000p 0 1921500p 0 1922000p 0 1940000p 0 1940500p 0 1941000p 0 1960000p 0 1960500p 0 1961000p 0 1961500p 0 1962000p 0
+ 1980000p 0 1980500p 0 1981000p 0 2000000p 0 2000500p 0 2001000p 0 2001500p 0 2002000p 0 2020000p 0 2020500p 0 2021000p 0 2040000p 0
+ 2040500p 0 2041000p 0 2041500p 0 2042000p 0 2060000p 0 2060500p 0 2061000p 0 2080000p 0 2080500p 0 2081000p 0 2081500p 0 2082000p 0
+ 2100000p 0 2100500p 0 2101000p 0 2120000p 0 2120500p 0 2121000p 0 2121500p 0 2122000p 0 2140000p 0 2140500p 0 2141000p 0 2160000p 0
+ 2160500p 0 2161000p 0 2161500p 0 2162000p 0 2180000p 0 2180500p 0 2181000p 0 2200000p 0 2200500p 0 2201000p 0 2201500p 0 2202000p 0
+ 2220000p 0 2220500p 0 2221000p 0 2240000p 0 2240500p 0 2241000p 0 2241500p 0 2242000p 0 2260000p 0 2260500p 0 2261000p 0 2280000p 0
+ 2280500p 0 2281000p 0 2281500p 0 2282000p 0 2300000p 0 2300500p 0 2301000p 0 2320000p 0 2320500p 0 2321000p 0 2321500p 0 2322000p 0
+ 2340000p 0 2340500p 0 2341000p 0 2360000p 0 2360500p 0 2361000p 0 2361500p 0 2362000p 0 2380000p 0 2380500p 0 2381000p 0 2400000p 0
+ 2400500p 0 2401000p 0 2401500p 0 2402000p 0 2420000p 0 2420500p 0 2421000p 0 2440000p 0 2440500p 0 2441000p 0 2441500p 0 2442000p 0
+ 2460000p 0 2460500p 0 2461000p 0 2480000p 0 2480500p 0 2481000p 0 2481500p 0 2482000p 0 2500000p 0 2500500p 0 2501000p 0 2520000p 0
+ 2520500p 0 2521000p 0 2521500p 0 2522000p 0 2540000p 0 2540500p 0 2541000p 0 2560000p 0 2560500p 0 2561000p 0 2561500p 0 2562000p 0
+ 2580000p 0 2580500p 0 2581000p 0 2600000p 0 2600500p 0 2601000p 0 2601500p 0 2602000p 0 2620000p 0 2620500p 0 2621000p 0 2640000p 0
+ 2640500p 0 2641000p 0 2641500p 0 2642000p 0 2660000p 0 2660500p 0 2661000p 0 2680000p 0 2680500p 0 2681000p 0 2681500p 0 2682000p 0
+ 2700000p 0 2700500p 0 2701000p 0 2720000p 0 2720500p 0 2721000p 0 2721500p 0 2722000p 0 2740000p 0 2740500p 0 2741000p 0 2760000p 0
+ 2760500p 0 2761000p 0 2761500p 0 2762000p 0 2780000p 0 2780500p 0 2781000p 0 2800000p 0 2800500p 0 2801000p 0 2801500p 0 2802000p 0
+ 2820000p 0 2820500p 0 2821000p 0 2840000p 0 2840500p 0 2841000p 0 2841500p 0 2842000p 0 2860000p 0 2860500p 0 2861000p 0 2880000p 0
+ 2880500p 0 2881000p 0 2881500p 0 2882000p 0 2900000p 0 2900500p 0 2901000p 0 2920000p 0 2920500p 0 2921000p 0 2921500p 0 2922000p 0
+ 2940000p 0 2940500p 0 2941000p 0 2960000p 0 2960500p 0 2961000p 0 2961500p 0 2962000p 0 2980000p 0 2980500p 0 2981000p 0 3000000p 0
+ 3000500p 0 3001000p 0 3001500p 0 3002000p 0 3020000p 0 3020500p 0 3021000p 0 3040000p 0 3040500p 0 3041000p 0 3041500p 0 3042000p 0
+ 3060000p 0 3060500p 0 3061000p 0 3080000p 0 3080500p 0 3081000p 0 3081500p 0 3082000p 0 3100000p 0 3100500p 0 3101000p 0 3120000p 0
+ 3120500p 0 3121000p 0 3121500p 0 3122000p 0 3140000p 0 3140500p 0 3141000p 0 3160000p 0 3160500p 0 3161000p 0 3161500p 0 3162000p 0
+ 3180000p 0 3180500p 0 3181000p 0 3200000p 0 3200500p 0 3201000p 0 3201500p 0 3202000p 0 3220000p 0 3220500p 0 3221000p 0 3240000p 0
+ 3240500p 0 3241000p 0 3241500p 0 3242000p 0 3260000p 0 3260500p 0 3261000p 0 3280000p 0 3280500p 0 3281000p 0 3281500p 0 3282000p 0
+ 3300000p 0 3300500p 0 3301000p 0 3320000p 0 3320500p 0 3321000p 0 3321500p 0 3322000p 0 3340000p 0 3340500p 0 3341000p 0 3360000p 0
+ 3360500p 0 3361000p 0 3361500p 0 3362000p 0 3380000p 0 3380500p 0 3381000p 0 3400000p 0 3400500p 0 3401000p 0 3401500p 0 3402000p 0
+ 3420000p 0 3420500p 0 3421000p 0 3440000p 0 3440500p 0 3441000p 0 3441500p 0 3442000p 0 3460000p 0 3460500p 0 3461000p 0 3480000p 0
+ 3480500p 0 3481000p 0 3481500p 0 3482000p 0 3500000p 0 3500500p 0 3501000p 0 3520000p 0 3520500p 0 3521000p 0 3521500p 0 3522000p 0
+ 3540000p 0 3540500p 0 3541000p 0 3560000p 0 3560500p 0 3561000p 0 3561500p 0 3562000p 0 3580000p 0 3580500p 0 3581000p 0 3600000p 0
+ 3600500p 0 3601000p 0 3601500p 0 3602000p 0 3620000p 0 3620500p 0 3621000p 0 3640000p 0 3640500p 0 3641000p 0 3641500p 0 3642000p 0
+ 3660000p 0 3660500p 0 3661000p 0 3680000p 0 3680500p 0 3681000p 0 3681500p 0 3682000p 0 3700000p 0 3700500p 0 3701000p 0 3720000p 0
+ 3720500p 0 3721000p 0 3721500p 0 3722000p 0 3740000p 0 3740500p 0 3741000p 0 3760000p 0 3760500p 0 3761000p 0 3761500p 0 3762000p 0
+ 3780000p 0 3780500p 0 3781000p 0 3800000p 0 3800500p 0 3801000p 0 3801500p 0 3802000p 0 3820000p 0 3820500p 0 3821000p 0 3840000p 0
+ 3840500p 0 3841000p 0 3841500p 0 3842000p 0 3860000p 0 3860500p 0 3861000p 0 3880000p 0 3880500p 0 3881000p 0 3881500p 0 3882000p 0
+ 3900000p 0 3900500p 0 3901000p 0 3920000p 0 3920500p 0 3921000p 0 3921500p 0 3922000p 0 3940000p 0 3940500p 0 3941000p 0 3960000p 0
+ 3960500p 0 3961000p 0 3961500p 0 3962000p 0 3980000p 0 3980500p 0 3981000p 0 4000000p 0 4000500p 0 4001000p 0 4001500p 0 4002000p 0
+ 4020000p 0 4020500p 0 4021000p 0 4040000p 0 4040500p 0 4041000p 0 4041500p 0 4042000p 0 4060000p 0 4060500p 0 4061000p 0 4080000p 0
+ 4080500p 0 4081000p 0 4081500p 0 4082000p 0 4100000p 0 4100500p 0 4101000p 0 4120000p 0 4120500p 0 4121000p 0 4121500p 0 4122000p 0
+ 4140000p 0 4140500p 0 4141000p 0 4160000p 0 4160500p 0 4161000p 0 4161500p 0 4162000p 0 4180000p 0 4180500p 0 4181000p 0 4200000p 0
+ 4200500p 0 4201000p 0 4201500p 0 4202000p 0 4220000p 0 4220500p 0 4221000p 0 4240000p 0 4240500p 0 4241000p 0 4241500p 0 4242000p 0
+ 4260000p 0 4260500p 0 4261000p 0 4280000p 0 4280500p 0 4281000p 0 4281500p 0 4282000p 0 4300000p 0 4300500p 0 4301000p 0 4320000p 0
+ 4320500p 0 4321000p 0 4321500p 0 4322000p 0 4340000p 0 4340500p 0 4341000p 0 4360000p 0 4360500p 0 4361000p 0 4361500p 0 4362000p 0
+ 4380000p 0 4380500p 0 4381000p 0 4400000p 0 4400500p 0 4401000p 0 4401500p 0 4402000p 0 4420000p 0 4420500p 0 4421000p 0 4440000p 0
+ 4440500p 0 4441000p 0 4441500p 0 4442000p 0 4460000p 0 4460500p 0 4461000p 0 4480000p 0 4480500p 0 4481000p 0 4481500p 0 4482000p 0
+ 4500000p 0 4500500p 0 4501000p 0 4520000p 0 4520500p 0 4521000p 0 4521500p 0 4522000p 0 4540000p 0 4540500p 0 4541000p 0 4560000p 0
+ 4560500p 0 4561000p 0 4561500p 0 4562000p 0 4580000p 0 4580500p 0 4581000p 0 4600000p 0 4600500p 0 4601000p 0 4601500p 0 4602000p 0
+ 4620000p 0 4620500p 0 4621000p 0 4640000p 0 4640500p 0 4641000p 0 4641500p 0 4642000p 0 4660000p 0 4660500p 0 4661000p 0 4680000p 0
+ 4680500p 0 4681000p 0 4681500p 0 4682000p 0 4700000p 0 4700500p 0 4701000p 0 4720000p 0 4720500p 0 4721000p 0 4721500p 0 4722000p 0
+ 4740000p 0 4740500p 0 4741000p 0 4760000p 0 4760500p 0 4761000p 0 4761500p 0 4762000p 0 4780000p 0 4780500p 0 4781000p 0 4800000p 0
+ 4800500p 0 4801000p 0 4801500p 0 4802000p 0 4820000p 0 4820500p 0 4821000p 0 4840000p 0 4840500p 0 4841000p 0 4841500p 0 4842000p 0
+ 4860000p 0 4860500p 0 4861000p 0 4880000p 0 4880500p 0 4881000p 0 4881500p 0 4882000p 0 4900000p 0 4900500p 0 4901000p 0 4920000p 0
+ 4920500p 0 4921000p 0 4921500p 0 4922000p 0 4940000p 0 4940500p 0 4941000p 0 4960000p 0 4960500p 0 4961000p 0 4961500p 0 4962000p 0
+ 4980000p 0 4980500p 0 4981000p 0 5000000p 0 5000500p 0 5001000p 0 5001500p 0 5002000p 0 5020000p 0 5020500p 0 5021000p 0 5040000p 0
+ 5040500p 0 5041000p 0 5041500p 0 5042000p 0 5060000p 0 5060500p 0 5061000p 0 5080000p 0 5080500p 0 5081000p 0 5081500p 0 5082000p 0
+ 5100000p 0 5100500p 0 5101000p 0 5120000p 0 5120500p 0 5121000p 0 5121500p 0 5122000p 0 5140000p 0 5140500p 0 5141000p 0 5160000p 0
+ 5160500p 0 5161000p 0 5161500p 0 5162000p 0 5180000p 0 5180500p 0 5181000p 0 5200000p 0 5200500p 0 5201000p 0 5201500p 0 5202000p 0
+ 5220000p 0 5220500p 0 5221000p 0 5240000p 0 5240500p 0 5241000p 0 5241500p 0 5242000p 0 5260000p 0 5260500p 0 5261000p 0 5280000p 0
+ 5280500p 0 5281000p 0 5281500p 0 5282000p 0 5300000p 0 5300500p 0 5301000p 0 5320000p 0 5320500p 0 5321000p 0 5321500p 0 5322000p 0
+ 5340000p 0 5340500p 0 5341000p 0 5360000p 0 5360500p 0 5361000p 0 5361500p 0 5362000p 0 5380000p 0 5380500p 0 5381000p 0 5400000p 0
+ 5400500p 0 5401000p 0 5401500p 0 5402000p 0 5420000p 0 5420500p 0 5421000p 0 5440000p 0 5440500p 0 5441000p 0 5441500p 0 5442000p 0
+ 5460000p 0 5460500p 0 5461000p 0 5480000p 0 5480500p 0 5481000p 0 5481500p 0 5482000p 0 5500000p 0 5500500p 0 5501000p 0 5520000p 0
+ 5520500p 0 5521000p 0 5521500p 0 5522000p 0 5540000p 0 5540500p 0 5541000p 0 5560000p 0 5560500p 0 5561000p 0 5561500p 0 5562000p 0
+ 5580000p 0 5580500p 0 5581000p 0 5600000p 0 5600500p 0 5601000p 0 5601500p 0 5602000p 0 5620000p 0 5620500p 0 5621000p 0 5640000p 0
+ 5640500p 0 5641000p 0 5641500p 0 5642000p 0 5660000p 0 5660500p 0 5661000p 0 5680000p 0 5680500p 0 5681000p 0 5681500p 0 5682000p 0
+ 5700000p 0 5700500p 0 5701000p 0 5720000p 0 5720500p 0 5721000p 0 5721500p 0 5722000p 0 5740000p 0 5740500p 0 5741000p 0 5760000p 0
+ 5760500p 0 5761000p 0 5761500p 0 5762000p 0 5780000p 0 5780500p 0 5781000p 0 5800000p 0 5800500p 0 5801000p 0 5801500p 0 5802000p 0
+ 5820000p 0 5820500p 0 5821000p 0 5840000p 0 5840500p 0 5841000p 0 5841500p 0 5842000p 0 5860000p 0 5860500p 0 5861000p 0 5880000p 0
+ 5880500p 0 5881000p 0 5881500p 0 5882000p 0 5900000p 0 5900500p 0 5901000p 0 5920000p 0 5920500p 0 5921000p 0 5921500p 0 5922000p 0
+ 5940000p 0 5940500p 0 5941000p 0 5960000p 0 5960500p 0 5961000p 0 5961500p 0 5962000p 0 5980000p 0 5980500p 0 5981000p 0 6000000p 0
+ 6000500p 0 6001000p 0 6001500p 0 6002000p 0 6020000p 0 6020500p 0 6021000p 0 6040000p 0 6040500p 0 6041000p 0 6041500p 0 6042000p 0
+ 6060000p 0 6060500p 0 6061000p 0 6080000p 0 6080500p 0 6081000p 0 6081500p 0 6082000p 0 6100000p 0 6100500p 0 6101000p 0 6120000p 0
+ 6120500p 0 6121000p 0 6121500p 0 6122000p 0 6140000p 0 6140500p 0 6141000p 0 6160000p 0 6160500p 0 6161000p 0 6161500p 0 6162000p 0
+ 6180000p 0 6180500p 0 6181000p 0 6200000p 0 6200500p 0 6201000p 0 6201500p 0 6202000p 0 6220000p 0 6220500p 0 6221000p 0 6240000p 0
+ 6240500p 0 6241000p 0 6241500p 0 6242000p 0 6260000p 0 6260500p 0 6261000p 0 6280000p 0 6280500p 0 6281000p 0 6281500p 0 6282000p 0
+ 6300000p 0 6300500p 0 6301000p 0 6320000p 0 6320500p 0 6321000p 0 6321500p 0 6322000p 0 6340000p 0 6340500p 0 6341000p 0 6360000p 0
+ 6360500p 0 6361000p 0 6361500p 0 6362000p 0 6380000p 0 6380500p 0 6381000p 0 6400000p 0 6400500p 0 6401000p 0 6401500p 0 6402000p 0
+ 6420000p 0 6420500p 0 6421000p 0 6440000p 0 6440500p 0 6441000p 0 6441500p 0 6442000p 0 6460000p 0 6460500p 0 6461000p 0 6480000p 0
+ 6480500p 0 6481000p 0 6481500p 0 6482000p 0 6500000p 0 6500500p 0 6501000p 0 6520000p 0 6520500p 0 6521000p 0 6521500p 0 6522000p 0
+ 6540000p 0 6540500p 0 6541000p 0 6560000p 0 6560500p 0 6561000p 0 6561500p 0 6562000p 0 6580000p 0 6580500p 0 6581000p 0 6600000p 0
+ 6600500p 0 6601000p 0 6601500p 0 6602000p 0 6620000p 0 6620500p 0 6621000p 0 6640000p 0 6640500p 0 6641000p 0 6641500p 0 6642000p 0
+ 6660000p 0 6660500p 0 6661000p 0 6680000p 0 6680500p 0 6681000p 0 6681500p 0 6682000p 0 6700000p 0 6700500p 0 6701000p 0 6720000p 0
+ 6720500p 0 6721000p 0 6721500p 0 6722000p 0 6740000p 0 6740500p 0 6741000p 0 6760000p 0 6760500p 0 6761000p 0 6761500p 0 6762000p 0
+ 6780000p 0 6780500p 0 6781000p 0 6800000p 0 6800500p 0 6801000p 0 6801500p 0 6802000p 0 6820000p 0 6820500p 0 6821000p 0 6840000p 0
+ 6840500p 0 6841000p 0 6841500p 0 6842000p 0 6860000p 0 6860500p 0 6861000p 0 6880000p 0 6880500p 0 6881000p 0 6881500p 0 6882000p 0
+ 6900000p 0 6900500p 0 6901000p 0 6920000p 0 6920500p 0 6921000p 0 6921500p 0 6922000p 0 6940000p 0 6940500p 0 6941000p 0 6960000p 0
+ 6960500p 0 6961000p 0 6961500p 0 6962000p 0 6980000p 0 6980500p 0 6981000p 0 7000000p 0 7000500p 0 7001000p 0 7001500p 0 7002000p 0
+ 7020000p 0 7020500p 0 7021000p 0 7040000p 0 7040500p 0 7041000p 0 7041500p 0 7042000p 0 7060000p 0 7060500p 0 7061000p 0 7080000p 0
+ 7080500p 0 7081000p 0 7081500p 0 7082000p 0 7100000p 0 7100500p 0 7101000p 0 7120000p 0 7120500p 0 7121000p 0 7121500p 0 7122000p 0
+ 7140000p 0 7140500p 0 7141000p 0 7160000p 0 7160500p 0 7161000p 0 7161500p 0 7162000p 0 7180000p 0 7180500p 0 7181000p 0 7200000p 0
+ 7200500p 0 7201000p 0 7201500p 0 7202000p 0 7220000p 0 7220500p 0 7221000p 0 7240000p 0 7240500p 0 7241000p 0 7241500p 0 7242000p 0
+ 7260000p 0 7260500p 0 7261000p 0 7280000p 0 7280500p 0 7281000p 0 7281500p 0 7282000p 0 7300000p 0 7300500p 0 7301000p 0 7320000p 0
+ 7320500p 0 7321000p 0 7321500p 0 7322000p 0 7340000p 0 7340500p 0 7341000p 0 7360000p 0 7360500p 0 7361000p 0 7361500p 0 7362000p 0
+ 7380000p 0 7380500p 0 7381000p 0 7400000p 0 7400500p 0 7401000p 0 7401500p 0 7402000p 0 7420000p 0 7420500p 0 7421000p 0 7440000p 0
+ 7440500p 0 7441000p 0 7441500p 0 7442000p 0 7460000p 0 7460500p 0 7461000p 0 7480000p 0 7480500p 0 7481000p 0 7481500p 0 7482000p 0
+ 7500000p 0 7500500p 0 7501000p 0 7520000p 0 7520500p 0 7521000p 0 7521500p 0 7522000p 0 7540000p 0 7540500p 0 7541000p 0 7560000p 0
+ 7560500p 0 7561000p 0 7561500p 0 7562000p 0 7580000p 0 7580500p 0 7581000p 0 7600000p 0 7600500p 0 7601000p 0 7601500p 0 7602000p 0
+ 7620000p 0 7620500p 0 7621000p 0 7640000p 0 7640500p 0 7641000p 0 7641500p 0 7642000p 0 7660000p 0 7660500p 0 7661000p 0 7680000p 0
+ 7680500p 0 7681000p 0 7681500p 0 7682000p 0 7700000p 0 7700500p 0 7701000p 0 7720000p 0 7720500p 0 7721000p 0 7721500p 0 7722000p 0
+ 7740000p 0 7740500p 0 7741000p 0 7760000p 0 7760500p 0 7761000p 0 7761500p 0 7762000p 0 7780000p 0 7780500p 0 7781000p 0 7800000p 0
+ 7800500p 0 7801000p 0 7801500p 0 7802000p 0 7820000p 0 7820500p 0 7821000p 0 7840000p 0 7840500p 0 7841000p 0 7841500p 0 7842000p 0
+ 7860000p 0 7860500p 0 7861000p 0 7880000p 0 7880500p 0 7881000p 0 7881500p 0 7882000p 0 7900000p 0 7900500p 0 7901000p 0 7920000p 0
+ 7920500p 0 7921000p 0 7921500p 0 7922000p 0 7940000p 0 7940500p 0 7941000p 0 7960000p 0 7960500p 0 7961000p 0 7961500p 0 7962000p 0
+ 7980000p 0 7980500p 0 7981000p 0 8000000p 0 8000500p 0 8001000p 0 8001500p 0 8002000p 0 8020000p 0 8020500p 0 8021000p 0 8040000p 0
+ 8040500p 0 8041000p 0 8041500p 0 8042000p 0 8060000p 0 8060500p 0 8061000p 0 8080000p 0 8080500p 0 8081000p 0 8081500p 0 8082000p 0
+ 8100000p 0 8100500p 0 8101000p 0 8120000p 0 8120500p 0 8121000p 0 8121500p 0 8122000p 0 8140000p 0 8140500p 0 8141000p 0 8160000p 0
+ 8160500p 0 8161000p 0 8161500p 0 8162000p 0 8180000p 0 8180500p 0 8181000p 0 8200000p 0 8200500p 0 8201000p 0 8201500p 0 8202000p 0
+ 8220000p 0 8220500p 0 8221000p 0 8240000p 0 8240500p 0 8241000p 0 8241500p 0 8242000p 0 8260000p 0 8260500p 0 8261000p 0 8280000p 0
+ 8280500p 0 8281000p 0 8281500p 0 8282000p 0 8300000p 0 8300500p 0 8301000p 0 8320000p 0 8320500p 0 8321000p 0 8321500p 0 8322000p 0
+ 8340000p 0 8340500p 0 8341000p 0 8360000p 0 8360500p 0 8361000p 0 8361500p 0 8362000p 0 8380000p 0 8380500p 0 8381000p 0 8400000p 0
+ 8400500p 0 8401000p 0 8401500p 0 8402000p 0 8420000p 0 8420500p 0 8421000p 0 8440000p 0 8440500p 0 8441000p 0 8441500p 0 8442000p 0
+ 8460000p 0 8460500p 0 8461000p 0 8480000p 0 8480500p 0 8481000p 0 8481500p 0 8482000p 0 8500000p 0 8500500p 0 8501000p 0 8520000p 0
+ 8520500p 0 8521000p 0 8521500p 0 8522000p 0 8540000p 0 8540500p 0 8541000p 0 8560000p 0 8560500p 0 8561000p 0 8561500p 0 8562000p 0
+ 8580000p 0 8580500p 0 8581000p 0 8600000p 0 8600500p 0 8601000p 0 8601500p 0 8602000p 0 8620000p 0 8620500p 0 8621000p 0 8640000p 0
+ 8640500p 0 8641000p 0 8641500p 0 8642000p 0 8660000p 0 8660500p 0 8661000p 0 8680000p 0 8680500p 0 8681000p 0 8681500p 0 8682000p 0
+ 8700000p 0 8700500p 0 8701000p 0 8720000p 0 8720500p 0 8721000p 0 8721500p 0 8722000p 0 8740000p 0 8740500p 0 8741000p 0 8760000p 0
+ 8760500p 0 8761000p 0 8761500p 0 8762000p 0 8780000p 0 8780500p 0 8781000p 0 8800000p 0 8800500p 0 8801000p 0 8801500p 0 8802000p 0
+ 8820000p 0 8820500p 0 8821000p 0 8840000p 0 8840500p 0 8841000p 0 8841500p 0 8842000p 0 8860000p 0 8860500p 0 8861000p 0 8880000p 0
+ 8880500p 0 8881000p 0 8881500p 0 8882000p 0 8900000p 0 8900500p 0 8901000p 0 8920000p 0 8920500p 0 8921000p 0 8921500p 0 8922000p 0
+ 8940000p 0 8940500p 0 8941000p 0 8960000p 0 8960500p 0 8961000p 0 8961500p 0 8962000p 0 8980000p 0 8980500p 0 8981000p 0 9000000p 0
+ 9000500p 0 9001000p 0 9001500p 0 9002000p 0 9020000p 0 9020500p 0 9021000p 0 9040000p 0 9040500p 0 9041000p 0 9041500p 0 9042000p 0
+ 9060000p 0 9060500p 0 9061000p 0 9080000p 0 9080500p 0 9081000p 0 9081500p 0 9082000p 0 9100000p 0 9100500p 0 9101000p 0 9120000p 0
+ 9120500p 0 9121000p 0 9121500p 0 9122000p 0 9140000p 0 9140500p 0 9141000p 0 9160000p 0 9160500p 0 9161000p 0 9161500p 0 9162000p 0
+ 9180000p 0 9180500p 0 9181000p 0 9200000p 0 9200500p 0 9201000p 0 9201500p 0 9202000p 0 9220000p 0 9220500p 0 9221000p 0 9240000p 0
+ 9240500p 0 9241000p 0 9241500p 0 9242000p 0 9260000p 0 9260500p 0 9261000p 0 9280000p 0 9280500p 0 9281000p 0 9281500p 0 9282000p 0
+ 9300000p 0 9300500p 0 9301000p 0 9320000p 0 9320500p 0 9321000p 0 9321500p 0 9322000p 0 9340000p 0 9340500p 0 9341000p 0 9360000p 0
+ 9360500p 0 9361000p 0 9361500p 0 9362000p 0 9380000p 0 9380500p 0 9381000p 0 9400000p 0 9400500p 0 9401000p 0 9401500p 0 9402000p 0
+ 9420000p 0 9420500p 0 9421000p 0 9440000p 0 9440500p 0 9441000p 0 9441500p 0 9442000p 0 9460000p 0 9460500p 0 9461000p 0 9480000p 0
+ 9480500p 0 9481000p 0 9481500p 0 9482000p 0 9500000p 0 9500500p 0 9501000p 0 9520000p 0 9520500p 0 9521000p 0 9521500p 0 9522000p 0
+ 9540000p 0 9540500p 0 9541000p 0 9560000p 0 9560500p 0 9561000p 0 9561500p 0 9562000p 0 9580000p 0 9580500p 0 9581000p 0 9600000p 0
+ 9600500p 0 9601000p 0 9601500p 0 9602000p 0 9620000p 0 9620500p 0 9621000p 0 9640000p 0 9640500p 0 9641000p 0 9641500p 0 9642000p 0
+ 9660000p 0 9660500p 0 9661000p 0 9680000p 0 9680500p 0 9681000p 0 9681500p 0 9682000p 0 9700000p 0 9700500p 0 9701000p 0 9720000p 0
+ 9720500p 0 9721000p 0 9721500p 0 9722000p 0 9740000p 0 9740500p 0 9741000p 0 9760000p 0 9760500p 0 9761000p 0 9761500p 0 9762000p 0
+ 9780000p 0 9780500p 0 9781000p 0 9800000p 0 9800500p 0 9801000p 0 9801500p 0 9802000p 0 9820000p 0 9820500p 0 9821000p 0 9840000p 0
+ 9840500p 0 9841000p 0 9841500p 0 9842000p 0 9860000p 0 9860500p 0 9861000p 0 9880000p 0 9880500p 0 9881000p 0 9881500p 0 9882000p 0
+ 9900000p 0 9900500p 0 9901000p 0 9920000p 0 9920500p 0 9921000p 0 9921500p 0 9922000p 0 9940000p 0 9940500p 0 9941000p 0 9960000p 0
+ 9960500p 0 9961000p 0 9961500p 0 9962000p 0 9980000p 0 9980500p 0 9981000p 0 10000000p 0 10000500p 0 10001000p 0 10001500p 0 10002000p 0
+ 10020000p 0 10020500p 0 10021000p 0 10040000p 0 10040500p 0 10041000p 0 10041500p 0 10042000p 0 10060000p 0 10060500p 0 10061000p 0 10080000p 0
+ 10080500p 0 10081000p 0 10081500p 0 10082000p 0 10100000p 0 10100500p 0 10101000p 0 10120000p 0 10120500p 0 10121000p 0 10121500p 0 10122000p 0
+ 10140000p 0 10140500p 0 10141000p 0 10160000p 0 10160500p 0 10161000p 0 10161500p 0 10162000p 0 10180000p 0 10180500p 0 10181000p 0 10200000p 0
+ 10200500p 0 10201000p 0 10201500p 0 10202000p 0 10220000p 0 10220500p 0 10221000p 0 10240000p 0 10240500p 0 10241000p 0 10241500p 0 10242000p 0
+ 10260000p 0 10260500p 0 10261000p 0 10280000p 0 10280500p 0 10281000p 0 10281500p 0 10282000p 0 10300000p 0 10300500p 0 10301000p 0 10320000p 0
+ 10320500p 0 10321000p 0 10321500p 0 10322000p 0 10340000p 0 10340500p 0 10341000p 0 10360000p 0 10360500p 0 10361000p 0 10361500p 0 10362000p 0
+ 10380000p 0 10380500p 0 10381000p 0 10400000p 0 10400500p 0 10401000p 0 10401500p 0 10402000p 0 10420000p 0 10420500p 0 10421000p 0 10440000p 0
+ 10440500p 0 10441000p 0 10441500p 0 10442000p 0 10460000p 0 10460500p 0 10461000p 0 10480000p 0 10480500p 0 10481000p 0 10481500p 0 10482000p 0
+ 10500000p 0 10500500p 0 10501000p 0 10520000p 0 10520500p 0 10521000p 0 10521500p 0 10522000p 0 10540000p 0 10540500p 0 10541000p 0 10560000p 0
+ 10560500p 0 10561000p 0 10561500p 0 10562000p 0 10580000p 0 10580500p 0 10581000p 0 10600000p 0 10600500p 0 10601000p 0 10601500p 0 10602000p 0
+ 10620000p 0 10620500p 0 10621000p 0 10640000p 0 10640500p 0 10641000p 0 10641500p 0 10642000p 0 10660000p 0 10660500p 0 10661000p 0 10680000p 0
+ 10680500p 0 10681000p 0 10681500p 0 10682000p 0 10700000p 0 10700500p 0 10701000p 0 10720000p 0 10720500p 0 10721000p 0 10721500p 0 10722000p 0
+ 10740000p 0 10740500p 0 10741000p 0 10760000p 0 10760500p 0 10761000p 0 10761500p 0 10762000p 0 10780000p 0 10780500p 0 10781000p 0 10800000p 0
+ 10800500p 0 10801000p 0 10801500p 0 10802000p 0 10820000p 0 10820500p 0 10821000p 0 10840000p 0 10840500p 0 10841000p 0 10841500p 0 10842000p 0
+ 10860000p 0 10860500p 0 10861000p 0 10880000p 0 10880500p 0 10881000p 0 10881500p 0 10882000p 0 10900000p 0 10900500p 0 10901000p 0 10920000p 0
+ 10920500p 0 10921000p 0 10921500p 0 10922000p 0 10940000p 0 10940500p 0 10941000p 0 10960000p 0 10960500p 0 10961000p 0 10961500p 0 10962000p 0
+ 10980000p 0 10980500p 0 10981000p 0 11000000p 0 11000500p 0 11001000p 0 11001500p 0 11002000p 0 11020000p 0 11020500p 0 11021000p 0 11040000p 0
+ 11040500p 0 11041000p 0 11041500p 0 11042000p 0 11060000p 0 11060500p 0 11061000p 0 11080000p 0 11080500p 0 11081000p 0 11081500p 0 11082000p 0
+ 11100000p 0 11100500p 0 11101000p 0 11120000p 0 11120500p 0 11121000p 0 11121500p 0 11122000p 0 11140000p 0 11140500p 0 11141000p 0 11160000p 0
+ 11160500p 0 11161000p 0 11161500p 0 11162000p 0 11180000p 0 11180500p 0 11181000p 0 11200000p 0 11200500p 0 11201000p 0 11201500p 0 11202000p 0
+ 11220000p 0 11220500p 0 11221000p 0 11240000p 0 11240500p 0 11241000p 0 11241500p 0 11242000p 0 11260000p 0 11260500p 0 11261000p 0 11280000p 0
+ 11280500p 0 11281000p 0 11281500p 0 11282000p 0 11300000p 0 11300500p 0 11301000p 0 11320000p 0 11320500p 0 11321000p 0 11321500p 0 11322000p 0
+ 11340000p 0 11340500p 0 11341000p 0 11360000p 0 11360500p 0 11361000p 0 11361500p 0 11362000p 0 11380000p 0 11380500p 0 11381000p 0 11400000p 0
+ 11400500p 0 11401000p 0 11401500p 0 11402000p 0 11420000p 0 11420500p 0 11421000p 0 11440000p 0 11440500p 0 11441000p 0 11441500p 0 11442000p 0
+ 11460000p 0 11460500p 0 11461000p 0 11480000p 0 11480500p 0 11481000p 0 11481500p 0 11482000p 0 11500000p 0 11500500p 0 11501000p 0 11520000p 0
+ 11520500p 0 11521000p 0 11521500p 0 11522000p 0 11540000p 0 11540500p 0 11541000p 0 11560000p 0 11560500p 0 11561000p 0 11561500p 0 11562000p 0
+ 11580000p 0 11580500p 0 11581000p 0 11600000p 0 11600500p 0 11601000p 0 11601500p 0 11602000p 0 11620000p 0 11620500p 0 11621000p 0 11640000p 0
+ 11640500p 0 11641000p 0 11641500p 0 11642000p 0 11660000p 0 11660500p 0 11661000p 0 11680000p 0 11680500p 0 11681000p 0 11681500p 0 11682000p 0
+ 11700000p 0 11700500p 0 11701000p 0 11720000p 0 11720500p 0 11721000p 0 11721500p 0 11722000p 0 11740000p 0 11740500p 0 11741000p 0 11760000p 0
+ 11760500p 0 11761000p 0 11761500p 0 11762000p 0 11780000p 0 11780500p 0 11781000p 0 11800000p 0 11800500p 0 11801000p 0 11801500p 0 11802000p 0
+ 11820000p 0 11820500p 0 11821000p 0 11840000p 0 11840500p 0 11841000p 0 11841500p 0 11842000p 0 11860000p 0 11860500p 0 11861000p 0 11880000p 0
+ 11880500p 0 11881000p 0 11881500p 0 11882000p 0 11900000p 0 11900500p 0 11901000p 0 11920000p 0 11920500p 0 11921000p 0 11921500p 0 11922000p 0
+ 11940000p 0 11940500p 0 11941000p 0 11960000p 0 11960500p 0 11961000p 0 11961500p 0 11962000p 0 11980000p 0 11980500p 0 11981000p 0 12000000p 0
+ 12000500p 0 12001000p 0 12001500p 0 12002000p 0 12020000p 0 12020500p 0 12021000p 0)
redges edge_points 0 1k
