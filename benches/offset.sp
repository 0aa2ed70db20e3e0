Residue amplifier offset bench
.include fixture.sp

.param small=4m warm=2
.param begin={warm*4n+0.5n}

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* differential input: zero through the warm-up, then +small, 0
vinp inp_source 0 pwl(0 {vdd/2} {begin} {vdd/2} {begin+0.1n} {vdd/2+small/2} {begin+4n} {vdd/2+small/2} {begin+4.1n} {vdd/2})
vinn inn_source 0 pwl(0 {vdd/2} {begin} {vdd/2} {begin+0.1n} {vdd/2-small/2} {begin+4n} {vdd/2-small/2} {begin+4.1n} {vdd/2})


.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
tran 20p 19n 0 20p
wrdata offset.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
.endc
.end
