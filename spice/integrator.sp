* Cascoded integrator core

.subckt integrator gate_p gate_n outp outn vtop cascode tail output_reset_b bias vdd vss

* input pair, four matched instances a side
* 32u/0.13u each: most current per gate capacitance, 0.5 mA a side at ss 105 C for the integration time
xmp1 c1p gate_p source vss sg13_lv_nmos w=32u l=0.13u ng=8
xmp2 c1p gate_p source vss sg13_lv_nmos w=32u l=0.13u ng=8
xmp3 c1p gate_p source vss sg13_lv_nmos w=32u l=0.13u ng=8
xmp4 c1p gate_p source vss sg13_lv_nmos w=32u l=0.13u ng=8
xmn1 c1n gate_n source vss sg13_lv_nmos w=32u l=0.13u ng=8
xmn2 c1n gate_n source vss sg13_lv_nmos w=32u l=0.13u ng=8
xmn3 c1n gate_n source vss sg13_lv_nmos w=32u l=0.13u ng=8
xmn4 c1n gate_n source vss sg13_lv_nmos w=32u l=0.13u ng=8

* neutralization, C1 of each side onto the opposite gate
* 5.6u square, 32 fF: cancels the pair's Cgd, which cut the C1 term by a quarter
xneutralp c1p gate_n cap_cmim w=5.6u l=5.6u
xneutraln c1n gate_p cap_cmim w=5.6u l=5.6u

* tail switch
* 30u/0.13u: about 30 mV drop at 2 mA in deep triode
xtail source tail vss vss sg13_lv_nmos w=30u l=0.13u ng=6

* cascode pair, p side into outp so the gain is non-inverting
* 64u/0.13u: low density, so C1 keeps little of the differential at the stop
xcp outp line c1p vss sg13_lv_nmos w=64u l=0.13u ng=16
xcn outn line c1n vss sg13_lv_nmos w=64u l=0.13u ng=16

* C1, sixteen 20 fF units a side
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

* C2, one unit a side
xc2p outp vss cap_cmim w=3.6u l=3.6u
xc2n outn vss cap_cmim w=3.6u l=3.6u

* C1 reset to VDD whenever the tail is off
* 3u: C1 back at VDD within 1.5 ns at slow, so the cascodes are cut off through the hold
xrc1p c1p tail vdd vdd sg13_lv_pmos w=3u l=0.13u
xrc1n c1n tail vdd vdd sg13_lv_pmos w=3u l=0.13u

* output reset at the amplify edge, with a short across the outputs
* 12u to VDD and 8u across: the held differential falls below 1 mV within the pulse at slow
xrop outp output_reset_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xron outn output_reset_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xroshort outp output_reset_b outn vdd sg13_lv_pmos w=8u l=0.13u ng=2

* bias complement
xbiasp bias_b bias vdd vdd sg13_lv_pmos w=1u l=0.13u
xbiasn bias_b bias vss vss sg13_lv_nmos w=0.5u l=0.13u

* beta1 step drive, low in the bias pulse
* 8u/4u: the 400 fF step settles within 0.2 ns of the pulse end
xstepp step bias vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xstepn step bias vss vss sg13_lv_nmos w=4u l=0.13u

* reference replica, pair length, on only in the bias pulse
* 160u: about 1 uA/um, near the threshold, so the overdrive comes from the step
xreplica vtop vtop replica_source vss sg13_lv_nmos w=160u l=0.13u ng=40
* 8u: under 10 mV across the switch
xreplicaswitch replica_source bias vss vss sg13_lv_nmos w=8u l=0.13u
* 4u/0.5u: twice the 2u source, which left the joined top plates 0.14 V short of the replica at slow;
* they still end about 31 mV from the replica's own level (gain bench, reference_error_mv)
xreplicasource vtop bias_b vdd vdd sg13_lv_pmos w=4u l=0.5u

* beta1 step, twenty-four 20 fF units onto the joined top plates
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
xcb13 vtop step cap_cmim w=3.6u l=3.6u
xcb14 vtop step cap_cmim w=3.6u l=3.6u
xcb15 vtop step cap_cmim w=3.6u l=3.6u
xcb16 vtop step cap_cmim w=3.6u l=3.6u
xcb17 vtop step cap_cmim w=3.6u l=3.6u
xcb18 vtop step cap_cmim w=3.6u l=3.6u
xcb19 vtop step cap_cmim w=3.6u l=3.6u
xcb20 vtop step cap_cmim w=3.6u l=3.6u
xcb21 vtop step cap_cmim w=3.6u l=3.6u
xcb22 vtop step cap_cmim w=3.6u l=3.6u
xcb23 vtop step cap_cmim w=3.6u l=3.6u
xcb24 vtop step cap_cmim w=3.6u l=3.6u

* cascode line: eight units stepped by the detect's cascode drive, four fixed
xcl1 line cascode cap_cmim w=3.6u l=3.6u
xcl2 line cascode cap_cmim w=3.6u l=3.6u
xcl3 line cascode cap_cmim w=3.6u l=3.6u
xcl4 line cascode cap_cmim w=3.6u l=3.6u
xcl5 line cascode cap_cmim w=3.6u l=3.6u
xcl6 line cascode cap_cmim w=3.6u l=3.6u
xcl7 line cascode cap_cmim w=3.6u l=3.6u
xcl8 line cascode cap_cmim w=3.6u l=3.6u
xcf1 line vss cap_cmim w=3.6u l=3.6u
xcf2 line vss cap_cmim w=3.6u l=3.6u
xcf3 line vss cap_cmim w=3.6u l=3.6u
xcf4 line vss cap_cmim w=3.6u l=3.6u

* line replica, cascode length, sets the line's hold level in the bias pulse
* 24u: about 2 uA/um, so the hold level sits just below the cascodes' threshold
xlinereplica line line line_source vss sg13_lv_nmos w=24u l=0.13u ng=6
xlineswitch line_source bias vss vss sg13_lv_nmos w=2u l=0.13u
* 1u/0.5u: about 50 uA into the line replica in the pulse, so the line settles from below in a few conversions
xlinesource line bias_b vdd vdd sg13_lv_pmos w=1u l=0.5u

.ends integrator
