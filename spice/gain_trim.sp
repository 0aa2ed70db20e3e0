* Gain trim capacitors

.subckt trim_unit out enable enable_b vdd vss
* 2.05u square: 6.3 fF, about 3% of Co
xunit unit vss cap_cmim w=2.05u l=2.05u
* 1u transmission gate: the same time constant on its one unit as a 4u gate on four, which
* follows the output reset within about 30 ps at slow
xn out enable unit vss sg13_lv_nmos w=1u l=0.13u
xp out enable_b unit vdd sg13_lv_pmos w=1u l=0.13u
* 0.3u: parks an open unit at VDD, beside the reset level of the output
xpark unit enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends trim_unit

.subckt gain_trim outp outn trim0 trim1 trim2 vdd vss

* complements, minimum size and static in use
xi0 trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xip0 trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1 trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xip1 trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2 trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xip2 trim2_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* bit 0: one unit a side, each unit with its own switch so that a bit's parasitics scale with it
xb0p outp trim0 trim0_b vdd vss trim_unit
xb0n outn trim0 trim0_b vdd vss trim_unit

* bit 1: two units a side
xb1pa outp trim1 trim1_b vdd vss trim_unit
xb1pb outp trim1 trim1_b vdd vss trim_unit
xb1na outn trim1 trim1_b vdd vss trim_unit
xb1nb outn trim1 trim1_b vdd vss trim_unit

* bit 2: four units a side
xb2pa outp trim2 trim2_b vdd vss trim_unit
xb2pb outp trim2 trim2_b vdd vss trim_unit
xb2pc outp trim2 trim2_b vdd vss trim_unit
xb2pd outp trim2 trim2_b vdd vss trim_unit
xb2na outn trim2 trim2_b vdd vss trim_unit
xb2nb outn trim2 trim2_b vdd vss trim_unit
xb2nc outn trim2 trim2_b vdd vss trim_unit
xb2nd outn trim2 trim2_b vdd vss trim_unit

.ends gain_trim
