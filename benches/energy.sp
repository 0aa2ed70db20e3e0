Residue amplifier energy bench
.include ../spice/residue_amp.sp
.include ../spice/stage2_dac.sp
.include drivers.sp

* trim at mid-code
vtrim2 trim2 vdd 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* The blocks sit at the top level here, so each supply pin can carry a current probe.
.include ../spice/residue_amp_blocks.sp
vground vss 0 0
.probe I(xphase,9) I(xsampler,12) I(xintegrator,10) I(xintegrator,6) I(xdetect,8) I(xtrim,6)

.param amplitude=18.75m

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* residue-sized input of alternating sign
vinput input 0 pulse({amplitude} {-amplitude} 2.5n 100p 100p 3.9n 8n)
binp inp_source 0 v=v(vcm)+v(input)/2
binn inn_source 0 v=v(vcm)-v(input)/2

* energy of two conversions in steady state after twenty, clock edge to clock edge
.control
save v(ready) v(vdd) i(vsupply) i(vreference) xphase:vdd#branch xsampler:vdd#branch xintegrator:vdd#branch
+ xintegrator:cascode#branch xdetect:vdd#branch xtrim:vdd#branch
tran 20p 90n 0 20p
meas tran total integ i(vsupply) from=82n to=90n
meas tran supply avg v(vdd) from=82n to=90n
meas tran phase integ xphase:vdd#branch from=82n to=90n
meas tran sampler integ xsampler:vdd#branch from=82n to=90n
meas tran integrator integ xintegrator:vdd#branch from=82n to=90n
meas tran detect integ xdetect:vdd#branch from=82n to=90n
meas tran trim integ xtrim:vdd#branch from=82n to=90n
meas tran reference integ i(vreference) from=82n to=90n
* Take the charge into the line while the drive rises; ngspice would read > as a redirect here.
let line_current = (xintegrator:cascode#branch + abs(xintegrator:cascode#branch)) / 2
meas tran line integ line_current from=82n to=90n
meas tran first_ready when v(ready)=0.5 rise=1 from=82n
meas tran second_ready when v(ready)=0.5 rise=2 from=82n
let energy_pj = -total * supply * 1e12 / 2 + 0 * (first_ready + second_ready)
let energy_phase_pj = phase * supply * 1e12 / 2
let energy_sampler_pj = sampler * supply * 1e12 / 2
let energy_integrator_pj = integrator * supply * 1e12 / 2
let energy_detect_pj = detect * supply * 1e12 / 2
let energy_trim_pj = trim * supply * 1e12 / 2
let energy_line_pj = line * supply * 1e12 / 2
let vcm_charge_fc = reference * 1e15 / 2
print energy_pj energy_phase_pj energy_sampler_pj energy_integrator_pj energy_detect_pj energy_trim_pj energy_line_pj vcm_charge_fc
.endc
.end
