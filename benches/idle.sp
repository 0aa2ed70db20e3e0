Residue amplifier clock-stop bench
.include fixture.sp

.param amplitude=18.75m

* supply
vsupply vdd 0 {vdd}

* clock: two conversions while the references settle, one held high for 1 us, one more,
* 1 us stopped low, and one more
vwarmup clock_source clock_rest pulse(0 {vdd} 2n 50p 50p 1.95n 4n 2)
vclock clock_rest 0 pwl(0 0 10n 0 10.05n {vdd} 1010n {vdd} 1010.05n 0 1012n 0 1012.05n {vdd}
+ 1014n {vdd} 1014.05n 0 2014n 0 2014.05n {vdd} 2016n {vdd} 2016.05n 0)

* residue-sized input held throughout
vinp inp_source 0 {vdd/2+amplitude/2}
vinn inn_source 0 {vdd/2-amplitude/2}


* supply current over the last 100 ns of each stop, from a transient
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early) i(vsupply)
tran 20p 2018n 0 1n
meas tran current_high avg i(vsupply) from=910n to=1010n
meas tran current_low avg i(vsupply) from=1914n to=2014n
let idle_high_ua = abs(current_high) * 1e6
let idle_low_ua = abs(current_low) * 1e6
print idle_high_ua idle_low_ua
wrdata idle.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
.endc
.end
