* Common-mode detect

.subckt detect_inverter in out vdd vss
* 1u/0.5u: minimum logic with a mid-rail trip
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends detect_inverter

.subckt detect_nor2 a b out vdd vss
* 2u series PMOS against 0.5u NMOS for equal edges
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=2u l=0.13u
xna out a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends detect_nor2

.subckt detect_latch_nor a b out vdd vss
* 4u series PMOS and 2u NMOS: the latch drives the tail, line and ready gates
xpa mid a vdd vdd sg13_lv_pmos w=4u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=4u l=0.13u
xna out a vss vss sg13_lv_nmos w=2u l=0.13u
xnb out b vss vss sg13_lv_nmos w=2u l=0.13u
.ends detect_latch_nor

.subckt cm_detect outp outn amplify zero reset_b cascode tail ready vcmi vdd vss

* sense node: coupling from both outputs, reference step at the amplify edge
* 4.47u square, 30 fF each: 2 Ca against Cr sets the threshold
xcap sense outp cap_cmim w=4.47u l=4.47u
xcan sense outn cap_cmim w=4.47u l=4.47u
* 1.16u square, 2 fF: trips at 0.04 V of output common-mode drop
xcr sense amplify cap_cmim w=1.16u l=1.16u

* first inverter, auto-zeroed, power-gated by a header
* 2u/2u: Miller capacitance small against 2 Ca, settles in the zero pulse
xi1p first sense header vdd sg13_lv_pmos w=2u l=0.13u
xi1n first sense vss vss sg13_lv_nmos w=2u l=0.13u
* 2u header: on in the zero pulse and while integrating
xi1h header header_b vdd vdd sg13_lv_pmos w=2u l=0.13u
* 1u switches: the zero pulse settles the sense node in 150 ps
xzn sense zero first vss sg13_lv_nmos w=1u l=0.13u
xzp sense zero_b first vdd sg13_lv_pmos w=1u l=0.13u
* minimum inverter: one 1u PMOS gate
xzi zero zero_b vdd vss detect_inverter

* second inverter, footer-gated, precharged high in reset
* 1u/1u: light load on the first inverter
xi2p second first vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n second first footer vss sg13_lv_nmos w=1u l=0.13u
* 4u footer: enabled from the delayed amplify edge until the latch sets
xi2f footer running vss vss sg13_lv_nmos w=4u l=0.13u
* 0.5u: restores the second inverter's output in the 2 ns reset
xi2r second reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* stop driver
* 6u/3u: drives the tail and line pull-downs
xi3p stop second vdd vdd sg13_lv_pmos w=6u l=0.13u
xi3n stop second vss vss sg13_lv_nmos w=3u l=0.13u

* reset-dominant latch, 4u/2u NORs and a minimum reset inverter
xir reset_b reset vdd vss detect_inverter
xlq reset held_b held vdd vss detect_latch_nor
xlb stop held held_b vdd vss detect_latch_nor

* enables: amplify delayed past the reference step, and not yet latched
* 4u/2u: amplify_b drives the tail NOR stack
xda1p amplify_b amplify vdd vdd sg13_lv_pmos w=4u l=0.13u
xda1n amplify_b amplify vss vss sg13_lv_nmos w=2u l=0.13u
* minimum gates: delay past the reference step, light loads
xda2 amplify_b amplify_d vdd vss detect_inverter
xen1 amplify_d held_b running_b vdd vss detect_nand2
xen2 running_b running vdd vss detect_inverter
xen3 running zero header_b vdd vss detect_nor2

* tail gate: high while amplifying, pulled low by stop directly
* 12u series PMOS: tail gate up in 60 ps; 16u NMOS: down in 30 ps
xtpa tail_a held vdd vdd sg13_lv_pmos w=12u l=0.13u
xtpb tail_b stop tail_a vdd sg13_lv_pmos w=12u l=0.13u
xtpc tail amplify_b tail_b vdd sg13_lv_pmos w=12u l=0.13u
* 1u: hold the tail low in reset and after the latch sets, no speed needed
xtna tail amplify_b vss vss sg13_lv_nmos w=1u l=0.13u
xtnb tail stop vss vss sg13_lv_nmos w=16u l=0.13u
xtnc tail held vss vss sg13_lv_nmos w=1u l=0.13u

* cascode line to vcmi, so the line's reset draws no charge from vcmi
* 12u: line down by 0.4 V within 30 ps
xls cascode stop vcmi vss sg13_lv_nmos w=12u l=0.13u
* 1u: holds the line once the stop driver has moved it
xlh cascode held vcmi vss sg13_lv_nmos w=1u l=0.13u

* ready once the latch holds the tail and line down
* 2u/1u: drives the ready line to the next stage
xrdp ready held_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xrdn ready held_b vss vss sg13_lv_nmos w=1u l=0.13u

.ends cm_detect

.subckt detect_nand2 a b out vdd vss
* 1u stacked NMOS against 1u PMOS for equal edges
xpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u
xna out a mid vss sg13_lv_nmos w=1u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u
.ends detect_nand2
