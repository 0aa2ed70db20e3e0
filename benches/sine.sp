Residue amplifier sampled sine bench
.include fixture.sp

* residue-sized sine at fs/8, 22.5 degrees at the first clock edge, so no sample lies near zero
.param amplitude=18.75m frequency=31.25meg

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* differential sine, sampled at the opening of the top-plate switch near each rising clock edge
vinp inp_source 0 sin({vdd/2} {amplitude/2} {frequency} 0 0 0)
vinn inn_source 0 sin({vdd/2} {-amplitude/2} {frequency} 0 0 0)


.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
tran 20p 90n 0 20p
wrdata sine.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
.endc
.end
