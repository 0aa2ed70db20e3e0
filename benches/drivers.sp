* Residue amplifier drivers and load
.include ../spice/stage2_dac.sp

* reference at half the supply, and trim at mid-code
breference vcm_source 0 v=v(vdd)/2
vreference vcm_source vcm_sense 0
rreference vcm_sense vcm 20
vtrim2 trim2 vdd 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* clock and input drivers' output resistance
rclock clock_source clk 100
rinp inp_source inp 100
rinn inn_source inn 100

* stage-2 DAC load
xload outp outn vcm 0 stage2_dac
