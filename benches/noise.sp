Residue amplifier noise bench
.include fixture.sp

.param amplitude=18.75m hold=1

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* differential input: zero through two warm-up conversions and the held one, then +amplitude
vinput input 0 pwl(0 0 12.5n 0 12.6n {amplitude})
binp inp_source 0 v=v(vcm)+v(input)/2
binn inn_source 0 v=v(vcm)-v(input)/2

* integrator core held at the mid-integration point of the last zero-input conversion
* The outputs are held through 1 H inductors, open over the noise band, so the outputs integrate
* on their real loads. The cascode line is driven at its own node, which only capacitors hold in use.
* The levels come from the transient before the noise run.
xcore core_gate_p core_gate_n core_outp core_outn core_vtop 0 core_tail vdd 0 0 vdd 0 integrator
* The held core stays off through the main transient and is switched on for the noise run.
vcoretail core_tail 0 dc 0
xcoretrim core_outp core_outn 0 0 vdd vdd 0 gain_trim
xcoredac core_outp core_outn core_vcm 0 stage2_dac
vcorevcm core_vcm 0 {vdd/2}
vgatep core_gate_p 0 dc 0.4 ac 0.5
vgaten core_gate_n 0 dc 0.4 ac 0.5 180
loutp core_outp held_outp {hold}
loutn core_outn held_outn {hold}
voutp held_outp 0 dc 1.2
voutn held_outn 0 dc 1.2
vline xcore.line 0 dc 0.8
rvtop core_vtop vtop_level 1k
vvtop vtop_level 0 dc 0.4

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(xdut.sample_early) v(xdut.amplify) v(xdut.tail) v(xdut.gate_p)
+ v(xdut.gate_n) v(xdut.xintegrator.line)
tran 20p 17n 0 20p

* window and operating point of the last zero-input conversion
meas tran start when v(xdut.tail)=0.6 rise=1 from=10n
meas tran stop when v(xdut.tail)=0.6 fall=1 from=10n
let middle = (start + stop) / 2
let window = stop - start
meas tran gate_level find v(xdut.gate_p) at=middle
meas tran line_level find v(xdut.xintegrator.line) at=middle
meas tran output_level find v(outp) at=middle

* sampling attenuation at the amplify edge, and the gain of the conversion with an input
meas tran opening when v(xdut.sample_early)=0.6 fall=1 from=13n
meas tran tail_on when v(xdut.tail)=0.6 rise=1 from=13n
meas tran done when v(ready)=0.6 rise=1 from=13n
let input_difference = v(inp) - v(inn)
let gate_difference = v(xdut.gate_p) - v(xdut.gate_n)
let output_difference = v(outp) - v(outn)
let output_time = done + 100p
meas tran sampled find input_difference at=opening
meas tran gate_step find gate_difference at=tail_on
meas tran output find output_difference at=output_time
let alpha = -gate_step / sampled
let gain = output / sampled
let window_ns = window * 1e9
print alpha gain window_ns gate_level line_level output_level
print alpha gain window_ns > noise_values.txt

* pair noise at the held point
alter vgatep dc = gate_level
alter vgaten dc = gate_level
alter voutp dc = output_level
alter voutn dc = output_level
alter vline dc = line_level
alter vcoretail dc = 1.2
save all
noise v(core_outp,core_outn) vgatep dec 20 1meg 200g 1
setplot noise1
wrdata noise.dat all

* transfer of the held core from the gate difference to the output difference, from which the
* measurement takes the step response at the end of the window
ac dec 20 1k 200g
let transfer = v(core_outp) - v(core_outn)
let transfer_real = real(transfer)
let transfer_imag = imag(transfer)
wrdata noise_transfer.dat transfer_real transfer_imag
.endc
.end
