Residue amplifier offset bench
.include fixture.sp

.param small=4m vcmi_start=0.24

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* differential input: 0, 0, 0, +small, 0
vinp inp_source 0 pwl(0 {vdd/2} 10.5n {vdd/2} 10.6n {vdd/2+small/2} 14.5n {vdd/2+small/2} 14.6n {vdd/2})
vinn inn_source 0 pwl(0 {vdd/2} 10.5n {vdd/2} 10.6n {vdd/2-small/2} 14.5n {vdd/2-small/2} 14.6n {vdd/2})

.ic v(xdut.vcmi)={vcmi_start} v(xdut.gate_p)={vcmi_start} v(xdut.gate_n)={vcmi_start}

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
tran 20p 21n 0 20p
wrdata offset.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
.endc
.end
