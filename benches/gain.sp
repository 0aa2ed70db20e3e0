Residue amplifier gain bench
.include fixture.sp

.param small=4m large=33m vcmi_start=0.24

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* differential input, one value a conversion: 0, 0, 0, 0, +small, -small, +large, -large
vinp inp_source 0 pwl(0 {vdd/2} 14.5n {vdd/2} 14.6n {vdd/2+small/2} 18.5n {vdd/2+small/2} 18.6n {vdd/2-small/2}
+ 22.5n {vdd/2-small/2} 22.6n {vdd/2+large/2} 26.5n {vdd/2+large/2} 26.6n {vdd/2-large/2})
vinn inn_source 0 pwl(0 {vdd/2} 14.5n {vdd/2} 14.6n {vdd/2-small/2} 18.5n {vdd/2-small/2} 18.6n {vdd/2+small/2}
+ 22.5n {vdd/2+small/2} 22.6n {vdd/2-large/2} 26.5n {vdd/2-large/2} 26.6n {vdd/2+large/2})

* reservoir and gates start near their running level; four conversions settle the rest
.ic v(xdut.vcmi)={vcmi_start} v(xdut.gate_p)={vcmi_start} v(xdut.gate_n)={vcmi_start}

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early) v(xdut.gate_p) v(xdut.gate_n)
+ v(xdut.xintegrator.c1p) v(xdut.xintegrator.c1n) v(xdut.cascode) v(xdut.tail) v(xdut.vcmi) v(xdut.xdetect.first)
tran 20p 33n 0 20p
wrdata gain.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early) v(xdut.gate_p) v(xdut.gate_n)
+ v(xdut.xintegrator.c1p) v(xdut.xintegrator.c1n) v(xdut.cascode) v(xdut.tail) v(xdut.vcmi) v(xdut.xdetect.first)
.endc
.end
