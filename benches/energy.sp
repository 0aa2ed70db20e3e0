Residue amplifier energy bench
.include fixture.sp

.param amplitude=18.75m vcmi_start=0.24

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* residue-sized input of alternating sign
vinp inp_source 0 pulse({vdd/2+amplitude/2} {vdd/2-amplitude/2} 2.5n 100p 100p 3.9n 8n)
vinn inn_source 0 pulse({vdd/2-amplitude/2} {vdd/2+amplitude/2} 2.5n 100p 100p 3.9n 8n)

.ic v(xdut.vcmi)={vcmi_start} v(xdut.gate_p)={vcmi_start} v(xdut.gate_n)={vcmi_start}

* energy of two conversions in steady state, from clock edge to clock edge
.control
save v(vdd) i(vsupply) v(ready)
tran 20p 22n 0 20p
meas tran charge integ i(vsupply) from=14n to=22n
meas tran supply avg v(vdd) from=14n to=22n
meas tran first_ready when v(ready)=0.5 rise=1 from=14n
meas tran second_ready when v(ready)=0.5 rise=2 from=14n
let energy_pj = -charge * supply * 1e12 / 2 + 0 * (first_ready + second_ready)
print energy_pj
.endc
.end
