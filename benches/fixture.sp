* Residue amplifier fixture
.include ../spice/residue_amp.sp
.include ../spice/stage2_dac.sp
.include drivers.sp

* trim at mid-code
vtrim2 trim2 vdd 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut inp inn vcm clk trim0 trim1 trim2 outp outn ready vdd 0 residue_amp
