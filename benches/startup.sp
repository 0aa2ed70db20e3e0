Residue amplifier start-up bench
.include fixture.sp

.param ramp=200n amplitude=18.75m

* supply ramp with the clock running at the supply's level
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vunitclock unit_clock 0 pulse(0 1 2n 50p 50p 1.95n 4n)
bclock clock_source 0 v=v(vdd)*v(unit_clock)

* residue-sized input of alternating sign about half the supply
vunitinput unit_input 0 pulse(1 -1 2.5n 100p 100p 3.9n 8n)
binp inp_source 0 v=v(vdd)/2+v(unit_input)*{amplitude/2}
binn inn_source 0 v=v(vdd)/2-v(unit_input)*{amplitude/2}

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
tran 20p 226n 0 20p
wrdata startup.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
.endc
.end
