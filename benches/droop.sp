Residue amplifier droop bench
.include fixture.sp

.param large=33m vcmi_start=0.24

* supply
vsupply vdd 0 {vdd}

* clock: three conversions, then two whose high phase is held for 4.5 ns
vclock clock_source 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0
+ 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0 14n 0 14.05n {vdd} 18.5n {vdd} 18.55n 0 20.5n 0 20.55n {vdd} 25n {vdd} 25.05n 0)

* differential input: 0, 0, 0, +large, -large
vinp inp_source 0 pwl(0 {vdd/2} 10.5n {vdd/2} 10.6n {vdd/2+large/2} 15n {vdd/2+large/2} 15.1n {vdd/2-large/2})
vinn inn_source 0 pwl(0 {vdd/2} 10.5n {vdd/2} 10.6n {vdd/2-large/2} 15n {vdd/2-large/2} 15.1n {vdd/2+large/2})

.ic v(xdut.vcmi)={vcmi_start} v(xdut.gate_p)={vcmi_start} v(xdut.gate_n)={vcmi_start}

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
tran 20p 25n 0 20p
wrdata droop.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
.endc
.end
