.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(aout) v(csn)
tran 20n 135u 0 200n
wrdata settle_transistor.txt v(aout)
wrdata settle_transistor_csn.txt v(csn)
echo "transistor run finished"
.endc
