Residue amplifier operating-range point
.include ../spice/residue_amp.sp
.include ../spice/stage2_dac.sp

* point of the sweep: input common-mode shift from VDD/2, source resistance, clock duty
.param input_shift=0 source_ohm=100 duty=0.5
.param amplitude=18.75m frequency=31.25meg

xdut inp inn vcm clk trim0 trim1 trim2 outp outn ready vdd 0 residue_amp
xload outp outn vcm 0 stage2_dac

* supply, reference and trim at mid-code
vsupply vdd 0 {vdd}
breference vcm_source 0 v=v(vdd)/2
rreference vcm_source vcm 20
vtrim2 trim2 vdd 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* clock at the point's duty
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p {duty*4n-50p} 4n)
rclock clock_source clk 100

* differential sine at the point's common mode, through the source resistance
vinp inp_source 0 sin({vdd/2+input_shift} {amplitude/2} {frequency} 0 0 0)
vinn inn_source 0 sin({vdd/2+input_shift} {-amplitude/2} {frequency} 0 0 0)
rinp inp_source inp {source_ohm}
rinn inn_source inn {source_ohm}

.option method=gear reltol=1e-4 rshunt=1e11

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
tran 20p 162n 0 20p
wrdata sine.dat v(inp) v(inn) v(outp) v(outn) v(ready) v(clk) v(xdut.sample_early)
.endc
.end
