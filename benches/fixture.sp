* Residue amplifier fixture
.include ../spice/residue_amp.sp
.include ../spice/stage2_dac.sp

* reference at half the supply, and trim at mid-code
breference vcm_source 0 v=v(vdd)/2
rreference vcm_source vcm 20
vtrim2 trim2 vdd 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* clock and input drivers' output resistance
rclock clock_source clk 100
rinp inp_source inp 100
rinn inn_source inn 100

* amplifier and its stage-2 DAC load
xdut inp inn vcm clk trim0 trim1 trim2 outp outn ready vdd 0 residue_amp
xload outp outn vcm 0 stage2_dac
