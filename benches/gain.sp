Residue amplifier gain bench
.include fixture.sp

.param small=4m large=33m warm=2

* supply and clock, first rising edge at 2 ns
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* differential input, one value a conversion after the warm-up at zero:
* +small, -small, +large, +small, -large, +small
.param begin={warm*4n+0.5n}
vinput input 0 pwl(0 0 {begin} 0 {begin+0.1n} {small} {begin+4n} {small} {begin+4.1n} {-small}
+ {begin+8n} {-small} {begin+8.1n} {large} {begin+12n} {large} {begin+12.1n} {small} {begin+16n} {small}
+ {begin+16.1n} {-large} {begin+20n} {-large} {begin+20.1n} {small})
binp inp_source 0 v=v(vcm)+v(input)/2
binn inn_source 0 v=v(vcm)-v(input)/2

* replica twin held in its bias pulse, whose reference is the replica's own level
xtwin 0 0 twin_outp twin_outn twin_vtop twin_cascode 0 vdd vdd vdd vdd 0 integrator
vtwinoutp twin_outp 0 {vdd}
vtwinoutn twin_outn 0 {vdd}
vtwincascode twin_cascode 0 0

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early) v(xdut.gate_p) v(xdut.gate_n)
+ v(xdut.xintegrator.c1p) v(xdut.xintegrator.c1n) v(xdut.xintegrator.line) v(xdut.cascode) v(xdut.tail)
+ v(xdut.vtop) v(xdut.bias) v(xdut.output_reset_b) v(xdut.xdetect.trip) v(twin_vtop) v(xdut.xdetect.sense) v(xdut.xdetect.first)
tran 10p 33n 0 10p
wrdata gain.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early) v(xdut.gate_p) v(xdut.gate_n)
+ v(xdut.xintegrator.c1p) v(xdut.xintegrator.c1n) v(xdut.xintegrator.line) v(xdut.cascode) v(xdut.tail)
+ v(xdut.vtop) v(xdut.bias) v(xdut.output_reset_b) v(xdut.xdetect.trip) v(twin_vtop) v(xdut.xdetect.sense) v(xdut.xdetect.first)
.endc
.end
