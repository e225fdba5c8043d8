* tester pins, written by scripts/frames.tcl from model_select.frames
vtester_sclk t_sclk 0 pwl(0 0
+ 5060.0n 0 5062.0n {vdd}
+ 5110.0n {vdd} 5112.0n 0
+ 5160.0n 0 5162.0n {vdd}
+ 5210.0n {vdd} 5212.0n 0
+ 5260.0n 0 5262.0n {vdd}
+ 5310.0n {vdd} 5312.0n 0
+ 5360.0n 0 5362.0n {vdd}
+ 5410.0n {vdd} 5412.0n 0
+ 5460.0n 0 5462.0n {vdd}
+ 5510.0n {vdd} 5512.0n 0
+ 5560.0n 0 5562.0n {vdd}
+ 5610.0n {vdd} 5612.0n 0
+ 5660.0n 0 5662.0n {vdd}
+ 5710.0n {vdd} 5712.0n 0
+ 5760.0n 0 5762.0n {vdd}
+ 5810.0n {vdd} 5812.0n 0
+ 20060.0n 0 20062.0n {vdd}
+ 20110.0n {vdd} 20112.0n 0
+ 20160.0n 0 20162.0n {vdd}
+ 20210.0n {vdd} 20212.0n 0
+ 20260.0n 0 20262.0n {vdd}
+ 20310.0n {vdd} 20312.0n 0
+ 20360.0n 0 20362.0n {vdd}
+ 20410.0n {vdd} 20412.0n 0
+ 20460.0n 0 20462.0n {vdd}
+ 20510.0n {vdd} 20512.0n 0
+ 20560.0n 0 20562.0n {vdd}
+ 20610.0n {vdd} 20612.0n 0
+ 20660.0n 0 20662.0n {vdd}
+ 20710.0n {vdd} 20712.0n 0
+ 20760.0n 0 20762.0n {vdd}
+ 20810.0n {vdd} 20812.0n 0
+ 35060.0n 0 35062.0n {vdd}
+ 35110.0n {vdd} 35112.0n 0
+ 35160.0n 0 35162.0n {vdd}
+ 35210.0n {vdd} 35212.0n 0
+ 35260.0n 0 35262.0n {vdd}
+ 35310.0n {vdd} 35312.0n 0
+ 35360.0n 0 35362.0n {vdd}
+ 35410.0n {vdd} 35412.0n 0
+ 35460.0n 0 35462.0n {vdd}
+ 35510.0n {vdd} 35512.0n 0
+ 35560.0n 0 35562.0n {vdd}
+ 35610.0n {vdd} 35612.0n 0
+ 35660.0n 0 35662.0n {vdd}
+ 35710.0n {vdd} 35712.0n 0
+ 50060.0n 0 50062.0n {vdd}
+ 50110.0n {vdd} 50112.0n 0
+ 50160.0n 0 50162.0n {vdd}
+ 50210.0n {vdd} 50212.0n 0
+ 50260.0n 0 50262.0n {vdd}
+ 50310.0n {vdd} 50312.0n 0
+ 50360.0n 0 50362.0n {vdd}
+ 50410.0n {vdd} 50412.0n 0
+ 50460.0n 0 50462.0n {vdd}
+ 50510.0n {vdd} 50512.0n 0
+ 50560.0n 0 50562.0n {vdd}
+ 50610.0n {vdd} 50612.0n 0
+ 50660.0n 0 50662.0n {vdd}
+ 50710.0n {vdd} 50712.0n 0
+ 50760.0n 0 50762.0n {vdd}
+ 50810.0n {vdd} 50812.0n 0
+ 65060.0n 0 65062.0n {vdd}
+ 65110.0n {vdd} 65112.0n 0
+ 65160.0n 0 65162.0n {vdd}
+ 65210.0n {vdd} 65212.0n 0
+ 65260.0n 0 65262.0n {vdd}
+ 65310.0n {vdd} 65312.0n 0
+ 65360.0n 0 65362.0n {vdd}
+ 65410.0n {vdd} 65412.0n 0
+ 65460.0n 0 65462.0n {vdd}
+ 65510.0n {vdd} 65512.0n 0
+ 65560.0n 0 65562.0n {vdd}
+ 65610.0n {vdd} 65612.0n 0
+ 65660.0n 0 65662.0n {vdd}
+ 65710.0n {vdd} 65712.0n 0
+ 65760.0n 0 65762.0n {vdd}
+ 65810.0n {vdd} 65812.0n 0
+ )
vtester_sdi t_sdi 0 pwl(0 0
+ 5010.0n 0 5012.0n {vdd}
+ 5110.0n {vdd} 5112.0n 0
+ 5210.0n 0 5212.0n {vdd}
+ 5310.0n {vdd} 5312.0n 0
+ 20010.0n 0 20012.0n {vdd}
+ 20210.0n {vdd} 20212.0n 0
+ 35010.0n 0 35012.0n {vdd}
+ 35110.0n {vdd} 35112.0n 0
+ 35310.0n 0 35312.0n {vdd}
+ 35410.0n {vdd} 35412.0n 0
+ 50010.0n 0 50012.0n {vdd}
+ 50110.0n {vdd} 50112.0n 0
+ 50310.0n 0 50312.0n {vdd}
+ 50610.0n {vdd} 50612.0n 0
+ 50710.0n 0 50712.0n {vdd}
+ 50900.0n {vdd} 50902.0n 0
+ )
vtester_csn t_csn 0 pwl(0 {vdd}
+ 5000.0n {vdd} 5002.0n 0
+ 5850.0n 0 5852.0n {vdd}
+ 20000.0n {vdd} 20002.0n 0
+ 20850.0n 0 20852.0n {vdd}
+ 35000.0n {vdd} 35002.0n 0
+ 35750.0n 0 35752.0n {vdd}
+ 50000.0n {vdd} 50002.0n 0
+ 50850.0n 0 50852.0n {vdd}
+ 65000.0n {vdd} 65002.0n 0
+ 65850.0n 0 65852.0n {vdd}
+ )
vtester_rst_n t_rst_n 0 pwl(0 0
+ 1000.0n 0 1002.0n {vdd}
+ )
