Residue amplifier droop bench
.include fixture.sp

.param large=33m warm=2
.param begin={warm*4n+0.5n}

* supply and the product's clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* differential input: zero through the warm-up, then +large, -large
vinput input 0 pwl(0 0 {begin} 0 {begin+0.1n} {large} {begin+4n} {large} {begin+4.1n} {-large})
binp inp_source 0 v=v(vcm)+v(input)/2
binn inn_source 0 v=v(vcm)-v(input)/2

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
tran 10p 18.6n 0 10p
wrdata droop.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
.endc
.end
