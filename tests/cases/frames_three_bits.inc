vtester_sclk t_sclk 0 pwl(0 0
+ 2060.0n 0 2062.0n {vdd}
+ 2110.0n {vdd} 2112.0n 0
+ 2160.0n 0 2162.0n {vdd}
+ 2210.0n {vdd} 2212.0n 0
+ 2260.0n 0 2262.0n {vdd}
+ 2310.0n {vdd} 2312.0n 0
+ )
vtester_sdi t_sdi 0 pwl(0 0
+ 2010.0n 0 2012.0n {vdd}
+ 2110.0n {vdd} 2112.0n 0
+ 2210.0n 0 2212.0n {vdd}
+ 2400.0n {vdd} 2402.0n 0
+ )
vtester_csn t_csn 0 pwl(0 {vdd}
+ 2000.0n {vdd} 2002.0n 0
+ 2350.0n 0 2352.0n {vdd}
+ )
vtester_rst_n t_rst_n 0 pwl(0 0
+ 1000.0n 0 1002.0n {vdd}
+ )
