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
.probe I(xphase,11) I(xsampler,12) I(xintegrator,11) I(xintegrator,6) I(xdetect,9) I(xtrim,6)

.param amplitude=18.75m

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* residue-sized input of alternating sign
vinput input 0 pulse({amplitude} {-amplitude} 2.5n 100p 100p 3.9n 8n)
binp inp_source 0 v=v(vcm)+v(input)/2
binn inn_source 0 v=v(vcm)-v(input)/2

* energy of two conversions after two, clock edge to clock edge
.control
save v(ready) v(vdd) v(tail) v(outp) v(outn) v(xintegrator.c1p) v(xintegrator.c1n) i(vsupply) i(vreference) xphase:vdd#branch xsampler:vdd#branch xintegrator:vdd#branch
+ xintegrator:cascode#branch xdetect:vdd#branch xtrim:vdd#branch
tran 20p 18n 0 20p
meas tran total integ i(vsupply) from=10n to=18n
meas tran supply avg v(vdd) from=10n to=18n
meas tran phase integ xphase:vdd#branch from=10n to=18n
meas tran sampler integ xsampler:vdd#branch from=10n to=18n
meas tran integrator integ xintegrator:vdd#branch from=10n to=18n
meas tran detect integ xdetect:vdd#branch from=10n to=18n
meas tran trim integ xtrim:vdd#branch from=10n to=18n
meas tran reference integ i(vreference) from=10n to=18n
* Take the charge into the line while the drive rises; ngspice would read > as a redirect here.
let line_current = (xintegrator:cascode#branch + abs(xintegrator:cascode#branch)) / 2
meas tran line integ line_current from=10n to=18n
meas tran first_ready when v(ready)=0.5 rise=1 from=10n
meas tran second_ready when v(ready)=0.5 rise=2 from=10n
let energy_pj = -total * supply * 1e12 / 2 + 0 * (first_ready + second_ready)
let energy_phase_pj = phase * supply * 1e12 / 2
let energy_sampler_pj = sampler * supply * 1e12 / 2
let energy_integrator_pj = integrator * supply * 1e12 / 2
let energy_detect_pj = detect * supply * 1e12 / 2
let energy_trim_pj = trim * supply * 1e12 / 2
let energy_line_pj = line * supply * 1e12 / 2
let vcm_charge_fc = reference * 1e15 / 2

* core swings of the first conversion, and the C1 nodes' capacitance from the charge that their
* reset draws between the tail turning off and the falling clock edge
let c1_mean = (v(xintegrator.c1p) + v(xintegrator.c1n)) / 2
let output_mean = (v(outp) + v(outn)) / 2
meas tran c1_low min c1_mean from=10n to=12n
meas tran output_low min output_mean from=10n to=12n
let half = supply / 2
meas tran tail_off when v(tail)=$&half fall=1 from=10.2n
meas tran c1_reset_charge integ xintegrator:vdd#branch from=$&tail_off to=12n
let delta_v1_v = supply - c1_low
let delta_v4_v = supply - output_low
let c1_total_ff = c1_reset_charge / (2 * delta_v1_v) * 1e15
print delta_v1_v delta_v4_v c1_total_ff
print energy_pj energy_phase_pj energy_sampler_pj energy_integrator_pj energy_detect_pj energy_trim_pj energy_line_pj vcm_charge_fc
.endc
.end
