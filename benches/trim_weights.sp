Gain trim weights bench
.include ../spice/gain_trim.sp

.param swing=0.6

* both outputs of every copy driven together from VDD down by the swing in 1 ns
vdrive drive 0 pwl(0 {vdd} 1n {vdd} 2n {vdd-swing})

* one copy a code, pins tied through 1 kOhm
.subckt trim_copy drive bit0 bit1 bit2 vdd vss
vsensep drive sensep 0
vsensen drive sensen 0
rdrivep sensep outp 100
rdriven sensen outn 100
rpin0 bit0 trim0 1k
rpin1 bit1 trim1 1k
rpin2 bit2 trim2 1k
xtrim outp outn trim0 trim1 trim2 vdd vss gain_trim
.ends trim_copy

vsupply vdd 0 {vdd}
xcode0 drive 0 0 0 vdd 0 trim_copy
xcode1 drive vdd 0 0 vdd 0 trim_copy
xcode2 drive 0 vdd 0 vdd 0 trim_copy
xcode3 drive vdd vdd 0 vdd 0 trim_copy
xcode4 drive 0 0 vdd vdd 0 trim_copy
xcode5 drive vdd 0 vdd vdd 0 trim_copy
xcode6 drive 0 vdd vdd vdd 0 trim_copy
xcode7 drive vdd vdd vdd vdd 0 trim_copy

.control
tran 5p 3.5n

* charge drawn from each output over the swing
foreach code 0 1 2 3 4 5 6 7
  foreach side p n
    meas tran q{$code}{$side} integ i(v.xcode{$code}.vsense{$side}) from=0.9n to=3.5n
  end
end
meas tran drive_start find v(drive) at=0.9n
meas tran drive_end find v(drive) at=3.5n
let swing_v = drive_start - drive_end

* capacitance that each code adds to code 000, in fF
let added1p = (q0p - q1p) * 1e15 / swing_v
let added2p = (q0p - q2p) * 1e15 / swing_v
let added3p = (q0p - q3p) * 1e15 / swing_v
let added4p = (q0p - q4p) * 1e15 / swing_v
let added5p = (q0p - q5p) * 1e15 / swing_v
let added6p = (q0p - q6p) * 1e15 / swing_v
let added7p = (q0p - q7p) * 1e15 / swing_v
let added1n = (q0n - q1n) * 1e15 / swing_v
let added2n = (q0n - q2n) * 1e15 / swing_v
let added3n = (q0n - q3n) * 1e15 / swing_v
let added4n = (q0n - q4n) * 1e15 / swing_v
let added5n = (q0n - q5n) * 1e15 / swing_v
let added6n = (q0n - q6n) * 1e15 / swing_v
let added7n = (q0n - q7n) * 1e15 / swing_v

* each code step, both sides
let step1p = added1p
let step2p = added2p - added1p
let step3p = added3p - added2p
let step4p = added4p - added3p
let step5p = added5p - added4p
let step6p = added6p - added5p
let step7p = added7p - added6p
let step1n = added1n
let step2n = added2n - added1n
let step3n = added3n - added2n
let step4n = added4n - added3n
let step5n = added5n - added4n
let step6n = added6n - added5n
let step7n = added7n - added6n

* steps that do not rise, and the worst bit weight against 1 : 2 : 4
let falling_steps = (step1p le 0) + (step2p le 0) + (step3p le 0) + (step4p le 0) + (step5p le 0) + (step6p le 0) + (step7p le 0) + (step1n le 0) + (step2n le 0) + (step3n le 0) + (step4n le 0) + (step5n le 0) + (step6n le 0) + (step7n le 0)
compose weight_errors values abs(added2p / (2 * added1p) - 1) abs(added4p / (4 * added1p) - 1) abs(added2n / (2 * added1n) - 1) abs(added4n / (4 * added1n) - 1)
let weight_error_pct = 100 * vecmax(weight_errors)

* bits and steps, mean of the sides
let bit0_ff = (added1p + added1n) / 2
let bit1_ff = (added2p + added2n) / 2
let bit2_ff = (added4p + added4n) / 2
let step1_ff = (step1p + step1n) / 2
let step2_ff = (step2p + step2n) / 2
let step3_ff = (step3p + step3n) / 2
let step4_ff = (step4p + step4n) / 2
let step5_ff = (step5p + step5n) / 2
let step6_ff = (step6p + step6n) / 2
let step7_ff = (step7p + step7n) / 2
print swing_v bit0_ff bit1_ff bit2_ff step1_ff step2_ff step3_ff step4_ff step5_ff step6_ff step7_ff falling_steps weight_error_pct
.endc
.end
