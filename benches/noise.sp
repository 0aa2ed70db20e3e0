Residue amplifier noise bench
.include fixture.sp

.param amplitude=18.75m vcmi_start=0.24 hold=1

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* differential input: 0, 0, +amplitude, 0
vinp inp_source 0 pwl(0 {vdd/2} 6.5n {vdd/2} 6.6n {vdd/2+amplitude/2} 10.5n {vdd/2+amplitude/2} 10.6n {vdd/2})
vinn inn_source 0 pwl(0 {vdd/2} 6.5n {vdd/2} 6.6n {vdd/2-amplitude/2} 10.5n {vdd/2-amplitude/2} 10.6n {vdd/2})

.ic v(xdut.vcmi)={vcmi_start} v(xdut.gate_p)={vcmi_start} v(xdut.gate_n)={vcmi_start}

* integrator core held at the mid-integration point of the zero-input conversion
* The gates and the cascode line are driven, and the outputs are held through 1 H inductors,
* which are open over the noise band and leave the core's own capacitors as the integrating
* load. The levels are set from the transient before the noise run.
xcore core_gate_p core_gate_n core_outp core_outn core_vcmi core_cascode vdd vdd vdd 0 vdd 0 integrator
vgatep core_gate_p 0 dc 0.4 ac 0.5
vgaten core_gate_n 0 dc 0.4 ac 0.5 180
loutp core_outp held_outp {hold}
loutn core_outn held_outn {hold}
voutp held_outp 0 dc 1.2
voutn held_outn 0 dc 1.2
vcascode core_cascode 0 dc 0.7
vvcmi core_vcmi 0 dc 0.24

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(xdut.sample_early) v(xdut.amplify) v(xdut.boost) v(xdut.gate_p) v(xdut.gate_n)
+ v(xdut.cascode) v(xdut.vcmi)
tran 20p 17n 0 20p

* window and operating point of the zero-input conversion
meas tran start when v(xdut.amplify)=0.5 rise=1 from=14n
meas tran stop when v(ready)=0.5 rise=1 from=14n
let middle = (start + stop) / 2
let window = stop - start
meas tran gate_level find v(xdut.gate_p) at=middle
meas tran cascode_level find v(xdut.cascode) at=middle
meas tran output_level find v(outp) at=middle
meas tran vcmi_level find v(xdut.vcmi) at=middle

* sampling attenuation just before the boost edge, and gain of the conversion with an input
meas tran opening when v(xdut.sample_early)=0.5 fall=1 from=9n
meas tran edge when v(xdut.boost)=0.1 rise=1 from=10n
meas tran done when v(ready)=0.5 rise=1 from=10n
let input_difference = v(inp) - v(inn)
let gate_difference = v(xdut.gate_p) - v(xdut.gate_n)
let output_difference = v(outp) - v(outn)
let gate_time = edge
let output_time = done + 100p
meas tran sampled find input_difference at=opening
meas tran gate_step find gate_difference at=gate_time
meas tran output find output_difference at=output_time
let alpha = -gate_step / sampled
let gain = output / sampled
let window_ns = window * 1e9
print alpha gain window_ns gate_level cascode_level output_level
print alpha gain window_ns > noise_values.txt

* pair noise at the held point, and the gate-to-output transfer over the same window
alter vgatep dc = gate_level
alter vgaten dc = gate_level
alter voutp dc = output_level
alter voutn dc = output_level
alter vcascode dc = cascode_level
alter vvcmi dc = vcmi_level
save all
noise v(core_outp,core_outn) vgatep dec 20 1meg 200g
setplot noise1
wrdata noise.dat onoise_spectrum
ac lin 1 10meg 10meg
let transfer = mag(v(core_outp) - v(core_outn))
print transfer
print transfer > noise_transfer.txt
.endc
.end
