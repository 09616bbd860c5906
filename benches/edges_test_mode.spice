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
+ 10482000p 0 10500000p 0 10500500p 0 10501000p 0 17440000p 0 17440500p 0 17441000p 0 17441500p 0 17442000p 0 17460000p 0 17460500p 0 17461000p 0
+ 17480000p 0 17480500p 0 17481000p 0 17481500p 0 17482000p 0 17500000p 0 17500500p 0 17501000p 0 17520000p 0 17520500p 0 17521000p 0 17521500p 0
+ 17522000p 0 17540000p 0 17540500p 0 17541000p 0 17560000p 0 17560500p 0 17561000p 0 17561500p 0 17562000p 0 17580000p 0 17580500p 0 17581000p 0
+ 17600000p 0 17600500p 0 17601000p 0 17601500p 0 17602000p 0 17620000p 0 17620500p 0 17621000p 0 17640000p 0 17640500p 0 17641000p 0 17641500p 0
+ 17642000p 0 17660000p 0 17660500p 0 17661000p 0 17680000p 0 17680500p 0 17681000p 0 17681500p 0 17682000p 0 17700000p 0 17700500p 0 17701000p 0
+ 17720000p 0 17720500p 0 17721000p 0 17721500p 0 17722000p 0 17740000p 0 17740500p 0 17741000p 0 17760000p 0 17760500p 0 17761000p 0 17761500p 0
+ 17762000p 0 17780000p 0 17780500p 0 17781000p 0 17800000p 0 17800500p 0 17801000p 0 17801500p 0 17802000p 0 17820000p 0 17820500p 0 17821000p 0
+ 17840000p 0 17840500p 0 17841000p 0 17841500p 0 17842000p 0 17860000p 0 17860500p 0 17861000p 0 17880000p 0 17880500p 0 17881000p 0 17881500p 0
+ 17882000p 0 17900000p 0 17900500p 0 17901000p 0 17920000p 0 17920500p 0 17921000p 0 17921500p 0 17922000p 0 17940000p 0 17940500p 0 17941000p 0
+ 17960000p 0 17960500p 0 17961000p 0 17961500p 0 17962000p 0 17980000p 0 17980500p 0 17981000p 0 18000000p 0 18000500p 0 18001000p 0 18001500p 0
+ 18002000p 0 18020000p 0 18020500p 0 18021000p 0 18040000p 0 18040500p 0 18041000p 0 18041500p 0 18042000p 0 18060000p 0 18060500p 0 18061000p 0
+ 18080000p 0 18080500p 0 18081000p 0 18081500p 0 18082000p 0 18100000p 0 18100500p 0 18101000p 0 18120000p 0 18120500p 0 18121000p 0 18121500p 0
+ 18122000p 0 18140000p 0 18140500p 0 18141000p 0 18160000p 0 18160500p 0 18161000p 0 18161500p 0 18162000p 0 18180000p 0 18180500p 0 18181000p 0
+ 18200000p 0 18200500p 0 18201000p 0 18201500p 0 18202000p 0 18220000p 0 18220500p 0 18221000p 0 18240000p 0 18240500p 0 18241000p 0 18241500p 0
+ 18242000p 0 18260000p 0 18260500p 0 18261000p 0 18280000p 0 18280500p 0 18281000p 0 18281500p 0 18282000p 0 18300000p 0 18300500p 0 18301000p 0
+ 18320000p 0 18320500p 0 18321000p 0 18321500p 0 18322000p 0 18340000p 0 18340500p 0 18341000p 0 18360000p 0 18360500p 0 18361000p 0 18361500p 0
+ 18362000p 0 18380000p 0 18380500p 0 18381000p 0 18400000p 0 18400500p 0 18401000p 0 18401500p 0 18402000p 0 18420000p 0 18420500p 0 18421000p 0
+ 18440000p 0 18440500p 0 18441000p 0 18441500p 0 18442000p 0 18460000p 0 18460500p 0 18461000p 0 18480000p 0 18480500p 0 18481000p 0 18481500p 0
+ 18482000p 0 18500000p 0 18500500p 0 18501000p 0 18520000p 0 18520500p 0 18521000p 0 18521500p 0 18522000p 0 18540000p 0 18540500p 0 18541000p 0
+ 18560000p 0 18560500p 0 18561000p 0 18561500p 0 18562000p 0 18580000p 0 18580500p 0 18581000p 0 18600000p 0 18600500p 0 18601000p 0 18601500p 0
+ 18602000p 0 18620000p 0 18620500p 0 18621000p 0 18640000p 0 18640500p 0 18641000p 0 18641500p 0 18642000p 0 18660000p 0 18660500p 0 18661000p 0
+ 18680000p 0 18680500p 0 18681000p 0 18681500p 0 18682000p 0 18700000p 0 18700500p 0 18701000p 0 18720000p 0 18720500p 0 18721000p 0 18721500p 0
+ 18722000p 0 18740000p 0 18740500p 0 18741000p 0 18760000p 0 18760500p 0 18761000p 0 18761500p 0 18762000p 0 18780000p 0 18780500p 0 18781000p 0
+ 18800000p 0 18800500p 0 18801000p 0 18801500p 0 18802000p 0 18820000p 0 18820500p 0 18821000p 0 18840000p 0 18840500p 0 18841000p 0 18841500p 0
+ 18842000p 0 18860000p 0 18860500p 0 18861000p 0 18880000p 0 18880500p 0 18881000p 0 18881500p 0 18882000p 0 18900000p 0 18900500p 0 18901000p 0
+ 18920000p 0 18920500p 0 18921000p 0 18921500p 0 18922000p 0 18940000p 0 18940500p 0 18941000p 0 18960000p 0 18960500p 0 18961000p 0 18961500p 0
+ 18962000p 0 18980000p 0 18980500p 0 18981000p 0 19000000p 0 19000500p 0 19001000p 0 19001500p 0 19002000p 0 19020000p 0 19020500p 0 19021000p 0
+ 19040000p 0 19040500p 0 19041000p 0 19041500p 0 19042000p 0 19060000p 0 19060500p 0 19061000p 0 19080000p 0 19080500p 0 19081000p 0 19081500p 0
+ 19082000p 0 19100000p 0 19100500p 0 19101000p 0 19120000p 0 19120500p 0 19121000p 0 19121500p 0 19122000p 0 19140000p 0 19140500p 0 19141000p 0
+ 19160000p 0 19160500p 0 19161000p 0 19161500p 0 19162000p 0 19180000p 0 19180500p 0 19181000p 0 19200000p 0 19200500p 0 19201000p 0 19201500p 0
+ 19202000p 0 19220000p 0 19220500p 0 19221000p 0 19240000p 0 19240500p 0 19241000p 0 19241500p 0 19242000p 0 19260000p 0 19260500p 0 19261000p 0
+ 19280000p 0 19280500p 0 19281000p 0 19281500p 0 19282000p 0 19300000p 0 19300500p 0 19301000p 0 19320000p 0 19320500p 0 19321000p 0 19321500p 0
+ 19322000p 0 19340000p 0 19340500p 0 19341000p 0 19360000p 0 19360500p 0 19361000p 0 19361500p 0 19362000p 0 19380000p 0 19380500p 0 19381000p 0
+ 19400000p 0 19400500p 0 19401000p 0 19401500p 0 19402000p 0 19420000p 0 19420500p 0 19421000p 0 19440000p 0 19440500p 0 19441000p 0 19441500p 0
+ 19442000p 0 19460000p 0 19460500p 0 19461000p 0 19480000p 0 19480500p 0 19481000p 0 19481500p 0 19482000p 0 19500000p 0 19500500p 0 19501000p 0
+ 19520000p 0 19520500p 0 19521000p 0 19521500p 0 19522000p 0 19540000p 0 19540500p 0 19541000p 0 19560000p 0 19560500p 0 19561000p 0 19561500p 0
+ 19562000p 0 19580000p 0 19580500p 0 19581000p 0 19600000p 0 19600500p 0 19601000p 0 19601500p 0 19602000p 0 19620000p 0 19620500p 0 19621000p 0
+ 19640000p 0 19640500p 0 19641000p 0 19641500p 0 19642000p 0 19660000p 0 19660500p 0 19661000p 0 19680000p 0 19680500p 0 19681000p 0 19681500p 0
+ 19682000p 0 19700000p 0 19700500p 0 19701000p 0 19720000p 0 19720500p 0 19721000p 0 19721500p 0 19722000p 0 19740000p 0 19740500p 0 19741000p 0
+ 19760000p 0 19760500p 0 19761000p 0 19761500p 0 19762000p 0 19780000p 0 19780500p 0 19781000p 0 19800000p 0 19800500p 0 19801000p 0 19801500p 0
+ 19802000p 0 19820000p 0 19820500p 0 19821000p 0 19840000p 0 19840500p 0 19841000p 0 19841500p 0 19842000p 0 19860000p 0 19860500p 0 19861000p 0
+ 19880000p 0 19880500p 0 19881000p 0 19881500p 0 19882000p 0 19900000p 0 19900500p 0 19901000p 0 19920000p 0 19920500p 0 19921000p 0 19921500p 0
+ 19922000p 0 19940000p 0 19940500p 0 19941000p 0 19960000p 0 19960500p 0 19961000p 0 19961500p 0 19962000p 0 19980000p 0 19980500p 0 19981000p 0
+ 20000000p 0 20000500p 0 20001000p 0 20001500p 0 20002000p 0 20020000p 0 20020500p 0 20021000p 0 20040000p 0 20040500p 0 20041000p 0 20041500p 0
+ 20042000p 0 20060000p 0 20060500p 0 20061000p 0 20080000p 0 20080500p 0 20081000p 0 20081500p 0 20082000p 0 20100000p 0 20100500p 0 20101000p 0
+ 20120000p 0 20120500p 0 20121000p 0 20121500p 0 20122000p 0 20140000p 0 20140500p 0 20141000p 0 20160000p 0 20160500p 0 20161000p 0 20161500p 0
+ 20162000p 0 20180000p 0 20180500p 0 20181000p 0 20200000p 0 20200500p 0 20201000p 0 20201500p 0 20202000p 0 20220000p 0 20220500p 0 20221000p 0
+ 20240000p 0 20240500p 0 20241000p 0 20241500p 0 20242000p 0 20260000p 0 20260500p 0 20261000p 0 20280000p 0 20280500p 0 20281000p 0 20281500p 0
+ 20282000p 0 20300000p 0 20300500p 0 20301000p 0 20320000p 0 20320500p 0 20321000p 0 20321500p 0 20322000p 0 20340000p 0 20340500p 0 20341000p 0
+ 20360000p 0 20360500p 0 20361000p 0 20361500p 0 20362000p 0 20380000p 0 20380500p 0 20381000p 0 20400000p 0 20400500p 0 20401000p 0 20401500p 0
+ 20402000p 0 20420000p 0 20420500p 0 20421000p 0 20440000p 0 20440500p 0 20441000p 0 20441500p 0 20442000p 0 20460000p 0 20460500p 0 20461000p 0
+ 20480000p 0 20480500p 0 20481000p 0 20481500p 0 20482000p 0 20500000p 0 20500500p 0 20501000p 0 20520000p 0 20520500p 0 20521000p 0 20521500p 0
+ 20522000p 0 20540000p 0 20540500p 0 20541000p 0 20560000p 0 20560500p 0 20561000p 0 20561500p 0 20562000p 0 20580000p 0 20580500p 0 20581000p 0
+ 20600000p 0 20600500p 0 20601000p 0 20601500p 0 20602000p 0 20620000p 0 20620500p 0 20621000p 0 20640000p 0 20640500p 0 20641000p 0 20641500p 0
+ 20642000p 0 20660000p 0 20660500p 0 20661000p 0 20680000p 0 20680500p 0 20681000p 0 20681500p 0 20682000p 0 20700000p 0 20700500p 0 20701000p 0
+ 20720000p 0 20720500p 0 20721000p 0 20721500p 0 20722000p 0 20740000p 0 20740500p 0 20741000p 0 20760000p 0 20760500p 0 20761000p 0 20761500p 0
+ 20762000p 0 20780000p 0 20780500p 0 20781000p 0 20800000p 0 20800500p 0 20801000p 0 20801500p 0 20802000p 0 20820000p 0 20820500p 0 20821000p 0
+ 20840000p 0 20840500p 0 20841000p 0 20841500p 0 20842000p 0 20860000p 0 20860500p 0 20861000p 0 20880000p 0 20880500p 0 20881000p 0 20881500p 0
+ 20882000p 0 20900000p 0 20900500p 0 20901000p 0 20920000p 0 20920500p 0 20921000p 0 20921500p 0 20922000p 0 20940000p 0 20940500p 0 20941000p 0
+ 20960000p 0 20960500p 0 20961000p 0 20961500p 0 20962000p 0 20980000p 0 20980500p 0 20981000p 0 21000000p 0 21000500p 0 21001000p 0 21001500p 0
+ 21002000p 0 21020000p 0 21020500p 0 21021000p 0 21040000p 0 21040500p 0 21041000p 0 21041500p 0 21042000p 0 21060000p 0 21060500p 0 21061000p 0
+ 21080000p 0 21080500p 0 21081000p 0 21081500p 0 21082000p 0 21100000p 0 21100500p 0 21101000p 0 21120000p 0 21120500p 0 21121000p 0 21121500p 0
+ 21122000p 0 21140000p 0 21140500p 0 21141000p 0 21160000p 0 21160500p 0 21161000p 0 21161500p 0 21162000p 0 21180000p 0 21180500p 0 21181000p 0
+ 21200000p 0 21200500p 0 21201000p 0 21201500p 0 21202000p 0 21220000p 0 21220500p 0 21221000p 0 21240000p 0 21240500p 0 21241000p 0 21241500p 0
+ 21242000p 0 21260000p 0 21260500p 0 21261000p 0 21280000p 0 21280500p 0 21281000p 0 21281500p 0 21282000p 0 21300000p 0 21300500p 0 21301000p 0
+ 21320000p 0 21320500p 0 21321000p 0 21321500p 0 21322000p 0 21340000p 0 21340500p 0 21341000p 0 21360000p 0 21360500p 0 21361000p 0 21361500p 0
+ 21362000p 0 21380000p 0 21380500p 0 21381000p 0 21400000p 0 21400500p 0 21401000p 0 21401500p 0 21402000p 0 21420000p 0 21420500p 0 21421000p 0
+ 21440000p 0 21440500p 0 21441000p 0 21441500p 0 21442000p 0 21460000p 0 21460500p 0 21461000p 0 21480000p 0 21480500p 0 21481000p 0 21481500p 0
+ 21482000p 0 21500000p 0 21500500p 0 21501000p 0 21520000p 0 21520500p 0 21521000p 0 21521500p 0 21522000p 0 21540000p 0 21540500p 0 21541000p 0
+ 21560000p 0 21560500p 0 21561000p 0 21561500p 0 21562000p 0 21580000p 0 21580500p 0 21581000p 0 21600000p 0 21600500p 0 21601000p 0 21601500p 0
+ 21602000p 0 21620000p 0 21620500p 0 21621000p 0 21640000p 0 21640500p 0 21641000p 0 21641500p 0 21642000p 0 21660000p 0 21660500p 0 21661000p 0
+ 21680000p 0 21680500p 0 21681000p 0 21681500p 0 21682000p 0 21700000p 0 21700500p 0 21701000p 0 21720000p 0 21720500p 0 21721000p 0 21721500p 0
+ 21722000p 0 21740000p 0 21740500p 0 21741000p 0 21760000p 0 21760500p 0 21761000p 0 21761500p 0 21762000p 0 21780000p 0 21780500p 0 21781000p 0
+ 21800000p 0 21800500p 0 21801000p 0 21801500p 0 21802000p 0 21820000p 0 21820500p 0 21821000p 0 21840000p 0 21840500p 0 21841000p 0 21841500p 0
+ 21842000p 0 21860000p 0 21860500p 0 21861000p 0 21880000p 0 21880500p 0 21881000p 0 21881500p 0 21882000p 0 21900000p 0 21900500p 0 21901000p 0
+ 21920000p 0 21920500p 0 21921000p 0 21921500p 0 21922000p 0 21940000p 0 21940500p 0 21941000p 0 21960000p 0 21960500p 0 21961000p 0 21961500p 0
+ 21962000p 0 21980000p 0 21980500p 0 21981000p 0 22000000p 0 22000500p 0 22001000p 0 22001500p 0 22002000p 0 22020000p 0 22020500p 0 22021000p 0
+ 22040000p 0 22040500p 0 22041000p 0 22041500p 0 22042000p 0 22060000p 0 22060500p 0 22061000p 0 22080000p 0 22080500p 0 22081000p 0 22081500p 0
+ 22082000p 0 22100000p 0 22100500p 0 22101000p 0 22120000p 0 22120500p 0 22121000p 0 22121500p 0 22122000p 0 22140000p 0 22140500p 0 22141000p 0
+ 22160000p 0 22160500p 0 22161000p 0 22161500p 0 22162000p 0 22180000p 0 22180500p 0 22181000p 0 22200000p 0 22200500p 0 22201000p 0 22201500p 0
+ 22202000p 0 22220000p 0 22220500p 0 22221000p 0 22240000p 0 22240500p 0 22241000p 0 22241500p 0 22242000p 0 22260000p 0 22260500p 0 22261000p 0
+ 22280000p 0 22280500p 0 22281000p 0 22281500p 0 22282000p 0 22300000p 0 22300500p 0 22301000p 0 22320000p 0 22320500p 0 22321000p 0 22321500p 0
+ 22322000p 0 22340000p 0 22340500p 0 22341000p 0 22360000p 0 22360500p 0 22361000p 0 22361500p 0 22362000p 0 22380000p 0 22380500p 0 22381000p 0
+ 22400000p 0 22400500p 0 22401000p 0 22401500p 0 22402000p 0 22420000p 0 22420500p 0 22421000p 0 22440000p 0 22440500p 0 22441000p 0 22441500p 0
+ 22442000p 0 22460000p 0 22460500p 0 22461000p 0 22480000p 0 22480500p 0 22481000p 0 22481500p 0 22482000p 0 22500000p 0 22500500p 0 22501000p 0
+ 22520000p 0 22520500p 0 22521000p 0 22521500p 0 22522000p 0 22540000p 0 22540500p 0 22541000p 0 22560000p 0 22560500p 0 22561000p 0 22561500p 0
+ 22562000p 0 22580000p 0 22580500p 0 22581000p 0 22600000p 0 22600500p 0 22601000p 0 22601500p 0 22602000p 0 22620000p 0 22620500p 0 22621000p 0
+ 22640000p 0 22640500p 0 22641000p 0 22641500p 0 22642000p 0 22660000p 0 22660500p 0 22661000p 0 22680000p 0 22680500p 0 22681000p 0 22681500p 0
+ 22682000p 0 22700000p 0 22700500p 0 22701000p 0 22720000p 0 22720500p 0 22721000p 0 22721500p 0 22722000p 0 22740000p 0 22740500p 0 22741000p 0
+ 22760000p 0 22760500p 0 22761000p 0 22761500p 0 22762000p 0 22780000p 0 22780500p 0 22781000p 0 22800000p 0 22800500p 0 22801000p 0 22801500p 0
+ 22802000p 0 22820000p 0 22820500p 0 22821000p 0 22840000p 0 22840500p 0 22841000p 0 22841500p 0 22842000p 0 22860000p 0 22860500p 0 22861000p 0
+ 22880000p 0 22880500p 0 22881000p 0 22881500p 0 22882000p 0 22900000p 0 22900500p 0 22901000p 0 22920000p 0 22920500p 0 22921000p 0 22921500p 0
+ 22922000p 0 22940000p 0 22940500p 0 22941000p 0 22960000p 0 22960500p 0 22961000p 0 22961500p 0 22962000p 0 22980000p 0 22980500p 0 22981000p 0
+ 23000000p 0 23000500p 0 23001000p 0 23001500p 0 23002000p 0 23020000p 0 23020500p 0 23021000p 0 23040000p 0 23040500p 0 23041000p 0 23041500p 0
+ 23042000p 0 23060000p 0 23060500p 0 23061000p 0 23080000p 0 23080500p 0 23081000p 0 23081500p 0 23082000p 0 23100000p 0 23100500p 0 23101000p 0
+ 23120000p 0 23120500p 0 23121000p 0 23121500p 0 23122000p 0 23140000p 0 23140500p 0 23141000p 0 23160000p 0 23160500p 0 23161000p 0 23161500p 0
+ 23162000p 0 23180000p 0 23180500p 0 23181000p 0 23200000p 0 23200500p 0 23201000p 0 23201500p 0 23202000p 0 23220000p 0 23220500p 0 23221000p 0
+ 23240000p 0 23240500p 0 23241000p 0 23241500p 0 23242000p 0 23260000p 0 23260500p 0 23261000p 0 23280000p 0 23280500p 0 23281000p 0 23281500p 0
+ 23282000p 0 23300000p 0 23300500p 0 23301000p 0 23320000p 0 23320500p 0 23321000p 0 23321500p 0 23322000p 0 23340000p 0 23340500p 0 23341000p 0
+ 23360000p 0 23360500p 0 23361000p 0 23361500p 0 23362000p 0 23380000p 0 23380500p 0 23381000p 0 23400000p 0 23400500p 0 23401000p 0 23401500p 0
+ 23402000p 0 23420000p 0 23420500p 0 23421000p 0 23440000p 0 23440500p 0 23441000p 0 23441500p 0 23442000p 0 23460000p 0 23460500p 0 23461000p 0
+ 23480000p 0 23480500p 0 23481000p 0 23481500p 0 23482000p 0 23500000p 0 23500500p 0 23501000p 0 23520000p 0 23520500p 0 23521000p 0 23521500p 0
+ 23522000p 0 23540000p 0 23540500p 0 23541000p 0 23560000p 0 23560500p 0 23561000p 0 23561500p 0 23562000p 0 23580000p 0 23580500p 0 23581000p 0
+ 23600000p 0 23600500p 0 23601000p 0 23601500p 0 23602000p 0 23620000p 0 23620500p 0 23621000p 0 23640000p 0 23640500p 0 23641000p 0 23641500p 0
+ 23642000p 0 23660000p 0 23660500p 0 23661000p 0 23680000p 0 23680500p 0 23681000p 0 23681500p 0 23682000p 0 23700000p 0 23700500p 0 23701000p 0
+ 23720000p 0 23720500p 0 23721000p 0 23721500p 0 23722000p 0 23740000p 0 23740500p 0 23741000p 0 23760000p 0 23760500p 0 23761000p 0 23761500p 0
+ 23762000p 0 23780000p 0 23780500p 0 23781000p 0 23800000p 0 23800500p 0 23801000p 0 23801500p 0 23802000p 0 23820000p 0 23820500p 0 23821000p 0
+ 23840000p 0 23840500p 0 23841000p 0 23841500p 0 23842000p 0 23860000p 0 23860500p 0 23861000p 0 23880000p 0 23880500p 0 23881000p 0 23881500p 0
+ 23882000p 0 23900000p 0 23900500p 0 23901000p 0 23920000p 0 23920500p 0 23921000p 0 23921500p 0 23922000p 0 23940000p 0 23940500p 0 23941000p 0
+ 23960000p 0 23960500p 0 23961000p 0 23961500p 0 23962000p 0 23980000p 0 23980500p 0 23981000p 0 24000000p 0 24000500p 0 24001000p 0 24001500p 0
+ 24002000p 0 24020000p 0 24020500p 0 24021000p 0 24040000p 0 24040500p 0 24041000p 0 24041500p 0 24042000p 0 24060000p 0 24060500p 0 24061000p 0
+ 24080000p 0 24080500p 0 24081000p 0 24081500p 0 24082000p 0 24100000p 0 24100500p 0 24101000p 0 24120000p 0 24120500p 0 24121000p 0 24121500p 0
+ 24122000p 0 24140000p 0 24140500p 0 24141000p 0 24160000p 0 24160500p 0 24161000p 0 24161500p 0 24162000p 0 24180000p 0 24180500p 0 24181000p 0
+ 24200000p 0 24200500p 0 24201000p 0 24201500p 0 24202000p 0 24220000p 0 24220500p 0 24221000p 0 24240000p 0 24240500p 0 24241000p 0 24241500p 0
+ 24242000p 0 24260000p 0 24260500p 0 24261000p 0 24280000p 0 24280500p 0 24281000p 0 24281500p 0 24282000p 0 24300000p 0 24300500p 0 24301000p 0
+ 24320000p 0 24320500p 0 24321000p 0 24321500p 0 24322000p 0 24340000p 0 24340500p 0 24341000p 0 24360000p 0 24360500p 0 24361000p 0 24361500p 0
+ 24362000p 0 24380000p 0 24380500p 0 24381000p 0 24400000p 0 24400500p 0 24401000p 0 24401500p 0 24402000p 0 24420000p 0 24420500p 0 24421000p 0
+ 24440000p 0 24440500p 0 24441000p 0 24441500p 0 24442000p 0 24460000p 0 24460500p 0 24461000p 0 24480000p 0 24480500p 0 24481000p 0 24481500p 0
+ 24482000p 0 24500000p 0 24500500p 0 24501000p 0 24520000p 0 24520500p 0 24521000p 0 24521500p 0 24522000p 0 24540000p 0 24540500p 0 24541000p 0
+ 24560000p 0 24560500p 0 24561000p 0 24561500p 0 24562000p 0 24580000p 0 24580500p 0 24581000p 0 24600000p 0 24600500p 0 24601000p 0 24601500p 0
+ 24602000p 0 24620000p 0 24620500p 0 24621000p 0 24640000p 0 24640500p 0 24641000p 0 24641500p 0 24642000p 0 24660000p 0 24660500p 0 24661000p 0
+ 24680000p 0 24680500p 0 24681000p 0 24681500p 0 24682000p 0 24700000p 0 24700500p 0 24701000p 0 24720000p 0 24720500p 0 24721000p 0 24721500p 0
+ 24722000p 0 24740000p 0 24740500p 0 24741000p 0 24760000p 0 24760500p 0 24761000p 0 24761500p 0 24762000p 0 24780000p 0 24780500p 0 24781000p 0
+ 24800000p 0 24800500p 0 24801000p 0 24801500p 0 24802000p 0 24820000p 0 24820500p 0 24821000p 0 24840000p 0 24840500p 0 24841000p 0 24841500p 0
+ 24842000p 0 24860000p 0 24860500p 0 24861000p 0 24880000p 0 24880500p 0 24881000p 0 24881500p 0 24882000p 0 24900000p 0 24900500p 0 24901000p 0
+ 24920000p 0 24920500p 0 24921000p 0 24921500p 0 24922000p 0 24940000p 0 24940500p 0 24941000p 0 24960000p 0 24960500p 0 24961000p 0 24961500p 0
+ 24962000p 0 24980000p 0 24980500p 0 24981000p 0 25000000p 0 25000500p 0 25001000p 0 25001500p 0 25002000p 0 25020000p 0 25020500p 0 25021000p 0
+ 25040000p 0 25040500p 0 25041000p 0 25041500p 0 25042000p 0 25060000p 0 25060500p 0 25061000p 0 25080000p 0 25080500p 0 25081000p 0 25081500p 0
+ 25082000p 0 25100000p 0 25100500p 0 25101000p 0 25120000p 0 25120500p 0 25121000p 0 25121500p 0 25122000p 0 25140000p 0 25140500p 0 25141000p 0
+ 25160000p 0 25160500p 0 25161000p 0 25161500p 0 25162000p 0 25180000p 0 25180500p 0 25181000p 0 25200000p 0 25200500p 0 25201000p 0 25201500p 0
+ 25202000p 0 25220000p 0 25220500p 0 25221000p 0 25240000p 0 25240500p 0 25241000p 0 25241500p 0 25242000p 0 25260000p 0 25260500p 0 25261000p 0
+ 25280000p 0 25280500p 0 25281000p 0 25281500p 0 25282000p 0 25300000p 0 25300500p 0 25301000p 0 25320000p 0 25320500p 0 25321000p 0 25321500p 0
+ 25322000p 0 25340000p 0 25340500p 0 25341000p 0 25360000p 0 25360500p 0 25361000p 0 25361500p 0 25362000p 0 25380000p 0 25380500p 0 25381000p 0
+ 25400000p 0 25400500p 0 25401000p 0 25401500p 0 25402000p 0 25420000p 0 25420500p 0 25421000p 0 25440000p 0 25440500p 0 25441000p 0 25441500p 0
+ 25442000p 0 25460000p 0 25460500p 0 25461000p 0 25480000p 0 25480500p 0 25481000p 0 25481500p 0 25482000p 0 25500000p 0 25500500p 0 25501000p 0
+ 25520000p 0 25520500p 0 25521000p 0 25521500p 0 25522000p 0 25540000p 0 25540500p 0 25541000p 0 25560000p 0 25560500p 0 25561000p 0 25561500p 0
+ 25562000p 0 25580000p 0 25580500p 0 25581000p 0 25600000p 0 25600500p 0 25601000p 0 25601500p 0 25602000p 0 25620000p 0 25620500p 0 25621000p 0
+ 25640000p 0 25640500p 0 25641000p 0 25641500p 0 25642000p 0 25660000p 0 25660500p 0 25661000p 0 25680000p 0 25680500p 0 25681000p 0 25681500p 0
+ 25682000p 0 25700000p 0 25700500p 0 25701000p 0 25720000p 0 25720500p 0 25721000p 0 25721500p 0 25722000p 0 25740000p 0 25740500p 0 25741000p 0
+ 25760000p 0 25760500p 0 25761000p 0 25761500p 0 25762000p 0 25780000p 0 25780500p 0 25781000p 0 25800000p 0 25800500p 0 25801000p 0 25801500p 0
+ 25802000p 0 25820000p 0 25820500p 0 25821000p 0 25840000p 0 25840500p 0 25841000p 0 25841500p 0 25842000p 0 25860000p 0 25860500p 0 25861000p 0
+ 25880000p 0 25880500p 0 25881000p 0 25881500p 0 25882000p 0 25900000p 0 25900500p 0 25901000p 0 25920000p 0 25920500p 0 25921000p 0 25921500p 0
+ 25922000p 0 25940000p 0 25940500p 0 25941000p 0 25960000p 0 25960500p 0 25961000p 0 25961500p 0 25962000p 0 25980000p 0 25980500p 0 25981000p 0
+ 26000000p 0 26000500p 0 26001000p 0 26001500p 0 26002000p 0 26020000p 0 26020500p 0 26021000p 0 26040000p 0 26040500p 0 26041000p 0 26041500p 0
+ 26042000p 0 26060000p 0 26060500p 0 26061000p 0 26080000p 0 26080500p 0 26081000p 0 26081500p 0 26082000p 0 26100000p 0 26100500p 0 26101000p 0
+ 26120000p 0 26120500p 0 26121000p 0 26121500p 0 26122000p 0 26140000p 0 26140500p 0 26141000p 0 26160000p 0 26160500p 0 26161000p 0 26161500p 0
+ 26162000p 0 26180000p 0 26180500p 0 26181000p 0 26200000p 0 26200500p 0 26201000p 0 26201500p 0 26202000p 0 26220000p 0 26220500p 0 26221000p 0
+ 26240000p 0 26240500p 0 26241000p 0 26241500p 0 26242000p 0 26260000p 0 26260500p 0 26261000p 0 26280000p 0 26280500p 0 26281000p 0 26281500p 0
+ 26282000p 0 26300000p 0 26300500p 0 26301000p 0 26320000p 0 26320500p 0 26321000p 0 26321500p 0 26322000p 0 26340000p 0 26340500p 0 26341000p 0
+ 26360000p 0 26360500p 0 26361000p 0 26361500p 0 26362000p 0 26380000p 0 26380500p 0 26381000p 0 26400000p 0 26400500p 0 26401000p 0 26401500p 0
+ 26402000p 0 26420000p 0 26420500p 0 26421000p 0 26440000p 0 26440500p 0 26441000p 0 26441500p 0 26442000p 0 26460000p 0 26460500p 0 26461000p 0
+ 26480000p 0 26480500p 0 26481000p 0 26481500p 0 26482000p 0 26500000p 0 26500500p 0 26501000p 0 26520000p 0 26520500p 0 26521000p 0 26521500p 0
+ 26522000p 0 26540000p 0 26540500p 0 26541000p 0 26560000p 0 26560500p 0 26561000p 0 26561500p 0 26562000p 0 26580000p 0 26580500p 0 26581000p 0
+ 26600000p 0 26600500p 0 26601000p 0 26601500p 0 26602000p 0 26620000p 0 26620500p 0 26621000p 0 26640000p 0 26640500p 0 26641000p 0 26641500p 0
+ 26642000p 0 26660000p 0 26660500p 0 26661000p 0 26680000p 0 26680500p 0 26681000p 0 26681500p 0 26682000p 0 26700000p 0 26700500p 0 26701000p 0
+ 26720000p 0 26720500p 0 26721000p 0 26721500p 0 26722000p 0 26740000p 0 26740500p 0 26741000p 0 26760000p 0 26760500p 0 26761000p 0 26761500p 0
+ 26762000p 0 26780000p 0 26780500p 0 26781000p 0 26800000p 0 26800500p 0 26801000p 0 26801500p 0 26802000p 0 26820000p 0 26820500p 0 26821000p 0
+ 26840000p 0 26840500p 0 26841000p 0 26841500p 0 26842000p 0 26860000p 0 26860500p 0 26861000p 0 26880000p 0 26880500p 0 26881000p 0 26881500p 0
+ 26882000p 0 26900000p 0 26900500p 0 26901000p 0 26920000p 0 26920500p 0 26921000p 0 26921500p 0 26922000p 0 26940000p 0 26940500p 0 26941000p 0
+ 26960000p 0 26960500p 0 26961000p 0 26961500p 0 26962000p 0 26980000p 0 26980500p 0 26981000p 0 27000000p 0 27000500p 0 27001000p 0 27001500p 0
+ 27002000p 0 27020000p 0 27020500p 0 27021000p 0 27040000p 0 27040500p 0 27041000p 0 27041500p 0 27042000p 0 27060000p 0 27060500p 0 27061000p 0
+ 27080000p 0 27080500p 0 27081000p 0 27081500p 0 27082000p 0 27100000p 0 27100500p 0 27101000p 0 27120000p 0 27120500p 0 27121000p 0 27121500p 0
+ 27122000p 0 27140000p 0 27140500p 0 27141000p 0 27160000p 0 27160500p 0 27161000p 0 27161500p 0 27162000p 0 27180000p 0 27180500p 0 27181000p 0
+ 27200000p 0 27200500p 0 27201000p 0 27201500p 0 27202000p 0 27220000p 0 27220500p 0 27221000p 0 27240000p 0 27240500p 0 27241000p 0 27241500p 0
+ 27242000p 0 27260000p 0 27260500p 0 27261000p 0 27280000p 0 27280500p 0 27281000p 0 27281500p 0 27282000p 0 27300000p 0 27300500p 0 27301000p 0
+ 27320000p 0 27320500p 0 27321000p 0 27321500p 0 27322000p 0 27340000p 0 27340500p 0 27341000p 0 27360000p 0 27360500p 0 27361000p 0 27361500p 0
+ 27362000p 0 27380000p 0 27380500p 0 27381000p 0 27400000p 0 27400500p 0 27401000p 0 27401500p 0 27402000p 0 27420000p 0 27420500p 0 27421000p 0
+ 27440000p 0 27440500p 0 27441000p 0 27441500p 0 27442000p 0 27460000p 0 27460500p 0 27461000p 0 27480000p 0 27480500p 0 27481000p 0 27481500p 0
+ 27482000p 0 27500000p 0 27500500p 0 27501000p 0 27520000p 0 27520500p 0 27521000p 0 27521500p 0 27522000p 0 27540000p 0 27540500p 0 27541000p 0
+ 27560000p 0 27560500p 0 27561000p 0 27561500p 0 27562000p 0 27580000p 0 27580500p 0 27581000p 0 27600000p 0 27600500p 0 27601000p 0 27601500p 0
+ 27602000p 0 27620000p 0 27620500p 0 27621000p 0 27640000p 0 27640500p 0 27641000p 0 27641500p 0 27642000p 0 27660000p 0 27660500p 0 27661000p 0
+ 27680000p 0 27680500p 0 27681000p 0 27681500p 0 27682000p 0 27700000p 0 27700500p 0 27701000p 0 27720000p 0 27720500p 0 27721000p 0 27721500p 0
+ 27722000p 0 27740000p 0 27740500p 0 27741000p 0 27760000p 0 27760500p 0 27761000p 0 27761500p 0 27762000p 0 27780000p 0 27780500p 0 27781000p 0)
redges edge_points 0 1k
