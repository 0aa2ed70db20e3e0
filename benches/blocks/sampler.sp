Sampler block bench
.include ../../spice/sampler.sp

* vtop_level at or below zero takes the corner's level from the supply and temperature
.param vtop_level=0 vtop_step=0.1 step_lead=1.2n
.param separation=40p gap=20p edge=40p period=4n first=2n
.param amplitude=33m frequency=31.25meg dc_level=16.5m
.param stop_high_from=87.9n stop_high_to=1087.9n stop_low_from=1097n stop_low_to=2096.5n
.option method=gear reltol=1e-4

* supplies and references
vsupply vdd 0 {vdd}
vcmsource vcm_source 0 {vdd/2}
rcm vcm_source vcm 20
* vtop through 200 ohm: the replica level, 0.1 V low from the start of sampling, is stepped up
* 1.2 ns before the clock edge
vstep step 0 PULSE(0 1 {first+2n+gap} {edge} {edge} {2n-step_lead-gap-edge} {period})
bvtop vtop_source 0 V=(vtop_level > 0 ? vtop_level : ({vdd} < 1.1 ? (temper > 50 ? 0.45 : 0.55) :
+ ({vdd} > 1.3 ? (temper > 50 ? 0.33 : 0.45) : 0.44))) - vtop_step*v(step)*v(running)
vvtopsense vtop_source vtop_sense 0
rvtop vtop_sense vtop 200

* Clock stops: running is 0 inside each stop, which holds every phase at its level there. The stop
* low ends inside the replica interval, so that the first conversion after it still sees the vtop step.
bstopped stopped 0 V=(time > stop_high_from && time < stop_high_to) ? 1 :
+ ((time > stop_low_from && time < stop_low_to) ? -1 : 0)
brunning running 0 V=v(stopped) == 0 ? 1 : 0

* Phases with 40 ps edges: sample_early falls at the clock edge, sample 40 ps later and amplify 20 ps
* after that, the least spacing that the phase generator gives at any corner
vpearly pulse_early 0 PULSE({vdd} 0 {first} {edge} {edge} {2n+gap-edge} {period})
vpsample pulse_sample 0 PULSE({vdd} 0 {first+separation} {edge} {edge} {2n+gap-edge-separation} {period})
vpamplify pulse_amplify 0 PULSE(0 {vdd} {first+separation+gap} {edge} {edge} {2n-separation-gap-edge} {period})
bearly drive_early 0 V=v(stopped) > 0.5 ? 0 : (v(stopped) < -0.5 ? {vdd} : v(pulse_early))
bsample drive_sample 0 V=v(stopped) > 0.5 ? 0 : (v(stopped) < -0.5 ? {vdd} : v(pulse_sample))
bsampleb drive_sample_b 0 V={vdd}-v(drive_sample)
bamplify drive_amplify 0 V=v(stopped) > 0.5 ? {vdd} : (v(stopped) < -0.5 ? 0 : v(pulse_amplify))
bamplifyb drive_amplify_b 0 V={vdd}-v(drive_amplify)
vearlysense drive_early sample_early 0
vsamplesense drive_sample sample 0
vsamplebsense drive_sample_b sample_b 0
vamplifysense drive_amplify amplify 0
vamplifybsense drive_amplify_b amplify_b 0

* Inputs through 100 ohm: zero for three conversions, +dc_level, -dc_level, 16 conversions of the
* sine with the first sample on its zero crossing, then +dc_level through both clock stops
bdiff diff 0 V=time < 19n ? (time < 11n ? 0 : (time < 15n ? dc_level : -dc_level)) :
+ (time < 83n ? amplitude*sin(2*pi*frequency*(time-22.02n)) : dc_level)
binp inp_source 0 V={vdd/2}+v(diff)/2
binn inn_source 0 V={vdd/2}-v(diff)/2
rinp inp_source inp 100
rinn inn_source inn 100

xdut inp inn vcm vtop gate_p gate_n sample sample_b sample_early amplify amplify_b vdd 0 sampler

* Integrator pair as the gate load: drains fall from VDD to 0.3 V during amplify so that Cgd acts,
* and stay at VDD through the clock stops
vpdrain pulse_drain 0 PULSE({vdd} 0.3 {first+300p} 700p 300p 500p {period})
bdrain drain 0 V=v(running) > 0.5 ? v(pulse_drain) : {vdd}
vpairsource pair_source 0 0.02
xloadp1 drain gate_p pair_source 0 sg13_lv_nmos w=20u l=0.25u ng=4
xloadp2 drain gate_p pair_source 0 sg13_lv_nmos w=20u l=0.25u ng=4
xloadp3 drain gate_p pair_source 0 sg13_lv_nmos w=20u l=0.25u ng=4
xloadp4 drain gate_p pair_source 0 sg13_lv_nmos w=20u l=0.25u ng=4
xloadn1 drain gate_n pair_source 0 sg13_lv_nmos w=20u l=0.25u ng=4
xloadn2 drain gate_n pair_source 0 sg13_lv_nmos w=20u l=0.25u ng=4
xloadn3 drain gate_n pair_source 0 sg13_lv_nmos w=20u l=0.25u ng=4
xloadn4 drain gate_n pair_source 0 sg13_lv_nmos w=20u l=0.25u ng=4
xwirep gate_p 0 cparasitic c=10f
xwiren gate_n 0 cparasitic c=10f

* probes
bamplitude amplitude_level 0 V=amplitude
bgatediff gate_diff 0 V=v(gate_p)-v(gate_n)
bgatecm gate_cm 0 V=(v(gate_p)+v(gate_n))/2
binputdiff input_diff 0 V=v(inp)-v(inn)
bbottomerror bottom_error 0 V=max(abs(v(xdut.bottom_p)-v(vcm)), abs(v(xdut.bottom_n)-v(vcm)))

.control
save vdd amplitude_level gate_diff gate_cm input_diff bottom_error vtop vcm inp inn gate_p gate_n xdut.bottom_p xdut.bottom_n
+ xdut.top_line xdut.input_line xdut.hold_line sample sample_early amplify
+ pulse_early pulse_sample pulse_amplify drive_sample_b drive_amplify_b
+ i(vsupply) i(vcmsource) i(vvtopsense) i(vearlysense) i(vsamplesense) i(vsamplebsense)
+ i(vamplifysense) i(vamplifybsense)
+ @n.xdut.xinp.nsg13_lv_nmos[vth] @n.xdut.xinn.nsg13_lv_nmos[vth]
+ @n.xdut.xtopshort.nsg13_lv_nmos[vth] @n.xdut.xtopp.nsg13_lv_nmos[vth] @n.xdut.xtopn.nsg13_lv_nmos[vth]
+ @n.xdut.xholdp.nsg13_lv_nmos[vth] @n.xdut.xholdn.nsg13_lv_nmos[vth]
+ @n.xdut.xtoprestore.nsg13_lv_nmos[vth] @n.xdut.xinputrestore.nsg13_lv_nmos[vth]
+ @n.xdut.xholdrestore.nsg13_lv_nmos[vth] xdut.restore_line
tran 1p 90n 0 10p

let supply = v(vdd)[0]
let half = supply/2
echo "running the sampler bench at vdd = $&supply"

* Sampled input and gate differential of conversion k: the clock rises at 2 ns + 4 ns k,
* sample_early crosses VDD/2 20 ps later, and mid-amplify is 1.1 ns to 1.4 ns after the edge,
* where the load's drains are flat
define edge_at(k) 2e-9 + 4e-9*k

* attenuation from the +dc_level and -dc_level conversions
foreach k 3 4
  let at = edge_at($k) + 20e-12
  let from = edge_at($k) + 1.1e-9
  let to = edge_at($k) + 1.4e-9
  set at_s = "$&at"
  set from_s = "$&from"
  set to_s = "$&to"
  meas tran vin_$k find v(input_diff) at=$at_s
  meas tran gate_$k avg v(gate_diff) from=$from_s to=$to_s
end
let alpha = -(gate_3 - gate_4)/(vin_3 - vin_4)
echo "alpha = $&alpha"
set alpha_value = "$&alpha"

* offset from the zero-input conversion
meas tran gate_zero avg v(gate_diff) from=11.1n to=11.4n
let offset_uv = abs(gate_zero/alpha)*1e6
echo "offset_uv = $&offset_uv"

* gate common mode: vtop before the opening, after the opening and at mid-amplify
meas tran vtop_before find v(vtop) at=9.99n
meas tran cm_open find v(gate_cm) at=10.28n
meas tran cm_amplify avg v(gate_cm) from=11.1n to=11.4n
let gate_cm_open_mv = (cm_open - vtop_before)*1e3
let gate_cm_step_mv = (cm_amplify - vtop_before)*1e3
echo "vtop_v = $&vtop_before"
echo "gate_cm_open_mv = $&gate_cm_open_mv"
echo "gate_cm_step_mv = $&gate_cm_step_mv"

* sine: sampled differential against the port differential when sample_early crosses VDD/2
let worst = 0
let worst_cm = 0
let least_cm = 1
foreach k 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let at = edge_at($k) + 20e-12
  let before = edge_at($k) - 10e-12
  let from = edge_at($k) + 1.1e-9
  let to = edge_at($k) + 1.4e-9
  set at_s = "$&at"
  set before_s = "$&before"
  set from_s = "$&from"
  set to_s = "$&to"
  unlet vin gate cm top
  meas tran vin find v(input_diff) at=$at_s > /dev/null
  meas tran gate avg v(gate_diff) from=$from_s to=$to_s > /dev/null
  meas tran cm avg v(gate_cm) from=$from_s to=$to_s > /dev/null
  meas tran top find v(vtop) at=$before_s > /dev/null
  let error = abs(-gate/alpha - vin)
  let worst = (error + worst + abs(error - worst))/2
  let step = cm - top
  let worst_cm = (step + worst_cm + abs(step - worst_cm))/2
  let least_cm = (step + least_cm - abs(step - least_cm))/2
  let error_uv = error*1e6
  echo "conversion $k: input $&vin, error_uv $&error_uv"
end
let sample_error_pct = 100*worst/v(amplitude_level)[0]
let sample_error_uv = worst*1e6
let gate_cm_spread_mv = (worst_cm - least_cm)*1e3
echo "sample_error_pct = $&sample_error_pct"
echo "sample_error_uv = $&sample_error_uv"
echo "gate_cm_spread_mv = $&gate_cm_spread_mv"

* Bottom plates within 1 mV of vcm, from amplify crossing VDD/2. The window ends where the
* drains start to fall, and a plate still outside 1 mV there adds 1 ns so that the miss shows.
let settle = 0
foreach k 3 4 7 11 15 19
  let from = edge_at($k)
  let to = edge_at($k) + 0.3e-9
  set from_s = "$&from"
  set to_s = "$&to"
  unlet amplify_at settled_at left
  meas tran amplify_at when v(amplify)=$&half rise=1 from=$from_s to=$to_s > /dev/null
  meas tran settled_at when v(bottom_error)=1m fall=last from=$from_s to=$to_s > /dev/null
  meas tran left find v(bottom_error) at=$to_s > /dev/null
  let took = settled_at - amplify_at + 1e-9*(left gt 1e-3)
  let settle = (took + settle + abs(took - settle))/2
end
let bottom_settle_ps = settle*1e12
echo "bottom_settle_ps = $&bottom_settle_ps"

* line levels above the level each switch passes, and the top line's fall after sample_early
meas tran top_high find v(xdut.top_line) at=9.9n
meas tran input_high find v(xdut.input_line) at=9.9n
meas tran hold_high find v(xdut.hold_line) at=11n
meas tran vcm_level find v(vcm) at=11n
let top_kick_v = top_high - vtop_before
let input_kick_v = input_high - vcm_level
let hold_kick_v = hold_high - vcm_level
echo "top_kick_v = $&top_kick_v"
echo "input_kick_v = $&input_kick_v"
echo "hold_kick_v = $&hold_kick_v"
let top_middle = vtop_before + top_kick_v/2
meas tran early_at when v(sample_early)=$&half fall=1 from=9.9n to=10.2n
meas tran top_at when v(xdut.top_line)=$&top_middle fall=1 from=9.9n to=10.2n
let top_fall_ps = (top_at - early_at)*1e12
echo "top_fall_ps = $&top_fall_ps"

* Opening order: the top plates must be off before the input switches open and before the
* bottom plates are taken to vcm. Each switch is off where its gate crosses source plus threshold.
meas tran vth_short find @n.xdut.xtopshort.nsg13_lv_nmos[vth] at=9.99n
meas tran vth_input find @n.xdut.xinp.nsg13_lv_nmos[vth] at=9.99n
meas tran vth_hold find @n.xdut.xholdp.nsg13_lv_nmos[vth] at=11n
let top_off_level = vtop_before + vth_short
let input_off_level = vcm_level + vth_input
let hold_on_level = vcm_level + vth_hold
meas tran top_off_at when v(xdut.top_line)=$&top_off_level fall=1 from=9.9n to=10.3n
meas tran input_off_at when v(xdut.input_line)=$&input_off_level fall=1 from=9.9n to=10.3n
meas tran hold_on_at when v(xdut.hold_line)=$&hold_on_level rise=1 from=9.9n to=10.3n
let open_order_ps = (input_off_at - top_off_at)*1e12
let hold_order_ps = (hold_on_at - top_off_at)*1e12
echo "open_order_ps = $&open_order_ps"
echo "hold_order_ps = $&hold_order_ps"

* Overdrive of each mid-rail switch while on, from the device's own threshold with body effect,
* over the DC and sine conversions. The source is the lower of the two channel terminals, and
* each window starts 0.2 ns after its phase so that the kicked lines have risen.
let window = (time gt 12.1e-9) * (time lt 82e-9)
let position = time - 2e-9 - 4e-9*floor((time - 2e-9)/4e-9)
let on_sample = (position gt 2.25e-9) * (position lt 3.99e-9) * window
let on_early = on_sample
let on_amplify = (position gt 0.3e-9) * (position lt 1.95e-9) * window
let off = 10
let low_inp = (v(inp) + v(xdut.bottom_p) - abs(v(inp) - v(xdut.bottom_p)))/2
let low_inn = (v(inn) + v(xdut.bottom_n) - abs(v(inn) - v(xdut.bottom_n)))/2
let low_gates = (v(gate_p) + v(gate_n) - abs(v(gate_p) - v(gate_n)))/2
let low_topp = (v(gate_p) + v(vtop) - abs(v(gate_p) - v(vtop)))/2
let low_topn = (v(gate_n) + v(vtop) - abs(v(gate_n) - v(vtop)))/2
let low_holdp = (v(xdut.bottom_p) + v(vcm) - abs(v(xdut.bottom_p) - v(vcm)))/2
let low_holdn = (v(xdut.bottom_n) + v(vcm) - abs(v(xdut.bottom_n) - v(vcm)))/2
let od_inp = v(xdut.input_line) - low_inp - @n.xdut.xinp.nsg13_lv_nmos[vth] + off*(1 - on_sample)
let od_inn = v(xdut.input_line) - low_inn - @n.xdut.xinn.nsg13_lv_nmos[vth] + off*(1 - on_sample)
let od_short = v(xdut.top_line) - low_gates - @n.xdut.xtopshort.nsg13_lv_nmos[vth] + off*(1 - on_early)
let od_topp = v(xdut.top_line) - low_topp - @n.xdut.xtopp.nsg13_lv_nmos[vth] + off*(1 - on_early)
let od_topn = v(xdut.top_line) - low_topn - @n.xdut.xtopn.nsg13_lv_nmos[vth] + off*(1 - on_early)
let od_holdp = v(xdut.hold_line) - low_holdp - @n.xdut.xholdp.nsg13_lv_nmos[vth] + off*(1 - on_amplify)
let od_holdn = v(xdut.hold_line) - low_holdn - @n.xdut.xholdn.nsg13_lv_nmos[vth] + off*(1 - on_amplify)
let od_restore_top = v(xdut.restore_line) - v(vtop) - @n.xdut.xtoprestore.nsg13_lv_nmos[vth] + off*(1 - on_amplify)
let od_restore_input = v(xdut.hold_line) - v(vcm) - @n.xdut.xinputrestore.nsg13_lv_nmos[vth] + off*(1 - on_amplify)
let od_restore_hold = v(xdut.input_line) - v(vcm) - @n.xdut.xholdrestore.nsg13_lv_nmos[vth] + off*(1 - on_sample)
let min_overdrive_v = off
foreach switch od_inp od_inn od_short od_topp od_topn od_holdp od_holdn od_restore_top od_restore_input od_restore_hold
  let least = vecmin($switch)
  echo "$switch = $&least"
  let min_overdrive_v = (least + min_overdrive_v - abs(least - min_overdrive_v))/2
end
echo "min_overdrive_v = $&min_overdrive_v"

* Largest gate-channel voltage over the same conversions, and the gate-drain voltage of each
* restore device while off, against VDD + 10 %
let stress_top = (v(xdut.top_line) - low_gates) * window
let stress_input = (v(xdut.input_line) - (low_inp + low_inn - abs(low_inp - low_inn))/2) * window
let stress_hold = (v(xdut.hold_line) - (low_holdp + low_holdn - abs(low_holdp - low_holdn))/2) * window
let stress_restore = (v(xdut.restore_line) - v(vtop)) * window
let oxide_max_v = 0
foreach stress stress_top stress_input stress_hold stress_restore
  let most = vecmax($stress)
  let oxide_max_v = (oxide_max_v + most + abs(oxide_max_v - most))/2
end
let oxide_limit_v = 1.1*supply
echo "oxide_max_v = $&oxide_max_v"
echo "oxide_limit_v = $&oxide_limit_v"

* Energy over eight steady periods from 50 ns: the supply pin, and each phase pin while its driver's
* pull-up conducts (rising edge and high level), which a CMOS driver draws from VDD
meas tran charge_supply integ i(vsupply) from=50n to=82n > /dev/null
let shape_early = v(pulse_early)
let shape_sample = v(pulse_sample)
let shape_sampleb = v(drive_sample_b)
let shape_amplify = v(pulse_amplify)
let shape_amplifyb = v(drive_amplify_b)
let phase_charge = 0
foreach phase early sample sampleb amplify amplifyb
  let pulling_up = (shape_{$phase} gt 1e-3*supply) * (deriv(shape_{$phase}) gt -1e6)
  let drawn = i(v{$phase}sense) * pulling_up
  meas tran charge_$phase integ drawn from=50n to=82n > /dev/null
  let load_ff = charge_$phase/8/supply*1e15
  echo "{$phase}_load_ff = $&load_ff"
  let phase_charge = phase_charge + charge_$phase
end
let supply_energy_fj = -charge_supply/8*supply*1e15
let phase_energy_fj = phase_charge/8*supply*1e15
let energy_fj = supply_energy_fj + phase_energy_fj
echo "supply_energy_fj = $&supply_energy_fj"
echo "phase_energy_fj = $&phase_energy_fj"
echo "energy_fj = $&energy_fj"

* net charge a period from vcm and vtop
meas tran charge_vcm integ i(vcmsource) from=50n to=82n > /dev/null
meas tran charge_vtop integ i(vvtopsense) from=50n to=82n > /dev/null
let vcm_charge_fc = -charge_vcm/8*1e15
let vtop_charge_fc = charge_vtop/8*1e15
echo "vcm_charge_fc = $&vcm_charge_fc"
echo "vtop_charge_fc = $&vtop_charge_fc"

* Rerun with a 1 us clock stop high, then one low, each followed by two conversions
tran 20p 2100n

* supply and phase pin current over the last 100 ns of each stop
let idle_high = 0
let idle_low = 0
foreach pin vsupply vearlysense vsamplesense vsamplebsense vamplifysense vamplifybsense
  unlet pin_current
  meas tran pin_current avg i($pin) from=987n to=1087n > /dev/null
  let idle_high = idle_high + abs(pin_current)
  unlet pin_current
  meas tran pin_current avg i($pin) from=1996n to=2096n > /dev/null
  let idle_low = idle_low + abs(pin_current)
  let pin_na = pin_current*1e9
  echo "idle low from $pin: $&pin_na nA"
end
let idle_high_na = idle_high*1e9
let idle_low_na = idle_low*1e9
echo "idle_high_na = $&idle_high_na"
echo "idle_low_na = $&idle_low_na"

* first conversion after each stop against a steady conversion at the same input
meas tran gate_steady_high avg v(gate_diff) from=87.1n to=87.4n
meas tran gate_after_high avg v(gate_diff) from=1091.1n to=1091.4n
meas tran gate_steady_low avg v(gate_diff) from=1095.1n to=1095.4n
meas tran gate_after_low avg v(gate_diff) from=2099.1n to=2099.4n
let after_stop_high_uv = abs(gate_after_high - gate_steady_high)/$alpha_value*1e6
let after_stop_low_uv = abs(gate_after_low - gate_steady_low)/$alpha_value*1e6
echo "after_stop_high_uv = $&after_stop_high_uv"
echo "after_stop_low_uv = $&after_stop_low_uv"
.endc

.end
