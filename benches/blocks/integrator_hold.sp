Integrator with ideal phases and a fixed window: gain and hold
.include ../../spice/integrator.sp

.param cs_side=22.36u small=4m large=33m

* Supply and converter reference
vsupply vdd 0 {vdd}
vreference vcm 0 {vdd/2}

* Phases of a 4 ns period: sample to 2 ns, amplify from 2.1 ns, a 0.6 ns integration window from 2.45 ns
vbias bias 0 pulse(0 {vdd} 0.05n 30p 30p 1.0n 4n)
vstep step_b 0 pulse(0 {vdd} 0.0n 30p 30p 1.08n 4n)
vearly early 0 pulse(0 {vdd} 0.10n 20p 20p 1.88n 4n)
vsample sample 0 pulse(0 {vdd} 0.10n 20p 20p 1.91n 4n)
vamplify amplify 0 pulse(0 {vdd} 2.10n 30p 30p 1.85n 4n)
vreset output_reset_b 0 pulse({vdd} 0 2.13n 30p 30p 0.3n 4n)
vtail tail 0 pulse(0 {vdd} 2.45n 30p 30p 0.6n 4n)
vcascode cascode 0 pulse(0 {vdd} 2.45n 30p 30p 0.6n 4n)

* Differential input: zero in conversions 0 to 4, then +small, -small, +large, -large
vinput input 0 pwl(0 0 20.05n 0 20.06n {small} 24.05n {small} 24.06n {-small} 28.05n {-small}
+ 28.06n {large} 32.05n {large} 32.06n {-large})
binp inp 0 v=v(vcm)+v(input)/2
binn inn 0 v=v(vcm)-v(input)/2

* Sample capacitors with ideal bottom-plate and top-plate switches
xcsp gate_p bottom_p cap_cmim w={cs_side} l={cs_side}
xcsn gate_n bottom_n cap_cmim w={cs_side} l={cs_side}
sinp bottom_p inp sample 0 switch
sinn bottom_n inn sample 0 switch
sholdp bottom_p vcm amplify 0 switch
sholdn bottom_n vcm amplify 0 switch
stopp gate_p vtop early 0 switch
stopn gate_n vtop early 0 switch
.model switch sw(vt={vdd/2} vh=0 ron=100 roff=1e12)
cwirep gate_p 0 8f
cwiren gate_n 0 8f

* Outputs loaded by the trim, the stage-2 DAC and the detect's couplings
cloadp outp 0 180f
cloadn outn 0 180f

xdut gate_p gate_n outp outn vtop cascode tail output_reset_b bias step_b vdd 0 integrator
bdifference difference 0 v=v(outp)-v(outn)

.control
save difference
tran 10p 36n 0 10p
meas tran small_positive find v(difference) at=23.2n
meas tran small_positive_late find v(difference) at=26.1n
meas tran small_negative find v(difference) at=27.2n
meas tran large_positive find v(difference) at=31.2n
meas tran large_positive_late find v(difference) at=34.1n
let window_gain = (small_positive - small_negative)/(2*0.004)
let hold_droop = abs(small_positive - small_positive_late)*1e3
let hold_droop_large = abs(large_positive - large_positive_late)*1e3
echo "window_gain = $&window_gain"
echo "hold_droop_mv = $&hold_droop"
echo "hold_droop_large_mv = $&hold_droop_large"
.endc
.end
