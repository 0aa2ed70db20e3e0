* Cascoded integrator core

.subckt integrator gate_p gate_n outp outn vtop cascode tail output_reset_b bias step_b vdd vss

* input pair, four matched instances a side
* 28u/0.18u: 20 um2 a side for offset, and about 0.6 mA a side at mid-integration (typical)
xmp1 c1p gate_p source vss sg13_lv_nmos w=28u l=0.18u ng=5
xmp2 c1p gate_p source vss sg13_lv_nmos w=28u l=0.18u ng=5
xmp3 c1p gate_p source vss sg13_lv_nmos w=28u l=0.18u ng=5
xmp4 c1p gate_p source vss sg13_lv_nmos w=28u l=0.18u ng=5
xmn1 c1n gate_n source vss sg13_lv_nmos w=28u l=0.18u ng=5
xmn2 c1n gate_n source vss sg13_lv_nmos w=28u l=0.18u ng=5
xmn3 c1n gate_n source vss sg13_lv_nmos w=28u l=0.18u ng=5
xmn4 c1n gate_n source vss sg13_lv_nmos w=28u l=0.18u ng=5

* neutralization, C1 of each side onto the opposite gate
* 5.6u square, 48 fF: about the pair's own Cgd (0.6 fF/um), so the differential Miller loss cancels
xneutralp c1p gate_n cap_cmim w=5.6u l=5.6u
xneutraln c1n gate_p cap_cmim w=5.6u l=5.6u

* gate boost from the tail drive
* 7.2u square, 80 fF: lifts both gates by about 0.07 VDD as the tail rises, which offsets the
* common-mode drop that the source edge, Cgd and the neutralization give up to mid-integration
xboostp gate_p tail cap_cmim w=7.2u l=7.2u
xboostn gate_n tail cap_cmim w=7.2u l=7.2u

* tail switch
* 20u: about 30 ohm, under 0.1 V at mid-integration at ss, 1.08 V, -40 C, where the tail's
* gate reaches only about 0.9 V. The drop is common mode only, so it costs no differential gm.
xtail source tail vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* cascode pair, p side into outp so the gain is non-inverting
* 24u: small turn-on charge on the line and little drain capacitance on the outputs
xcp outp line c1p vss sg13_lv_nmos w=24u l=0.13u ng=6
xcn outn line c1n vss sg13_lv_nmos w=24u l=0.13u ng=6

* C1, twenty 20 fF units a side: C1 about 1.8 times Co with the wiring
xc1p1 c1p vss cap_cmim w=3.6u l=3.6u
xc1p2 c1p vss cap_cmim w=3.6u l=3.6u
xc1p3 c1p vss cap_cmim w=3.6u l=3.6u
xc1p4 c1p vss cap_cmim w=3.6u l=3.6u
xc1p5 c1p vss cap_cmim w=3.6u l=3.6u
xc1p6 c1p vss cap_cmim w=3.6u l=3.6u
xc1p7 c1p vss cap_cmim w=3.6u l=3.6u
xc1p8 c1p vss cap_cmim w=3.6u l=3.6u
xc1p9 c1p vss cap_cmim w=3.6u l=3.6u
xc1p10 c1p vss cap_cmim w=3.6u l=3.6u
xc1p11 c1p vss cap_cmim w=3.6u l=3.6u
xc1p12 c1p vss cap_cmim w=3.6u l=3.6u
xc1p13 c1p vss cap_cmim w=3.6u l=3.6u
xc1p14 c1p vss cap_cmim w=3.6u l=3.6u
xc1p15 c1p vss cap_cmim w=3.6u l=3.6u
xc1p16 c1p vss cap_cmim w=3.6u l=3.6u
xc1p17 c1p vss cap_cmim w=3.6u l=3.6u
xc1p18 c1p vss cap_cmim w=3.6u l=3.6u
xc1p19 c1p vss cap_cmim w=3.6u l=3.6u
xc1p20 c1p vss cap_cmim w=3.6u l=3.6u
xc1n1 c1n vss cap_cmim w=3.6u l=3.6u
xc1n2 c1n vss cap_cmim w=3.6u l=3.6u
xc1n3 c1n vss cap_cmim w=3.6u l=3.6u
xc1n4 c1n vss cap_cmim w=3.6u l=3.6u
xc1n5 c1n vss cap_cmim w=3.6u l=3.6u
xc1n6 c1n vss cap_cmim w=3.6u l=3.6u
xc1n7 c1n vss cap_cmim w=3.6u l=3.6u
xc1n8 c1n vss cap_cmim w=3.6u l=3.6u
xc1n9 c1n vss cap_cmim w=3.6u l=3.6u
xc1n10 c1n vss cap_cmim w=3.6u l=3.6u
xc1n11 c1n vss cap_cmim w=3.6u l=3.6u
xc1n12 c1n vss cap_cmim w=3.6u l=3.6u
xc1n13 c1n vss cap_cmim w=3.6u l=3.6u
xc1n14 c1n vss cap_cmim w=3.6u l=3.6u
xc1n15 c1n vss cap_cmim w=3.6u l=3.6u
xc1n16 c1n vss cap_cmim w=3.6u l=3.6u
xc1n17 c1n vss cap_cmim w=3.6u l=3.6u
xc1n18 c1n vss cap_cmim w=3.6u l=3.6u
xc1n19 c1n vss cap_cmim w=3.6u l=3.6u
xc1n20 c1n vss cap_cmim w=3.6u l=3.6u

* C2, one unit a side, matched to the C1 units; the trim adds to it
xc2p outp vss cap_cmim w=3.6u l=3.6u
xc2n outn vss cap_cmim w=3.6u l=3.6u

* C1 reset to VDD whenever the tail is off
* 4u: C1 back at VDD within 1.5 ns at slow
xrc1p c1p tail vdd vdd sg13_lv_pmos w=4u l=0.13u
xrc1n c1n tail vdd vdd sg13_lv_pmos w=4u l=0.13u

* output reset with a short across the outputs
* 10u to VDD and 16u across: outputs within 1 mV of each other 0.1 ns after the tail edge at slow
xrop outp output_reset_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xron outn output_reset_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xroshort outp output_reset_b outn vdd sg13_lv_pmos w=8u l=0.13u ng=2

* beta1 step drive, low from the falling clock to the end of the bias pulse
* The step falls while vtop is still apart from the plates, so the replica settles the joined
* plates from above, where it is fast.
* 4u/2u: the step settles within 0.3 ns of the pulse edges
xstepp step step_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xstepn step step_b vss vss sg13_lv_nmos w=2u l=0.13u

* reference replica at the pair length, on only in the bias pulse
* 160u: about 0.9 uA/um at typical, where its level moves little with its current
xreplica vtop vtop replica_source vss sg13_lv_nmos w=160u l=0.18u ng=32
* 20u: the first discharge from above draws several mA
xreplicaswitch replica_source bias vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* replica current
* The reference is an NMOS at full gate drive, whose current holds within about 15% at typical,
* slow and fast, where a resistor or a PMOS from VDD gives 0.6 to 1.5 times. 1u/2u sets about
* 55 uA at typical, and the 20u mirror gives the replica about 280 uA, which settles the 2.5 pF
* of joined plates within the 0.5 ns pulse.
xreplicareference reference_gate bias vss vss sg13_lv_nmos w=1u l=2u
xreplicadiode reference_gate reference_gate vdd vdd sg13_lv_pmos w=4u l=0.5u
xreplicasource vtop reference_gate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=8

* Hold vtop near VDD while the clock is stopped, so the replica settles the joined
* plates from above, where it is fastest. Under 1 uA, about 0.2 mV a cycle.
xpark vtop vss vdd vdd sg13_lv_pmos w=0.3u l=10u

* beta1 step, twelve 20 fF units onto the joined top plates
xcb1 vtop step cap_cmim w=3.6u l=3.6u
xcb2 vtop step cap_cmim w=3.6u l=3.6u
xcb3 vtop step cap_cmim w=3.6u l=3.6u
xcb4 vtop step cap_cmim w=3.6u l=3.6u
xcb5 vtop step cap_cmim w=3.6u l=3.6u
xcb6 vtop step cap_cmim w=3.6u l=3.6u
xcb7 vtop step cap_cmim w=3.6u l=3.6u
xcb8 vtop step cap_cmim w=3.6u l=3.6u
xcb9 vtop step cap_cmim w=3.6u l=3.6u
xcb10 vtop step cap_cmim w=3.6u l=3.6u
xcb11 vtop step cap_cmim w=3.6u l=3.6u
xcb12 vtop step cap_cmim w=3.6u l=3.6u

* cascode line: four units stepped by the cascode drive, four fixed
xcl1 line cascode cap_cmim w=3.6u l=3.6u
xcl2 line cascode cap_cmim w=3.6u l=3.6u
xcl3 line cascode cap_cmim w=3.6u l=3.6u
xcl4 line cascode cap_cmim w=3.6u l=3.6u
xcf1 line vss cap_cmim w=3.6u l=3.6u
xcf2 line vss cap_cmim w=3.6u l=3.6u
xcf3 line vss cap_cmim w=3.6u l=3.6u
xcf4 line vss cap_cmim w=3.6u l=3.6u

* line replica at the cascodes' density, on only in the bias pulse
* 4u on about 55 uA from the mirror: C1 ends at 0.25 V (slow) to 0.32 V (fast)
xlinereplica line line line_source vss sg13_lv_nmos w=4u l=0.13u
xlineswitch line_source bias vss vss sg13_lv_nmos w=2u l=0.13u
xlinesource line reference_gate vdd vdd sg13_lv_pmos w=4u l=0.5u

.ends integrator
