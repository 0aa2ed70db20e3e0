Residue amplifier clock-stop bench
.include fixture.sp

.param amplitude=18.75m vcmi_start=0.24

* supply
vsupply vdd 0 {vdd}

* clock: two conversions, 1 us stopped high, one conversion, 1 us stopped low, one conversion
vclock clock_source 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd}
+ 1006n {vdd} 1006.05n 0 1008n 0 1008.05n {vdd} 1010n {vdd} 1010.05n 0
+ 2010n 0 2010.05n {vdd} 2012n {vdd} 2012.05n 0)

* residue-sized input held throughout
vinp inp_source 0 {vdd/2+amplitude/2}
vinn inn_source 0 {vdd/2-amplitude/2}

.ic v(xdut.vcmi)={vcmi_start} v(xdut.gate_p)={vcmi_start} v(xdut.gate_n)={vcmi_start}

* supply current over the last 100 ns of each stop, from a transient
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early) i(vsupply)
tran 20p 2014n 0 1n
meas tran current_high avg i(vsupply) from=906n to=1006n
meas tran current_low avg i(vsupply) from=1910n to=2010n
let idle_high_ua = abs(current_high) * 1e6
let idle_low_ua = abs(current_low) * 1e6
print idle_high_ua idle_low_ua
wrdata idle.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
.endc
.end
