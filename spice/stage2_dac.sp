* Stage-2 capacitor DAC load

.subckt stage2_dac outp outn vcm vss

* 64 units a side, 1.18u square: 2.1 fF, 135 fF in all
* positive array, bits 5 to 0 and the dummy unit
xb5p0 outp vcm cap_cmim w=1.18u l=1.18u
xb5p1 outp vcm cap_cmim w=1.18u l=1.18u
xb5p2 outp vcm cap_cmim w=1.18u l=1.18u
xb5p3 outp vcm cap_cmim w=1.18u l=1.18u
xb5p4 outp vcm cap_cmim w=1.18u l=1.18u
xb5p5 outp vcm cap_cmim w=1.18u l=1.18u
xb5p6 outp vcm cap_cmim w=1.18u l=1.18u
xb5p7 outp vcm cap_cmim w=1.18u l=1.18u
xb5p8 outp vcm cap_cmim w=1.18u l=1.18u
xb5p9 outp vcm cap_cmim w=1.18u l=1.18u
xb5p10 outp vcm cap_cmim w=1.18u l=1.18u
xb5p11 outp vcm cap_cmim w=1.18u l=1.18u
xb5p12 outp vcm cap_cmim w=1.18u l=1.18u
xb5p13 outp vcm cap_cmim w=1.18u l=1.18u
xb5p14 outp vcm cap_cmim w=1.18u l=1.18u
xb5p15 outp vcm cap_cmim w=1.18u l=1.18u
xb5p16 outp vcm cap_cmim w=1.18u l=1.18u
xb5p17 outp vcm cap_cmim w=1.18u l=1.18u
xb5p18 outp vcm cap_cmim w=1.18u l=1.18u
xb5p19 outp vcm cap_cmim w=1.18u l=1.18u
xb5p20 outp vcm cap_cmim w=1.18u l=1.18u
xb5p21 outp vcm cap_cmim w=1.18u l=1.18u
xb5p22 outp vcm cap_cmim w=1.18u l=1.18u
xb5p23 outp vcm cap_cmim w=1.18u l=1.18u
xb5p24 outp vcm cap_cmim w=1.18u l=1.18u
xb5p25 outp vcm cap_cmim w=1.18u l=1.18u
xb5p26 outp vcm cap_cmim w=1.18u l=1.18u
xb5p27 outp vcm cap_cmim w=1.18u l=1.18u
xb5p28 outp vcm cap_cmim w=1.18u l=1.18u
xb5p29 outp vcm cap_cmim w=1.18u l=1.18u
xb5p30 outp vcm cap_cmim w=1.18u l=1.18u
xb5p31 outp vcm cap_cmim w=1.18u l=1.18u
xb4p0 outp vcm cap_cmim w=1.18u l=1.18u
xb4p1 outp vcm cap_cmim w=1.18u l=1.18u
xb4p2 outp vcm cap_cmim w=1.18u l=1.18u
xb4p3 outp vcm cap_cmim w=1.18u l=1.18u
xb4p4 outp vcm cap_cmim w=1.18u l=1.18u
xb4p5 outp vcm cap_cmim w=1.18u l=1.18u
xb4p6 outp vcm cap_cmim w=1.18u l=1.18u
xb4p7 outp vcm cap_cmim w=1.18u l=1.18u
xb4p8 outp vcm cap_cmim w=1.18u l=1.18u
xb4p9 outp vcm cap_cmim w=1.18u l=1.18u
xb4p10 outp vcm cap_cmim w=1.18u l=1.18u
xb4p11 outp vcm cap_cmim w=1.18u l=1.18u
xb4p12 outp vcm cap_cmim w=1.18u l=1.18u
xb4p13 outp vcm cap_cmim w=1.18u l=1.18u
xb4p14 outp vcm cap_cmim w=1.18u l=1.18u
xb4p15 outp vcm cap_cmim w=1.18u l=1.18u
xb3p0 outp vcm cap_cmim w=1.18u l=1.18u
xb3p1 outp vcm cap_cmim w=1.18u l=1.18u
xb3p2 outp vcm cap_cmim w=1.18u l=1.18u
xb3p3 outp vcm cap_cmim w=1.18u l=1.18u
xb3p4 outp vcm cap_cmim w=1.18u l=1.18u
xb3p5 outp vcm cap_cmim w=1.18u l=1.18u
xb3p6 outp vcm cap_cmim w=1.18u l=1.18u
xb3p7 outp vcm cap_cmim w=1.18u l=1.18u
xb2p0 outp vcm cap_cmim w=1.18u l=1.18u
xb2p1 outp vcm cap_cmim w=1.18u l=1.18u
xb2p2 outp vcm cap_cmim w=1.18u l=1.18u
xb2p3 outp vcm cap_cmim w=1.18u l=1.18u
xb1p0 outp vcm cap_cmim w=1.18u l=1.18u
xb1p1 outp vcm cap_cmim w=1.18u l=1.18u
xb0p0 outp vcm cap_cmim w=1.18u l=1.18u
xdummyp0 outp vcm cap_cmim w=1.18u l=1.18u

* negative array, bits 5 to 0 and the dummy unit
xb5n0 outn vcm cap_cmim w=1.18u l=1.18u
xb5n1 outn vcm cap_cmim w=1.18u l=1.18u
xb5n2 outn vcm cap_cmim w=1.18u l=1.18u
xb5n3 outn vcm cap_cmim w=1.18u l=1.18u
xb5n4 outn vcm cap_cmim w=1.18u l=1.18u
xb5n5 outn vcm cap_cmim w=1.18u l=1.18u
xb5n6 outn vcm cap_cmim w=1.18u l=1.18u
xb5n7 outn vcm cap_cmim w=1.18u l=1.18u
xb5n8 outn vcm cap_cmim w=1.18u l=1.18u
xb5n9 outn vcm cap_cmim w=1.18u l=1.18u
xb5n10 outn vcm cap_cmim w=1.18u l=1.18u
xb5n11 outn vcm cap_cmim w=1.18u l=1.18u
xb5n12 outn vcm cap_cmim w=1.18u l=1.18u
xb5n13 outn vcm cap_cmim w=1.18u l=1.18u
xb5n14 outn vcm cap_cmim w=1.18u l=1.18u
xb5n15 outn vcm cap_cmim w=1.18u l=1.18u
xb5n16 outn vcm cap_cmim w=1.18u l=1.18u
xb5n17 outn vcm cap_cmim w=1.18u l=1.18u
xb5n18 outn vcm cap_cmim w=1.18u l=1.18u
xb5n19 outn vcm cap_cmim w=1.18u l=1.18u
xb5n20 outn vcm cap_cmim w=1.18u l=1.18u
xb5n21 outn vcm cap_cmim w=1.18u l=1.18u
xb5n22 outn vcm cap_cmim w=1.18u l=1.18u
xb5n23 outn vcm cap_cmim w=1.18u l=1.18u
xb5n24 outn vcm cap_cmim w=1.18u l=1.18u
xb5n25 outn vcm cap_cmim w=1.18u l=1.18u
xb5n26 outn vcm cap_cmim w=1.18u l=1.18u
xb5n27 outn vcm cap_cmim w=1.18u l=1.18u
xb5n28 outn vcm cap_cmim w=1.18u l=1.18u
xb5n29 outn vcm cap_cmim w=1.18u l=1.18u
xb5n30 outn vcm cap_cmim w=1.18u l=1.18u
xb5n31 outn vcm cap_cmim w=1.18u l=1.18u
xb4n0 outn vcm cap_cmim w=1.18u l=1.18u
xb4n1 outn vcm cap_cmim w=1.18u l=1.18u
xb4n2 outn vcm cap_cmim w=1.18u l=1.18u
xb4n3 outn vcm cap_cmim w=1.18u l=1.18u
xb4n4 outn vcm cap_cmim w=1.18u l=1.18u
xb4n5 outn vcm cap_cmim w=1.18u l=1.18u
xb4n6 outn vcm cap_cmim w=1.18u l=1.18u
xb4n7 outn vcm cap_cmim w=1.18u l=1.18u
xb4n8 outn vcm cap_cmim w=1.18u l=1.18u
xb4n9 outn vcm cap_cmim w=1.18u l=1.18u
xb4n10 outn vcm cap_cmim w=1.18u l=1.18u
xb4n11 outn vcm cap_cmim w=1.18u l=1.18u
xb4n12 outn vcm cap_cmim w=1.18u l=1.18u
xb4n13 outn vcm cap_cmim w=1.18u l=1.18u
xb4n14 outn vcm cap_cmim w=1.18u l=1.18u
xb4n15 outn vcm cap_cmim w=1.18u l=1.18u
xb3n0 outn vcm cap_cmim w=1.18u l=1.18u
xb3n1 outn vcm cap_cmim w=1.18u l=1.18u
xb3n2 outn vcm cap_cmim w=1.18u l=1.18u
xb3n3 outn vcm cap_cmim w=1.18u l=1.18u
xb3n4 outn vcm cap_cmim w=1.18u l=1.18u
xb3n5 outn vcm cap_cmim w=1.18u l=1.18u
xb3n6 outn vcm cap_cmim w=1.18u l=1.18u
xb3n7 outn vcm cap_cmim w=1.18u l=1.18u
xb2n0 outn vcm cap_cmim w=1.18u l=1.18u
xb2n1 outn vcm cap_cmim w=1.18u l=1.18u
xb2n2 outn vcm cap_cmim w=1.18u l=1.18u
xb2n3 outn vcm cap_cmim w=1.18u l=1.18u
xb1n0 outn vcm cap_cmim w=1.18u l=1.18u
xb1n1 outn vcm cap_cmim w=1.18u l=1.18u
xb0n0 outn vcm cap_cmim w=1.18u l=1.18u
xdummyn0 outn vcm cap_cmim w=1.18u l=1.18u

* bottom-plate wiring to vcm and vss
xwirevcm vcm vss cparasitic c=20f

.ends stage2_dac
