* Gain trim capacitors

.subckt trim_switch out unit enable vdd vss
* 4u transmission gate: an enabled unit follows the output reset within about 30 ps at slow, where
* the 1u gate left 0.5 mV of memory; about 2 fF of junction on the output when open
xn out enable unit vss sg13_lv_nmos w=4u l=0.13u
xp out enable_b unit vdd sg13_lv_pmos w=4u l=0.13u
* minimum inverter for the complement, static in use
xi enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u
xip enable_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u
* 0.3u: parks an open unit at VDD, beside the reset level of the output
xpark unit enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends trim_switch

.subckt gain_trim outp outn trim0 trim1 trim2 vdd vss

* binary units a side, 2.05u square: 6.3 fF, about 3% of Co a step
xu0p unit0p vss cap_cmim w=2.05u l=2.05u
xu0n unit0n vss cap_cmim w=2.05u l=2.05u
xu1pa unit1p vss cap_cmim w=2.05u l=2.05u
xu1pb unit1p vss cap_cmim w=2.05u l=2.05u
xu1na unit1n vss cap_cmim w=2.05u l=2.05u
xu1nb unit1n vss cap_cmim w=2.05u l=2.05u
xu2pa unit2p vss cap_cmim w=2.05u l=2.05u
xu2pb unit2p vss cap_cmim w=2.05u l=2.05u
xu2pc unit2p vss cap_cmim w=2.05u l=2.05u
xu2pd unit2p vss cap_cmim w=2.05u l=2.05u
xu2na unit2n vss cap_cmim w=2.05u l=2.05u
xu2nb unit2n vss cap_cmim w=2.05u l=2.05u
xu2nc unit2n vss cap_cmim w=2.05u l=2.05u
xu2nd unit2n vss cap_cmim w=2.05u l=2.05u

* top-plate switches
xs0p outp unit0p trim0 vdd vss trim_switch
xs0n outn unit0n trim0 vdd vss trim_switch
xs1p outp unit1p trim1 vdd vss trim_switch
xs1n outn unit1n trim1 vdd vss trim_switch
xs2p outp unit2p trim2 vdd vss trim_switch
xs2n outn unit2n trim2 vdd vss trim_switch

.ends gain_trim
