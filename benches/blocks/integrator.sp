Integrator block bench
.include ../../spice/integrator.sp
.include ../../spice/cm_detect.sp
.include ../../spice/gain_trim.sp
.include ../../spice/stage2_dac.sp

.param cs_side=22.36u small=4m large=33m
.option method=gear reltol=1e-4 rshunt=1e11

* supply and converter reference
vsupply vdd 0 {vdd}
vreference vcm 0 {vdd/2}

* phases of a 4 ns period, clock rising at 2 ns + 4 ns k
vbias bias 0 pulse(0 {vdd} 0.05n 30p 30p 1.0n 4n)
vearly early 0 pulse(0 {vdd} 0.10n 20p 20p 1.88n 4n)
vsample sample 0 pulse(0 {vdd} 0.10n 20p 20p 1.91n 4n)
vamplify amplify 0 pulse(0 {vdd} 2.10n 30p 30p 1.85n 4n)
vreset output_reset_b 0 pulse({vdd} 0 2.13n 30p 30p 0.3n 4n)

* differential input, one value a conversion: 0 x10, +small, -small, +large, -large, +small, +small after -large
vinput input 0 pwl(0 0 40.5n 0 40.6n {small} 44.5n {small} 44.6n {-small} 48.5n {-small} 48.6n {large}
+ 52.5n {large} 52.6n {-large} 56.5n {-large} 56.6n {small})
binp inp 0 v=v(vcm)+v(input)/2
binn inn 0 v=v(vcm)-v(input)/2

* sample capacitors with ideal bottom-plate and top-plate switches
xcsp gate_p bottom_p cap_cmim w={cs_side} l={cs_side}
xcsn gate_n bottom_n cap_cmim w={cs_side} l={cs_side}
sinp bottom_p inp sample 0 switch
sinn bottom_n inn sample 0 switch
sholdp bottom_p vcm amplify 0 switch
sholdn bottom_n vcm amplify 0 switch
stopp gate_p vtop early 0 switch
stopn gate_n vtop early 0 switch
.model switch sw(vt={vdd/2} vh=0 ron=100 roff=1e12)
cwirep gate_p 0 20f
cwiren gate_n 0 20f

* detect
xdetect outp outn amplify output_reset_b cascode tail ready vdd 0 cm_detect
bcommon common 0 v=(v(outp)+v(outn))/2

* core and its loads
xdut gate_p gate_n outp outn vtop cascode tail output_reset_b bias vdd 0 integrator
xtrim outp outn 0 0 vdd vdd 0 gain_trim
xdac outp outn vcm 0 stage2_dac

.control
set wr_singlescale
set wr_vecnames
save v(input) v(outp) v(outn) v(gate_p) v(gate_n) v(xdut.c1p) v(xdut.c1n) v(xdut.line) v(vtop) v(tail) v(amplify) v(ready)
+ v(xdut.source) v(early) v(bias) v(common) i(vsupply) v(xdetect.sense) v(xdetect.first) v(xdetect.trip) v(xdetect.stop) v(xdetect.second) v(xdetect.run) v(xdetect.halted_b) v(cascode) v(output_reset_b)
tran 5p 66n 0 5p
wrdata integrator.dat v(input) v(outp) v(outn) v(gate_p) v(gate_n) v(xdut.c1p) v(xdut.c1n) v(xdut.line) v(vtop) v(tail)
+ v(amplify) v(ready) v(xdut.source) v(early) v(bias) v(common) i(vsupply) v(xdetect.sense) v(xdetect.first) v(xdetect.trip) v(xdetect.stop) v(xdetect.second) v(xdetect.run) v(xdetect.halted_b) v(cascode) v(output_reset_b)
.endc
.end
