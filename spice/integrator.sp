* Cascoded integrator core

.subckt integrator gate_p gate_n outp outn vcmi cascode tail boost reset_b bias vdd vss

* input pair, four matched instances a side
* 40u/0.25u each: 40 um2 a side for 1.4 mV pair offset, W/L for 0.5 mA at 0.17 V overdrive
xmp1 c1p gate_p source vss sg13_lv_nmos w=40u l=0.25u ng=8
xmp2 c1p gate_p source vss sg13_lv_nmos w=40u l=0.25u ng=8
xmp3 c1p gate_p source vss sg13_lv_nmos w=40u l=0.25u ng=8
xmp4 c1p gate_p source vss sg13_lv_nmos w=40u l=0.25u ng=8
xmn1 c1n gate_n source vss sg13_lv_nmos w=40u l=0.25u ng=8
xmn2 c1n gate_n source vss sg13_lv_nmos w=40u l=0.25u ng=8
xmn3 c1n gate_n source vss sg13_lv_nmos w=40u l=0.25u ng=8
xmn4 c1n gate_n source vss sg13_lv_nmos w=40u l=0.25u ng=8

* tail switch
* 40u/0.13u: about 40 mV drop at 1.1 mA in deep triode
xtail source tail vss vss sg13_lv_nmos w=40u l=0.13u ng=8

* cascode pair, gate p drives outp so the gain is non-inverting
* 64u/0.2u: low overdrive, so C1 stays above the pair's saturation voltage in the hold
xcp outp cascode c1p vss sg13_lv_nmos w=64u l=0.2u ng=16
xcn outn cascode c1n vss sg13_lv_nmos w=64u l=0.2u ng=16

* C1 as six matched 108 fF units a side, 650 fF for a gain near 15
xc1p1 c1p vss cap_cmim w=8.5u l=8.5u
xc1p2 c1p vss cap_cmim w=8.5u l=8.5u
xc1p3 c1p vss cap_cmim w=8.5u l=8.5u
xc1p4 c1p vss cap_cmim w=8.5u l=8.5u
xc1p5 c1p vss cap_cmim w=8.5u l=8.5u
xc1p6 c1p vss cap_cmim w=8.5u l=8.5u
xc1n1 c1n vss cap_cmim w=8.5u l=8.5u
xc1n2 c1n vss cap_cmim w=8.5u l=8.5u
xc1n3 c1n vss cap_cmim w=8.5u l=8.5u
xc1n4 c1n vss cap_cmim w=8.5u l=8.5u
xc1n5 c1n vss cap_cmim w=8.5u l=8.5u
xc1n6 c1n vss cap_cmim w=8.5u l=8.5u

* C2 on the outputs
* 2.6u square, 10 fF: matched unit, Co is mostly the DAC
xc2p outp vss cap_cmim w=2.6u l=2.6u
xc2n outn vss cap_cmim w=2.6u l=2.6u

* C1 reset to VDD whenever the tail is off
* The C1 nodes go back to VDD as soon as the detect stops the tail, so the cascodes see a
* negative gate drive through the hold and the outputs cannot leak into C1.
* 8u: C1 recharged by 1 V within 1 ns at ss cold
xrc1p c1p tail vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrc1n c1n tail vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* outputs reset to VDD in the reset phase
* 4u: outputs recharged within 1 ns, low leakage in hold
xrop outp reset_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xron outn reset_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* gate boost, beta1 = Cb1 over the gate node (Cs, pair, Cb1)
* 14.2u square, 300 fF: beta1 about 0.13
xcb1p gate_p boost cap_cmim w=14.2u l=14.2u
xcb1n gate_n boost cap_cmim w=14.2u l=14.2u

* cascode line: fixed load, boost capacitor and reset to vcmi
* 10u square, 150 fF fixed: limits the turn-on droop of the line
xcline cascode vss cap_cmim w=10u l=10u
* 11.55u square, 200 fF: beta3 about 0.45 of the line
xcb3 cascode boost cap_cmim w=11.55u l=11.55u
* 1u: vcmi is low, so an NMOS passes it with 0.5 V overdrive
xlinereset cascode reset vcmi vss sg13_lv_nmos w=1u l=0.13u

* local reset and bias complements, minimum inverters
xirp reset reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xirn reset reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xibp bias_b bias vss vss sg13_lv_nmos w=0.5u l=0.13u
xibn bias_b bias vdd vdd sg13_lv_pmos w=1u l=0.13u

* vcmi replica, same unit as the pair, run at low current density
xrep1 vcmi vcmi replica_source vss sg13_lv_nmos w=40u l=0.25u ng=8
xrep2 vcmi vcmi replica_source vss sg13_lv_nmos w=40u l=0.25u ng=8
xrep3 vcmi vcmi replica_source vss sg13_lv_nmos w=40u l=0.25u ng=8
xrep4 vcmi vcmi replica_source vss sg13_lv_nmos w=40u l=0.25u ng=8
* 4u: scaled tail, same drop as the pair's tail at the replica current
xreptail replica_source bias vss vss sg13_lv_nmos w=4u l=0.13u
* 1u/1u: about 100 uA in the bias pulse, 0.6 uA/um in the replica
xrepsource vcmi bias_b vdd vdd sg13_lv_pmos w=1u l=1u
* 18.3u square, 0.5 pF reservoir: holds vcmi between bias pulses and settles at typical in a few conversions
xreservoir vcmi vss cap_cmim w=18.3u l=18.3u

.ends integrator
