* Residue amplifier drivers and load

* reference at half the supply
breference vcm_source 0 v=v(vdd)/2
vreference vcm_source vcm_sense 0
rreference vcm_sense vcm 20

* clock and input drivers' output resistance
rclock clock_source clk 100
rinp inp_source inp 100
rinn inn_source inn 100

* stage-2 DAC load
xload outp outn vcm 0 stage2_dac
