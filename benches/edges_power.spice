* Time points through the comparator's clock edges (benches/conversions.py edges)
vedges edge_points 0 pwl(0 0
+ 7200000p 0 7200500p 0 7201000p 0 7201500p 0 7202000p 0 7220000p 0 7220500p 0 7221000p 0 7240000p 0 7240500p 0 7241000p 0 7241500p 0
+ 7242000p 0 7260000p 0 7260500p 0 7261000p 0 7280000p 0 7280500p 0 7281000p 0 7281500p 0 7282000p 0 7300000p 0 7300500p 0 7301000p 0
+ 7320000p 0 7320500p 0 7321000p 0 7321500p 0 7322000p 0 7340000p 0 7340500p 0 7341000p 0 7360000p 0 7360500p 0 7361000p 0 7361500p 0
+ 7362000p 0 7380000p 0 7380500p 0 7381000p 0 7400000p 0 7400500p 0 7401000p 0 7401500p 0 7402000p 0 7420000p 0 7420500p 0 7421000p 0
+ 7440000p 0 7440500p 0 7441000p 0 7441500p 0 7442000p 0 7460000p 0 7460500p 0 7461000p 0 7480000p 0 7480500p 0 7481000p 0 7481500p 0
+ 7482000p 0 7500000p 0 7500500p 0 7501000p 0 7520000p 0 7520500p 0 7521000p 0 7521500p 0 7522000p 0 7540000p 0 7540500p 0 7541000p 0
+ 7560000p 0 7560500p 0 7561000p 0 7561500p 0 7562000p 0 7580000p 0 7580500p 0 7581000p 0 7600000p 0 7600500p 0 7601000p 0 7601500p 0
+ 7602000p 0 7620000p 0 7620500p 0 7621000p 0 7640000p 0 7640500p 0 7641000p 0 7641500p 0 7642000p 0 7660000p 0 7660500p 0 7661000p 0
+ 7680000p 0 7680500p 0 7681000p 0 7681500p 0 7682000p 0 7700000p 0 7700500p 0 7701000p 0 7720000p 0 7720500p 0 7721000p 0 7721500p 0
+ 7722000p 0 7740000p 0 7740500p 0 7741000p 0 7760000p 0 7760500p 0 7761000p 0 7761500p 0 7762000p 0 7780000p 0 7780500p 0 7781000p 0
+ 7800000p 0 7800500p 0 7801000p 0 7801500p 0 7802000p 0 7820000p 0 7820500p 0 7821000p 0 7840000p 0 7840500p 0 7841000p 0 7841500p 0
+ 7842000p 0 7860000p 0 7860500p 0 7861000p 0 7880000p 0 7880500p 0 7881000p 0 7881500p 0 7882000p 0 7900000p 0 7900500p 0 7901000p 0
+ 7920000p 0 7920500p 0 7921000p 0 7921500p 0 7922000p 0 7940000p 0 7940500p 0 7941000p 0 7960000p 0 7960500p 0 7961000p 0 7961500p 0
+ 7962000p 0 7980000p 0 7980500p 0 7981000p 0 8000000p 0 8000500p 0 8001000p 0 8001500p 0 8002000p 0 8020000p 0 8020500p 0 8021000p 0
+ 8040000p 0 8040500p 0 8041000p 0 8041500p 0 8042000p 0 8060000p 0 8060500p 0 8061000p 0 8080000p 0 8080500p 0 8081000p 0 8081500p 0
+ 8082000p 0 8100000p 0 8100500p 0 8101000p 0 8120000p 0 8120500p 0 8121000p 0 8121500p 0 8122000p 0 8140000p 0 8140500p 0 8141000p 0
+ 8160000p 0 8160500p 0 8161000p 0 8161500p 0 8162000p 0 8180000p 0 8180500p 0 8181000p 0 8200000p 0 8200500p 0 8201000p 0 8201500p 0
+ 8202000p 0 8220000p 0 8220500p 0 8221000p 0 8240000p 0 8240500p 0 8241000p 0 8241500p 0 8242000p 0 8260000p 0 8260500p 0 8261000p 0
+ 8280000p 0 8280500p 0 8281000p 0 8281500p 0 8282000p 0 8300000p 0 8300500p 0 8301000p 0 8320000p 0 8320500p 0 8321000p 0 8321500p 0
+ 8322000p 0 8340000p 0 8340500p 0 8341000p 0 8360000p 0 8360500p 0 8361000p 0 8361500p 0 8362000p 0 8380000p 0 8380500p 0 8381000p 0
+ 8400000p 0 8400500p 0 8401000p 0 8401500p 0 8402000p 0 8420000p 0 8420500p 0 8421000p 0 8440000p 0 8440500p 0 8441000p 0 8441500p 0
+ 8442000p 0 8460000p 0 8460500p 0 8461000p 0 8480000p 0 8480500p 0 8481000p 0 8481500p 0 8482000p 0 8500000p 0 8500500p 0 8501000p 0
+ 8520000p 0 8520500p 0 8521000p 0 8521500p 0 8522000p 0 8540000p 0 8540500p 0 8541000p 0 8560000p 0 8560500p 0 8561000p 0 8561500p 0
+ 8562000p 0 8580000p 0 8580500p 0 8581000p 0 8600000p 0 8600500p 0 8601000p 0 8601500p 0 8602000p 0 8620000p 0 8620500p 0 8621000p 0
+ 8640000p 0 8640500p 0 8641000p 0 8641500p 0 8642000p 0 8660000p 0 8660500p 0 8661000p 0 8680000p 0 8680500p 0 8681000p 0 8681500p 0
+ 8682000p 0 8700000p 0 8700500p 0 8701000p 0 8720000p 0 8720500p 0 8721000p 0 8721500p 0 8722000p 0 8740000p 0 8740500p 0 8741000p 0
+ 8760000p 0 8760500p 0 8761000p 0 8761500p 0 8762000p 0 8780000p 0 8780500p 0 8781000p 0 8800000p 0 8800500p 0 8801000p 0 8801500p 0
+ 8802000p 0 8820000p 0 8820500p 0 8821000p 0 8840000p 0 8840500p 0 8841000p 0 8841500p 0 8842000p 0 8860000p 0 8860500p 0 8861000p 0
+ 8880000p 0 8880500p 0 8881000p 0 8881500p 0 8882000p 0 8900000p 0 8900500p 0 8901000p 0 8920000p 0 8920500p 0 8921000p 0 8921500p 0
+ 8922000p 0 8940000p 0 8940500p 0 8941000p 0 8960000p 0 8960500p 0 8961000p 0 8961500p 0 8962000p 0 8980000p 0 8980500p 0 8981000p 0
+ 9000000p 0 9000500p 0 9001000p 0 9001500p 0 9002000p 0 9020000p 0 9020500p 0 9021000p 0 9040000p 0 9040500p 0 9041000p 0 9041500p 0
+ 9042000p 0 9060000p 0 9060500p 0 9061000p 0 9080000p 0 9080500p 0 9081000p 0 9081500p 0 9082000p 0 9100000p 0 9100500p 0 9101000p 0
+ 9120000p 0 9120500p 0 9121000p 0 9121500p 0 9122000p 0 9140000p 0 9140500p 0 9141000p 0 9160000p 0 9160500p 0 9161000p 0 9161500p 0
+ 9162000p 0 9180000p 0 9180500p 0 9181000p 0 9200000p 0 9200500p 0 9201000p 0 9201500p 0 9202000p 0 9220000p 0 9220500p 0 9221000p 0
+ 9240000p 0 9240500p 0 9241000p 0 9241500p 0 9242000p 0 9260000p 0 9260500p 0 9261000p 0 9280000p 0 9280500p 0 9281000p 0 9281500p 0
+ 9282000p 0 9300000p 0 9300500p 0 9301000p 0 9320000p 0 9320500p 0 9321000p 0 9321500p 0 9322000p 0 9340000p 0 9340500p 0 9341000p 0
+ 9360000p 0 9360500p 0 9361000p 0 9361500p 0 9362000p 0 9380000p 0 9380500p 0 9381000p 0 9400000p 0 9400500p 0 9401000p 0 9401500p 0
+ 9402000p 0 9420000p 0 9420500p 0 9421000p 0 9440000p 0 9440500p 0 9441000p 0 9441500p 0 9442000p 0 9460000p 0 9460500p 0 9461000p 0
+ 9480000p 0 9480500p 0 9481000p 0 9481500p 0 9482000p 0 9500000p 0 9500500p 0 9501000p 0 9520000p 0 9520500p 0 9521000p 0 9521500p 0
+ 9522000p 0 9540000p 0 9540500p 0 9541000p 0 9560000p 0 9560500p 0 9561000p 0 9561500p 0 9562000p 0 9580000p 0 9580500p 0 9581000p 0
+ 9600000p 0 9600500p 0 9601000p 0 9601500p 0 9602000p 0 9620000p 0 9620500p 0 9621000p 0 9640000p 0 9640500p 0 9641000p 0 9641500p 0
+ 9642000p 0 9660000p 0 9660500p 0 9661000p 0 9680000p 0 9680500p 0 9681000p 0 9681500p 0 9682000p 0 9700000p 0 9700500p 0 9701000p 0
+ 9720000p 0 9720500p 0 9721000p 0 9721500p 0 9722000p 0 9740000p 0 9740500p 0 9741000p 0 9760000p 0 9760500p 0 9761000p 0 9761500p 0
+ 9762000p 0 9780000p 0 9780500p 0 9781000p 0 9800000p 0 9800500p 0 9801000p 0 9801500p 0 9802000p 0 9820000p 0 9820500p 0 9821000p 0
+ 9840000p 0 9840500p 0 9841000p 0 9841500p 0 9842000p 0 9860000p 0 9860500p 0 9861000p 0 9880000p 0 9880500p 0 9881000p 0 9881500p 0
+ 9882000p 0 9900000p 0 9900500p 0 9901000p 0 9920000p 0 9920500p 0 9921000p 0 9921500p 0 9922000p 0 9940000p 0 9940500p 0 9941000p 0
+ 9960000p 0 9960500p 0 9961000p 0 9961500p 0 9962000p 0 9980000p 0 9980500p 0 9981000p 0 10000000p 0 10000500p 0 10001000p 0 10001500p 0
+ 10002000p 0 10020000p 0 10020500p 0 10021000p 0 10040000p 0 10040500p 0 10041000p 0 10041500p 0 10042000p 0 10060000p 0 10060500p 0 10061000p 0
+ 10080000p 0 10080500p 0 10081000p 0 10081500p 0 10082000p 0 10100000p 0 10100500p 0 10101000p 0 10120000p 0 10120500p 0 10121000p 0 10121500p 0
+ 10122000p 0 10140000p 0 10140500p 0 10141000p 0 10160000p 0 10160500p 0 10161000p 0 10161500p 0 10162000p 0 10180000p 0 10180500p 0 10181000p 0
+ 10200000p 0 10200500p 0 10201000p 0 10201500p 0 10202000p 0 10220000p 0 10220500p 0 10221000p 0 10240000p 0 10240500p 0 10241000p 0 10241500p 0
+ 10242000p 0 10260000p 0 10260500p 0 10261000p 0 10280000p 0 10280500p 0 10281000p 0 10281500p 0 10282000p 0 10300000p 0 10300500p 0 10301000p 0
+ 10320000p 0 10320500p 0 10321000p 0 10321500p 0 10322000p 0 10340000p 0 10340500p 0 10341000p 0 10360000p 0 10360500p 0 10361000p 0 10361500p 0
+ 10362000p 0 10380000p 0 10380500p 0 10381000p 0 10400000p 0 10400500p 0 10401000p 0 10401500p 0 10402000p 0 10420000p 0 10420500p 0 10421000p 0
+ 10440000p 0 10440500p 0 10441000p 0 10441500p 0 10442000p 0 10460000p 0 10460500p 0 10461000p 0 10480000p 0 10480500p 0 10481000p 0 10481500p 0
+ 10482000p 0 10500000p 0 10500500p 0 10501000p 0 10520000p 0 10520500p 0 10521000p 0 10521500p 0 10522000p 0 10540000p 0 10540500p 0 10541000p 0
+ 10560000p 0 10560500p 0 10561000p 0 10561500p 0 10562000p 0 10580000p 0 10580500p 0 10581000p 0 10600000p 0 10600500p 0 10601000p 0 10601500p 0
+ 10602000p 0 10620000p 0 10620500p 0 10621000p 0 10640000p 0 10640500p 0 10641000p 0 10641500p 0 10642000p 0 10660000p 0 10660500p 0 10661000p 0
+ 10680000p 0 10680500p 0 10681000p 0 10681500p 0 10682000p 0 10700000p 0 10700500p 0 10701000p 0 10720000p 0 10720500p 0 10721000p 0 10721500p 0
+ 10722000p 0 10740000p 0 10740500p 0 10741000p 0 10760000p 0 10760500p 0 10761000p 0 10761500p 0 10762000p 0 10780000p 0 10780500p 0 10781000p 0
+ 10800000p 0 10800500p 0 10801000p 0 10801500p 0 10802000p 0 10820000p 0 10820500p 0 10821000p 0 10840000p 0 10840500p 0 10841000p 0 10841500p 0
+ 10842000p 0 10860000p 0 10860500p 0 10861000p 0 10880000p 0 10880500p 0 10881000p 0 10881500p 0 10882000p 0 10900000p 0 10900500p 0 10901000p 0
+ 10920000p 0 10920500p 0 10921000p 0 10921500p 0 10922000p 0 10940000p 0 10940500p 0 10941000p 0 10960000p 0 10960500p 0 10961000p 0 10961500p 0
+ 10962000p 0 10980000p 0 10980500p 0 10981000p 0 11000000p 0 11000500p 0 11001000p 0 11001500p 0 11002000p 0 11020000p 0 11020500p 0 11021000p 0
+ 11040000p 0 11040500p 0 11041000p 0 11041500p 0 11042000p 0 11060000p 0 11060500p 0 11061000p 0 11080000p 0 11080500p 0 11081000p 0 11081500p 0
+ 11082000p 0 11100000p 0 11100500p 0 11101000p 0 11120000p 0 11120500p 0 11121000p 0 11121500p 0 11122000p 0 11140000p 0 11140500p 0 11141000p 0
+ 11160000p 0 11160500p 0 11161000p 0 11161500p 0 11162000p 0 11180000p 0 11180500p 0 11181000p 0 11200000p 0 11200500p 0 11201000p 0 11201500p 0
+ 11202000p 0 11220000p 0 11220500p 0 11221000p 0 11240000p 0 11240500p 0 11241000p 0 11241500p 0 11242000p 0 11260000p 0 11260500p 0 11261000p 0
+ 11280000p 0 11280500p 0 11281000p 0 11281500p 0 11282000p 0 11300000p 0 11300500p 0 11301000p 0 11320000p 0 11320500p 0 11321000p 0 11321500p 0
+ 11322000p 0 11340000p 0 11340500p 0 11341000p 0 11360000p 0 11360500p 0 11361000p 0 11361500p 0 11362000p 0 11380000p 0 11380500p 0 11381000p 0
+ 11400000p 0 11400500p 0 11401000p 0 11401500p 0 11402000p 0 11420000p 0 11420500p 0 11421000p 0 11440000p 0 11440500p 0 11441000p 0 11441500p 0
+ 11442000p 0 11460000p 0 11460500p 0 11461000p 0 11480000p 0 11480500p 0 11481000p 0 11481500p 0 11482000p 0 11500000p 0 11500500p 0 11501000p 0
+ 11520000p 0 11520500p 0 11521000p 0 11521500p 0 11522000p 0 11540000p 0 11540500p 0 11541000p 0 11560000p 0 11560500p 0 11561000p 0 11561500p 0
+ 11562000p 0 11580000p 0 11580500p 0 11581000p 0 11600000p 0 11600500p 0 11601000p 0 11601500p 0 11602000p 0 11620000p 0 11620500p 0 11621000p 0
+ 11640000p 0 11640500p 0 11641000p 0 11641500p 0 11642000p 0 11660000p 0 11660500p 0 11661000p 0 11680000p 0 11680500p 0 11681000p 0 11681500p 0
+ 11682000p 0 11700000p 0 11700500p 0 11701000p 0 11720000p 0 11720500p 0 11721000p 0 11721500p 0 11722000p 0 11740000p 0 11740500p 0 11741000p 0
+ 11760000p 0 11760500p 0 11761000p 0 11761500p 0 11762000p 0 11780000p 0 11780500p 0 11781000p 0 11800000p 0 11800500p 0 11801000p 0 11801500p 0
+ 11802000p 0 11820000p 0 11820500p 0 11821000p 0 11840000p 0 11840500p 0 11841000p 0 11841500p 0 11842000p 0 11860000p 0 11860500p 0 11861000p 0
+ 11880000p 0 11880500p 0 11881000p 0 11881500p 0 11882000p 0 11900000p 0 11900500p 0 11901000p 0 11920000p 0 11920500p 0 11921000p 0 11921500p 0
+ 11922000p 0 11940000p 0 11940500p 0 11941000p 0 11960000p 0 11960500p 0 11961000p 0 11961500p 0 11962000p 0 11980000p 0 11980500p 0 11981000p 0
+ 12000000p 0 12000500p 0 12001000p 0 12001500p 0 12002000p 0 12020000p 0 12020500p 0 12021000p 0 12040000p 0 12040500p 0 12041000p 0 12041500p 0
+ 12042000p 0 12060000p 0 12060500p 0 12061000p 0 12080000p 0 12080500p 0 12081000p 0 12081500p 0 12082000p 0 12100000p 0 12100500p 0 12101000p 0
+ 12120000p 0 12120500p 0 12121000p 0 12121500p 0 12122000p 0 12140000p 0 12140500p 0 12141000p 0 12160000p 0 12160500p 0 12161000p 0 12161500p 0
+ 12162000p 0 12180000p 0 12180500p 0 12181000p 0 12200000p 0 12200500p 0 12201000p 0 12201500p 0 12202000p 0 12220000p 0 12220500p 0 12221000p 0
+ 12240000p 0 12240500p 0 12241000p 0 12241500p 0 12242000p 0 12260000p 0 12260500p 0 12261000p 0 12280000p 0 12280500p 0 12281000p 0 12281500p 0
+ 12282000p 0 12300000p 0 12300500p 0 12301000p 0 12320000p 0 12320500p 0 12321000p 0 12321500p 0 12322000p 0 12340000p 0 12340500p 0 12341000p 0
+ 12360000p 0 12360500p 0 12361000p 0 12361500p 0 12362000p 0 12380000p 0 12380500p 0 12381000p 0 12400000p 0 12400500p 0 12401000p 0 12401500p 0
+ 12402000p 0 12420000p 0 12420500p 0 12421000p 0 12440000p 0 12440500p 0 12441000p 0 12441500p 0 12442000p 0 12460000p 0 12460500p 0 12461000p 0
+ 12480000p 0 12480500p 0 12481000p 0 12481500p 0 12482000p 0 12500000p 0 12500500p 0 12501000p 0 12520000p 0 12520500p 0 12521000p 0 12521500p 0
+ 12522000p 0 12540000p 0 12540500p 0 12541000p 0 12560000p 0 12560500p 0 12561000p 0 12561500p 0 12562000p 0 12580000p 0 12580500p 0 12581000p 0
+ 12600000p 0 12600500p 0 12601000p 0 12601500p 0 12602000p 0 12620000p 0 12620500p 0 12621000p 0 12640000p 0 12640500p 0 12641000p 0 12641500p 0
+ 12642000p 0 12660000p 0 12660500p 0 12661000p 0 12680000p 0 12680500p 0 12681000p 0 12681500p 0 12682000p 0 12700000p 0 12700500p 0 12701000p 0
+ 12720000p 0 12720500p 0 12721000p 0 12721500p 0 12722000p 0 12740000p 0 12740500p 0 12741000p 0 12760000p 0 12760500p 0 12761000p 0 12761500p 0
+ 12762000p 0 12780000p 0 12780500p 0 12781000p 0 12800000p 0 12800500p 0 12801000p 0 12801500p 0 12802000p 0 12820000p 0 12820500p 0 12821000p 0
+ 12840000p 0 12840500p 0 12841000p 0 12841500p 0 12842000p 0 12860000p 0 12860500p 0 12861000p 0 12880000p 0 12880500p 0 12881000p 0 12881500p 0
+ 12882000p 0 12900000p 0 12900500p 0 12901000p 0 12920000p 0 12920500p 0 12921000p 0 12921500p 0 12922000p 0 12940000p 0 12940500p 0 12941000p 0
+ 12960000p 0 12960500p 0 12961000p 0 12961500p 0 12962000p 0 12980000p 0 12980500p 0 12981000p 0 13000000p 0 13000500p 0 13001000p 0 13001500p 0
+ 13002000p 0 13020000p 0 13020500p 0 13021000p 0 13040000p 0 13040500p 0 13041000p 0 13041500p 0 13042000p 0 13060000p 0 13060500p 0 13061000p 0
+ 13080000p 0 13080500p 0 13081000p 0 13081500p 0 13082000p 0 13100000p 0 13100500p 0 13101000p 0 13120000p 0 13120500p 0 13121000p 0 13121500p 0
+ 13122000p 0 13140000p 0 13140500p 0 13141000p 0 13160000p 0 13160500p 0 13161000p 0 13161500p 0 13162000p 0 13180000p 0 13180500p 0 13181000p 0
+ 13200000p 0 13200500p 0 13201000p 0 13201500p 0 13202000p 0 13220000p 0 13220500p 0 13221000p 0 13240000p 0 13240500p 0 13241000p 0 13241500p 0
+ 13242000p 0 13260000p 0 13260500p 0 13261000p 0 13280000p 0 13280500p 0 13281000p 0 13281500p 0 13282000p 0 13300000p 0 13300500p 0 13301000p 0
+ 13320000p 0 13320500p 0 13321000p 0 13321500p 0 13322000p 0 13340000p 0 13340500p 0 13341000p 0 13360000p 0 13360500p 0 13361000p 0 13361500p 0
+ 13362000p 0 13380000p 0 13380500p 0 13381000p 0 13400000p 0 13400500p 0 13401000p 0 13401500p 0 13402000p 0 13420000p 0 13420500p 0 13421000p 0
+ 13440000p 0 13440500p 0 13441000p 0 13441500p 0 13442000p 0 13460000p 0 13460500p 0 13461000p 0 13480000p 0 13480500p 0 13481000p 0 13481500p 0
+ 13482000p 0 13500000p 0 13500500p 0 13501000p 0 13520000p 0 13520500p 0 13521000p 0 13521500p 0 13522000p 0 13540000p 0 13540500p 0 13541000p 0
+ 13560000p 0 13560500p 0 13561000p 0 13561500p 0 13562000p 0 13580000p 0 13580500p 0 13581000p 0 13600000p 0 13600500p 0 13601000p 0 13601500p 0
+ 13602000p 0 13620000p 0 13620500p 0 13621000p 0 13640000p 0 13640500p 0 13641000p 0 13641500p 0 13642000p 0 13660000p 0 13660500p 0 13661000p 0
+ 13680000p 0 13680500p 0 13681000p 0 13681500p 0 13682000p 0 13700000p 0 13700500p 0 13701000p 0 13720000p 0 13720500p 0 13721000p 0 13721500p 0
+ 13722000p 0 13740000p 0 13740500p 0 13741000p 0 13760000p 0 13760500p 0 13761000p 0 13761500p 0 13762000p 0 13780000p 0 13780500p 0 13781000p 0
+ 13800000p 0 13800500p 0 13801000p 0 13801500p 0 13802000p 0 13820000p 0 13820500p 0 13821000p 0 13840000p 0 13840500p 0 13841000p 0 13841500p 0
+ 13842000p 0 13860000p 0 13860500p 0 13861000p 0 13880000p 0 13880500p 0 13881000p 0 13881500p 0 13882000p 0 13900000p 0 13900500p 0 13901000p 0
+ 13920000p 0 13920500p 0 13921000p 0 13921500p 0 13922000p 0 13940000p 0 13940500p 0 13941000p 0 13960000p 0 13960500p 0 13961000p 0 13961500p 0
+ 13962000p 0 13980000p 0 13980500p 0 13981000p 0 14000000p 0 14000500p 0 14001000p 0 14001500p 0 14002000p 0 14020000p 0 14020500p 0 14021000p 0
+ 14040000p 0 14040500p 0 14041000p 0 14041500p 0 14042000p 0 14060000p 0 14060500p 0 14061000p 0 14080000p 0 14080500p 0 14081000p 0 14081500p 0
+ 14082000p 0 14100000p 0 14100500p 0 14101000p 0 14120000p 0 14120500p 0 14121000p 0 14121500p 0 14122000p 0 14140000p 0 14140500p 0 14141000p 0
+ 14160000p 0 14160500p 0 14161000p 0 14161500p 0 14162000p 0 14180000p 0 14180500p 0 14181000p 0 14200000p 0 14200500p 0 14201000p 0 14201500p 0
+ 14202000p 0 14220000p 0 14220500p 0 14221000p 0 14240000p 0 14240500p 0 14241000p 0 14241500p 0 14242000p 0 14260000p 0 14260500p 0 14261000p 0
+ 14280000p 0 14280500p 0 14281000p 0 14281500p 0 14282000p 0 14300000p 0 14300500p 0 14301000p 0 14320000p 0 14320500p 0 14321000p 0 14321500p 0
+ 14322000p 0 14340000p 0 14340500p 0 14341000p 0 14360000p 0 14360500p 0 14361000p 0 14361500p 0 14362000p 0 14380000p 0 14380500p 0 14381000p 0
+ 14400000p 0 14400500p 0 14401000p 0 14401500p 0 14402000p 0 14420000p 0 14420500p 0 14421000p 0 14440000p 0 14440500p 0 14441000p 0 14441500p 0
+ 14442000p 0 14460000p 0 14460500p 0 14461000p 0 14480000p 0 14480500p 0 14481000p 0 14481500p 0 14482000p 0 14500000p 0 14500500p 0 14501000p 0
+ 14520000p 0 14520500p 0 14521000p 0 14521500p 0 14522000p 0 14540000p 0 14540500p 0 14541000p 0 14560000p 0 14560500p 0 14561000p 0 14561500p 0
+ 14562000p 0 14580000p 0 14580500p 0 14581000p 0 14600000p 0 14600500p 0 14601000p 0 14601500p 0 14602000p 0 14620000p 0 14620500p 0 14621000p 0
+ 14640000p 0 14640500p 0 14641000p 0 14641500p 0 14642000p 0 14660000p 0 14660500p 0 14661000p 0 14680000p 0 14680500p 0 14681000p 0 14681500p 0
+ 14682000p 0 14700000p 0 14700500p 0 14701000p 0 14720000p 0 14720500p 0 14721000p 0 14721500p 0 14722000p 0 14740000p 0 14740500p 0 14741000p 0
+ 14760000p 0 14760500p 0 14761000p 0 14761500p 0 14762000p 0 14780000p 0 14780500p 0 14781000p 0 14800000p 0 14800500p 0 14801000p 0 14801500p 0
+ 14802000p 0 14820000p 0 14820500p 0 14821000p 0 14840000p 0 14840500p 0 14841000p 0 14841500p 0 14842000p 0 14860000p 0 14860500p 0 14861000p 0
+ 14880000p 0 14880500p 0 14881000p 0 14881500p 0 14882000p 0 14900000p 0 14900500p 0 14901000p 0 14920000p 0 14920500p 0 14921000p 0 14921500p 0
+ 14922000p 0 14940000p 0 14940500p 0 14941000p 0 14960000p 0 14960500p 0 14961000p 0 14961500p 0 14962000p 0 14980000p 0 14980500p 0 14981000p 0
+ 15000000p 0 15000500p 0 15001000p 0 15001500p 0 15002000p 0 15020000p 0 15020500p 0 15021000p 0 15040000p 0 15040500p 0 15041000p 0 15041500p 0
+ 15042000p 0 15060000p 0 15060500p 0 15061000p 0 15080000p 0 15080500p 0 15081000p 0 15081500p 0 15082000p 0 15100000p 0 15100500p 0 15101000p 0
+ 15120000p 0 15120500p 0 15121000p 0 15121500p 0 15122000p 0 15140000p 0 15140500p 0 15141000p 0 15160000p 0 15160500p 0 15161000p 0 15161500p 0
+ 15162000p 0 15180000p 0 15180500p 0 15181000p 0 15200000p 0 15200500p 0 15201000p 0 15201500p 0 15202000p 0 15220000p 0 15220500p 0 15221000p 0
+ 15240000p 0 15240500p 0 15241000p 0 15241500p 0 15242000p 0 15260000p 0 15260500p 0 15261000p 0 15280000p 0 15280500p 0 15281000p 0 15281500p 0
+ 15282000p 0 15300000p 0 15300500p 0 15301000p 0 15320000p 0 15320500p 0 15321000p 0 15321500p 0 15322000p 0 15340000p 0 15340500p 0 15341000p 0
+ 15360000p 0 15360500p 0 15361000p 0 15361500p 0 15362000p 0 15380000p 0 15380500p 0 15381000p 0 15400000p 0 15400500p 0 15401000p 0 15401500p 0
+ 15402000p 0 15420000p 0 15420500p 0 15421000p 0 15440000p 0 15440500p 0 15441000p 0 15441500p 0 15442000p 0 15460000p 0 15460500p 0 15461000p 0
+ 15480000p 0 15480500p 0 15481000p 0 15481500p 0 15482000p 0 15500000p 0 15500500p 0 15501000p 0 15520000p 0 15520500p 0 15521000p 0 15521500p 0
+ 15522000p 0 15540000p 0 15540500p 0 15541000p 0 15560000p 0 15560500p 0 15561000p 0 15561500p 0 15562000p 0 15580000p 0 15580500p 0 15581000p 0
+ 15600000p 0 15600500p 0 15601000p 0 15601500p 0 15602000p 0 15620000p 0 15620500p 0 15621000p 0 15640000p 0 15640500p 0 15641000p 0 15641500p 0
+ 15642000p 0 15660000p 0 15660500p 0 15661000p 0 15680000p 0 15680500p 0 15681000p 0 15681500p 0 15682000p 0 15700000p 0 15700500p 0 15701000p 0
+ 15720000p 0 15720500p 0 15721000p 0 15721500p 0 15722000p 0 15740000p 0 15740500p 0 15741000p 0 15760000p 0 15760500p 0 15761000p 0 15761500p 0
+ 15762000p 0 15780000p 0 15780500p 0 15781000p 0 15800000p 0 15800500p 0 15801000p 0 15801500p 0 15802000p 0 15820000p 0 15820500p 0 15821000p 0
+ 15840000p 0 15840500p 0 15841000p 0 15841500p 0 15842000p 0 15860000p 0 15860500p 0 15861000p 0 15880000p 0 15880500p 0 15881000p 0 15881500p 0
+ 15882000p 0 15900000p 0 15900500p 0 15901000p 0 15920000p 0 15920500p 0 15921000p 0 15921500p 0 15922000p 0 15940000p 0 15940500p 0 15941000p 0
+ 15960000p 0 15960500p 0 15961000p 0 15961500p 0 15962000p 0 15980000p 0 15980500p 0 15981000p 0 16000000p 0 16000500p 0 16001000p 0 16001500p 0
+ 16002000p 0 16020000p 0 16020500p 0 16021000p 0 16040000p 0 16040500p 0 16041000p 0 16041500p 0 16042000p 0 16060000p 0 16060500p 0 16061000p 0
+ 16080000p 0 16080500p 0 16081000p 0 16081500p 0 16082000p 0 16100000p 0 16100500p 0 16101000p 0 16120000p 0 16120500p 0 16121000p 0 16121500p 0
+ 16122000p 0 16140000p 0 16140500p 0 16141000p 0 16160000p 0 16160500p 0 16161000p 0 16161500p 0 16162000p 0 16180000p 0 16180500p 0 16181000p 0
+ 16200000p 0 16200500p 0 16201000p 0 16201500p 0 16202000p 0 16220000p 0 16220500p 0 16221000p 0 16240000p 0 16240500p 0 16241000p 0 16241500p 0
+ 16242000p 0 16260000p 0 16260500p 0 16261000p 0 16280000p 0 16280500p 0 16281000p 0 16281500p 0 16282000p 0 16300000p 0 16300500p 0 16301000p 0
+ 16320000p 0 16320500p 0 16321000p 0 16321500p 0 16322000p 0 16340000p 0 16340500p 0 16341000p 0 16360000p 0 16360500p 0 16361000p 0 16361500p 0
+ 16362000p 0 16380000p 0 16380500p 0 16381000p 0 16400000p 0 16400500p 0 16401000p 0 16401500p 0 16402000p 0 16420000p 0 16420500p 0 16421000p 0
+ 16440000p 0 16440500p 0 16441000p 0 16441500p 0 16442000p 0 16460000p 0 16460500p 0 16461000p 0 16480000p 0 16480500p 0 16481000p 0 16481500p 0
+ 16482000p 0 16500000p 0 16500500p 0 16501000p 0 16520000p 0 16520500p 0 16521000p 0 16521500p 0 16522000p 0 16540000p 0 16540500p 0 16541000p 0
+ 16560000p 0 16560500p 0 16561000p 0 16561500p 0 16562000p 0 16580000p 0 16580500p 0 16581000p 0 16600000p 0 16600500p 0 16601000p 0 16601500p 0
+ 16602000p 0 16620000p 0 16620500p 0 16621000p 0 16640000p 0 16640500p 0 16641000p 0 16641500p 0 16642000p 0 16660000p 0 16660500p 0 16661000p 0
+ 16680000p 0 16680500p 0 16681000p 0 16681500p 0 16682000p 0 16700000p 0 16700500p 0 16701000p 0 16720000p 0 16720500p 0 16721000p 0 16721500p 0
+ 16722000p 0 16740000p 0 16740500p 0 16741000p 0 16760000p 0 16760500p 0 16761000p 0 16761500p 0 16762000p 0 16780000p 0 16780500p 0 16781000p 0
+ 16800000p 0 16800500p 0 16801000p 0 16801500p 0 16802000p 0 16820000p 0 16820500p 0 16821000p 0 16840000p 0 16840500p 0 16841000p 0 16841500p 0
+ 16842000p 0 16860000p 0 16860500p 0 16861000p 0 16880000p 0 16880500p 0 16881000p 0 16881500p 0 16882000p 0 16900000p 0 16900500p 0 16901000p 0
+ 16920000p 0 16920500p 0 16921000p 0 16921500p 0 16922000p 0 16940000p 0 16940500p 0 16941000p 0 16960000p 0 16960500p 0 16961000p 0 16961500p 0
+ 16962000p 0 16980000p 0 16980500p 0 16981000p 0 17000000p 0 17000500p 0 17001000p 0 17001500p 0 17002000p 0 17020000p 0 17020500p 0 17021000p 0
+ 17040000p 0 17040500p 0 17041000p 0 17041500p 0 17042000p 0 17060000p 0 17060500p 0 17061000p 0 17080000p 0 17080500p 0 17081000p 0 17081500p 0
+ 17082000p 0 17100000p 0 17100500p 0 17101000p 0 17120000p 0 17120500p 0 17121000p 0 17121500p 0 17122000p 0 17140000p 0 17140500p 0 17141000p 0
+ 17160000p 0 17160500p 0 17161000p 0 17161500p 0 17162000p 0 17180000p 0 17180500p 0 17181000p 0 17200000p 0 17200500p 0 17201000p 0 17201500p 0
+ 17202000p 0 17220000p 0 17220500p 0 17221000p 0 17240000p 0 17240500p 0 17241000p 0 17241500p 0 17242000p 0 17260000p 0 17260500p 0 17261000p 0
+ 17280000p 0 17280500p 0 17281000p 0 17281500p 0 17282000p 0 17300000p 0 17300500p 0 17301000p 0 17320000p 0 17320500p 0 17321000p 0 17321500p 0
+ 17322000p 0 17340000p 0 17340500p 0 17341000p 0 17360000p 0 17360500p 0 17361000p 0 17361500p 0 17362000p 0 17380000p 0 17380500p 0 17381000p 0
+ 17400000p 0 17400500p 0 17401000p 0 17401500p 0 17402000p 0 17420000p 0 17420500p 0 17421000p 0 17440000p 0 17440500p 0 17441000p 0 17441500p 0
+ 17442000p 0 17460000p 0 17460500p 0 17461000p 0 17480000p 0 17480500p 0 17481000p 0 17481500p 0 17482000p 0 17500000p 0 17500500p 0 17501000p 0
+ 17520000p 0 17520500p 0 17521000p 0 17521500p 0 17522000p 0 17540000p 0 17540500p 0 17541000p 0)
redges edge_points 0 1k
